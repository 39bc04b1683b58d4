Design review
=============

The plan was reviewed in three independent passes before any design work (Unstak design review, section Findings). A second reading of the plan and the specification later found five more cases. Each finding below is a case that fails, with the fix taken and the test or run that covers it. Where the part that covers a finding is not built yet, the finding names that part, and ``signoff/pending`` holds a row for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - UNSTAK_NAND8_CA_X1 gated by CLK alone is correct only inside an evaluation window that moves by half a decade from tt to ss (0.5 to 1.7 ns at tt, 1.8 to 5 ns at ss with ideal 2 fF capacitors). No CLK high time serves both signoff corners, so ``logic`` fails at one of them.
     - high
     - A fixed-width evaluate pulse made inside the cell from CLK, proven at tt and ss by a pre-layout window probe. A replica-branch timer, and then plain CLK gating with pending ``logic`` rows, are the fallbacks.
     - The window bench ``make ca-window`` on the schematic: windows 1.408 to 6.926 ns at tt and 2.116 to 6.652 ns at ss, pulse 2.295 and 3.858 ns, at least 1.63 times of margin at every edge. ``logic`` at both corners follows once the cell is drawn.
   * - R2
     - The f_min rows of a CLK-gated accumulation cell cannot pass: at tens of kHz CLK stays high for microseconds, and the seven-input V(CL) creeps 250 mV or more above the eight-input level, so Y falls with one input low.
     - high
     - The evaluate pulse isolates the branches, so that only leakage acts after it, as the paper's Equation 38 assumes. The f_min benches run CLK at 50% duty and state their maximum step. A miss below f_min stands in pending with the measured V(CL).
     - ``make ca-fmin`` (Equation 38 on the schematic: 19.1 kHz at tt, 187 kHz at ss) with the own test ca-fmin-1.1 against a hand value, and the window bench, which holds CLK high for half a period at f_min at both corners. The ``fmin_*`` spec rows wait for the drawn cell.
   * - R3
     - At the paper's optimum CL = 7.5 C, V(CL) is 0.29 V with eight inputs and 0.26 V with seven, below any inverter threshold in the row. At a usable ratio the half-step (about 17 mV) is comparable to the switching-point sigma of a minimum inverter (18 mV).
     - high
     - Size from the mismatch budget: first inverter and followers for 2 sigma at tt, then C, then the comb. Publish a yield-against-area sweep and state the result in the datasheet.
     - ``make ca-budget``: the hand spread budget against a Monte Carlo of the schematic, and the pre-layout sweep of yield against area (UNSTAK_NAND8_CA_X1 circuit design, section Sizing from the mismatch budget).
   * - R4
     - The first form of the PMOS-stack variant needs a threshold near 0.13 V at ss, and the most skewed inverter tried switches at 0.275 V, so one active input reads as none.
     - high
     - Draw the PMOS dual of the NAND8 accumulation, which detects all eight inputs low against seven.
     - A pre-layout probe at ss and ``logic`` for UNSTAK_NOR8_CA_X1 (not drawn yet).
   * - R5
     - The footless domino sees XOR outputs that stay high through precharge. With two inputs high the dynamic node sits at 0.2 V, Y is at the wrong rail and 0.1 to 0.2 mA flows.
     - high
     - ``legal = "CLK | !(A|B|C|D|E|F|G|H)"``, legal states only in characterisation, inputs gated with CLK by sg13g2_and2_1 in the block, and one bench that keeps the illegal case as a stated result.
     - ``logic`` with the legal expression, the block's timing run and that bench (UNSTAK_OR8_DFL_X1 not drawn yet).
   * - R6
     - With ``setup_falling`` and ``hold_rising`` only, an input that falls 0.5 ns into evaluation meets its check with 5 ns of slack while the charge it already moved gives a false match.
     - medium
     - ``setup_rising`` with rise and fall constraints on the DFT and accumulation cells, ``hold_falling`` on DFT, ``hold_rising`` to the end of the pulse on the accumulation cells, and the monotonic A to Y arc with ``setup_falling`` only on DFL.
     - UNSTAK_OR8_DFT_X1 carries ``setup_rising`` and ``hold_falling`` with rise and fall constraints at both corners (``make lib``). Own test constraint-4.1 runs an input falling 0.1 ns after CLK rises and finds it a violation at the fastest slew, and ``tests/constraints.test`` holds the bisection. ``arcs`` does not simulate constraints of this cell, so a 'tool:' row in ``signoff/pending`` stands for it. The accumulation and DFL constraints come with those cells.
   * - R7
     - At the skewed corners the accumulation window differs by more than a decade (0.43 to 0.87 ns at fs, 24.6 to 94.8 ns at sf), so one CLK high time gives zero yield at one of them before mismatch.
     - medium
     - Every Monte Carlo corner runs at the block's clock, the report prints each corner's nominal window, and corners where the nominal cell fails are listed as misses.
     - ``make mc-full`` and its report (not written yet).
   * - R8
     - Recounted from run counts and measured costs, CI took about 99 minutes on 8 cores against a budget of 60.
     - high
     - The budget is run counts times measured cost. Clocked-cell yields leave ``signoff`` and come from the Monte Carlo report. Setup and hold are scalars. Monte Carlo runs one session per corner and cell in parallel.
     - ``reports/ci_times.md``, measured in every issue, and the CI run itself.
   * - R9
     - The NAND8 stack sizing rule named no load: a single-finger 0.74 um stack beats the kit's NAND4 into OR2 path at 1 fF but takes 4.8 ns against 0.89 ns at 300 fF.
     - medium
     - Size at the 23.4 fF index point with at most two fingers per series device, cap the load with ``max_capacitance`` and state the area against the kit path.
     - ``make sizing`` (``char/sizing.tcl``) on the schematic. On the extracted cell, ``make lib`` finds ``max_capacitance`` where the delay passes twice the kit path's, and tests stk-design-1.1 and 1.2 hold the falling delay at 23.4 fF to the kit path's at both corners. In the routed comparator bank (``make block``), OpenSTA times the cell beside the kit composite from both Liberty files (``reports/block_timing.csv``).
   * - R10
     - The kit's cells differ in their pSD side overhang (0.07 um in sg13g2_inv_1, 0.08 um in sg13g2_xnor2_1), so a template that requires every number to agree stops ``make template``.
     - medium
     - Agreement is required only on the numbers that a row shares. Side overhangs take the largest value and record the cell that set it.
     - ``tests/template.test``: the kit cells pass, a copy that disagrees on a shared number fails, and the overhang names its cell in either order of the cells.

Second review
-------------

These cases were found by reading the plan. Each was run in the shortest probe that shows it, where a circuit is involved, and the results are in ``reports/review_probes.md``. None of the parts involved is built yet, so each fix is written here as a rule for that part, and each case has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In the accumulation branch, the node between the follower and the evaluate switch keeps its charge when a high input falls during reset. In the next evaluation with the other seven inputs high, that charge lifts V(CL) by 7.7 mV at tt, which is 59% of the half-step (probe ``benches/probes/ca_branch_history.sp``).
     - high
     - Place the evaluate switch between the input and the follower's drain, with the follower's gate on the input. In the same probe the two input histories then agree within 0.001 mV and the step grows from 26.3 to 32.6 mV. Every window and sizing bench of the accumulation cells applies both input histories.
     - The window bench on the schematic applies both histories to every input at tt and ss and passes. The same bench on the extracted cell comes with the layout.
   * - S2
     - A domino input launched from a rising-edge flip-flop can fall after CLK rises. The old 1 has already discharged the dynamic node, so Y stays 1 (probe ``benches/probes/domino_late_fall.sp``: Y holds 1.2 V with A falling 0.1 or 0.2 ns after the edge). The planned checks miss it. ``setup_rising`` of DFT is checked against the next rising edge and ``hold_falling`` against the previous falling edge, and DFL has constraints for rising inputs only.
     - high
     - DFL gets a ``setup_rising`` constraint for falling inputs. The block's timing script fails on any path from a rising-edge register to a domino input, and the datasheets state that rule.
     - The block's timing script fails any path from a rising-edge register to a clocked cell's input, with a planted register in own test block-7.2, and the routed bank has none (``make block``). DFL's ``setup_rising`` comes with that cell.
   * - S3
     - The evaluate pulse is CLK AND NOT(delayed CLK). With CLK low for only 1.5 ns at ss, the delayed clock has not fallen when CLK rises, so the pulse starts 0.50 ns late and is 1.55 ns wide instead of 2.09 ns. That is below the 1.8 ns lower end of the ss window (probe ``benches/probes/evaluate_pulse_short_low.sp``). Nothing in the timing model limits the low time.
     - high
     - Characterise ``min_pulse_width_low`` and ``min_pulse_width_high`` for every clocked cell (accumulation pulse and domino precharge), write them to Liberty and Verilog, and make the block's timing run fail on a violation.
     - ``min_pulse_width_high`` and ``_low`` of UNSTAK_OR8_DFT_X1 at both corners (``make lib``, bisected by the characteriser, with a second simulation of the low width in constraint-5.2), and the block's timing script, which fails a pulse 1 ps short in own test block-7.4. ``arcs`` does not simulate pulse widths. The accumulation cell's widths come with its layout.
   * - S4
     - After the evaluate pulse the accumulation cells ignore their inputs until CLK falls, but the Liberty function ``!(CLK&A&...&H)`` and the Verilog written from it follow them. An input that rises after the pulse, as ``hold_rising`` allows, gives a passing gate-level simulation while the silicon keeps the old result. This is a modelling case and was not simulated.
     - high
     - One contract for both models. Either inputs are held stable for all of CLK high, which the timing constraints and the Verilog check, or both models sample the inputs at rising CLK and reset Y while CLK is low. The choice is made with the accumulation cell's Liberty.
     - ``logic`` and ``arcs`` of UNSTAK_NAND8_CA_X1 and the Verilog writer (not built yet).
   * - S5
     - The ranking scores each topology only at corners where its nominal cell works. A topology that fails outright at ss can then outrank one that works at both corners with a lower ss yield, and a topology that works nowhere has no score. This concerns the ranking rule and was not simulated.
     - medium
     - Rank every topology over the same corners: first by the number of corners where the nominal cell works, then by the worst yield, then by the margin in sigmas.
     - The Monte Carlo report and its tests (not written yet).

Circuit design of the accumulation cell
---------------------------------------

The window, pulse and sizing work on UNSTAK_NAND8_CA_X1 found three more cases. Each changed the circuit or the benches, as recorded in the UNSTAK_NAND8_CA_X1 circuit design note.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After the evaluate pulse CL floats, and the first inverter's gate-to-drain charge pulls it back under the switching point as SENSE falls, so the decision reverts. In ``benches/probes/ca_no_keeper.sp`` (tt, all inputs high) the core without a keeper keeps Y at 1.2 V while V(CL) falls from 0.449 V to 0.344 V.
     - high
     - A keeper on SENSE, in series with a device on CLK, latches the decision for the rest of CLK high.
     - The window bench, which holds CLK high for half a period at f_min at both corners and requires Y to keep reading correctly.
   * - C2
     - Magic extracts 11.38 fF from the probe comb, 2.89 times the parallel-plate hand value and 1.89 times a field solution of the same cross-section (6.03 fF). With every comb at 0.53 times its value, all inputs high never read 0 at either corner, so a comb sized on Magic's value may not work in silicon.
     - high
     - None in the circuit issue. The comb is sized on Magic's extraction, because sign-off and characterisation simulate it, and the risk stands in ``signoff/pending``.
     - Own test ca-design-2.2 (a listed miss), ``char/comb_field.py --check`` and ``tclsh char/ca_window.tcl scaled 0.53``.
   * - C3
     - The plan's budget takes the followers as the devices that set the plates. In each branch the evaluate switch and the follower have their gates high during the pulse and pass the input level in series, so the narrower of the two takes most of the threshold sensitivity: with 0.3 um switches and 2 um followers, 0.0683 against 0.0046 V of V8 per volt of threshold (the budget's gate-step run on that first sizing), and a budget on the followers alone gave half the Monte Carlo sigma of V(CL). The cell also decides in closed loop, so an open-loop budget centred on the DC switching point predicted a miss rate of 1 for a cell that missed in 2 of 100 samples of the same run.
     - high
     - The budget shares each branch's threshold sensitivity between switch and follower in proportion to L over W, and sets its margins against closed-loop switching points found by bisection on the comb value in the whole cell.
     - ``make ca-budget``: the hand and Monte Carlo sigmas, compared at the drawn point (own test ca-design-3.1).

Circuit design of the domino cell
---------------------------------

The sizing and minimum-frequency work on UNSTAK_OR8_DFT_X1 found two more cases, recorded in the UNSTAK_OR8_DFT_X1 circuit and layout note.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With a 2 um output PMOS the inverter switches high, and a keeper of W 0.3 um and L 1.0 um (K = 0.023) lets Y rise at ss with 0.403 V on all eight inputs, while the kit path it replaces holds to 0.419 V.
     - medium
     - The keeper is the weakest of four lengths whose all-eight level at ss reaches the kit path's. That is L 0.5 um (K = 0.046), which holds to 0.439 V.
     - ``make sizing`` (``char/dft_sizing.tcl``), which stops without a report if the schematic's keeper is not the chosen one, and own test dft-second-1.1, a second simulation of both levels.
   * - D2
     - With the keeper removed, the node still holds through a whole evaluate phase at f_min (it droops 184 mV of the 557 mV that trip the output at tt), so ``fmin_or8_dft_x1`` alone does not show that the keeper works.
     - low
     - None in the circuit. Equation 38 gives the time that leakage alone needs to trip the output, and the evaluate phase at f_min is half of it. The row at a tenth of f_min is the one that needs the keeper.
     - ``below_fmin_or8_dft_x1`` in ``signoff run``, and own test dft-fmin-7.4, which fails that row on a copy of the netlist without the keeper.

Third review
------------

The third review measured the drawn cells against references outside the project: a second field solver and OpenRCX for the comb, the kit's own Liberty for the characteriser, and decks of its own on the extracted netlists (Unstak design review, Third review).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Magic's sidewall fit reads a minimum-pitch comb 1.8 to 1.9 times the field solution, and with the kit's line-width spread the physical comb holds about 0.38 to 0.57 of the extracted value. The drawn accumulation cell decides correctly only for a comb within about 12% of its drawn value.
     - high
     - Every accumulation cell must decide correctly at tt and ss with all its combs scaled together by any k from 0.38 to 1.0, so the decision is made ratiometric in metal.
     - The comb-scale bench (``make ca-scale``, own test ca-scale-5.1). The schematic, now a matched replica sense point with a clocked latch, decides correctly from k = 0.05 or less to 4.0 or more at both corners, and the cell as first sized, kept as a probe, from 0.859 to 1.056 (UNSTAK_NAND8_CA_X1 circuit design, Comb scale, with the run named there). The mismatch budget gives the margins at k = 1 and 0.47, and now at 1.0 and 0.38. On the extracted cell the bench scales only the combs (U3), and neither the schematic nor the extracted cell meets 3 sigma over the whole range (UNSTAK_NAND8_CA_X1 circuit design, Comb scale after extraction), so the case stays open in ``signoff/pending``.
   * - T2
     - The kit's mismatch sections move the transistors only, so a Monte Carlo misses the comb's global spread, which decides the accumulation cell's function.
     - medium
     - Run each accumulation cell at k = 1 and at the low end of the T1 range, with a stated per-comb perturbation besides.
     - The mismatch budget's Monte Carlo of the schematic runs at tt and ss and at k = 1.0 and 0.38 (``make ca-budget``, report "Mismatch budget and pre-layout sizing of UNSTAK_NAND8_CA_X1"). The Monte Carlo driver on the extracted cells, with a per-comb perturbation, is not written yet and waits for the Monte Carlo issue.
   * - T3
     - On kit cells from their own netlists, the characteriser read leakage at 0.68 of the kit's Liberty (input current left out), pin capacitance at 1.20 to 1.32 (the whole Miller swing integrated), and internal energy on the rising edge only. The instance line was written by position, so a netlist with another port order would have been miswired without an error.
     - medium
     - The instance is wired by port name, leakage counts every source, pin capacitance is the charge from 10% to 90% of the input's swing, and internal energy is the mean of the supply and ground energies less half the load's C V², stated in the Liberty header.
     - Own tests characterise-6.7 to 6.10 and characterise-sim-1.6 (the RC cell with permuted ports), characterise-sim-1.3 to 1.5 against hand values, and the second simulations characterise-sim-2.2 to 2.4 of energy, capacitance and leakage. ``make kit-cells`` compares the characteriser with the kit's Liberty on four kit cells (``reports/kit_cells.md``).
   * - T4
     - After extraction the stack NAND8's rising delay is 1.5 times the kit path's, while the sizing rule judged its falling delay alone.
     - medium
     - Size each edge of the static stacks to be no slower than the kit path's same edge.
     - The stack sizing bench on both edges (not built yet).

Fourth review
-------------

The accumulation cell's circuit changed after T1: a matched replica node CR and a clocked latch replaced the sense inverter. That change got its own review by one reader who read only the specification, the plan and the cell's design note, with short ngspice runs on copies of the schematic netlist (Unstak design review, Fourth review). The layout issue of the cell carries all four findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The replica cancels only the capacitance that CL and CR share. About 0.25 fF of extra capacitance from CL to VSS flips the nominal schematic at tt and k = 1, and much less to a net that switches while CL floats, such as RST. After the mismatch budget about 0.05 fF to VSS is left.
     - high
     - CL and CR are drawn as a matched pair: input and replica columns alternate, the latch is mirrored at the centre, both trunks carry each net for half their length, control nets cross both alike, and straps close both ends. A check on the extracted netlist gives C(CL, net) less C(CR, net) for every net against limits from a sensitivity bench, the replica's half combs are trimmed on the extracted cell, and the margins are given with the wiring as extracted and halved.
     - The imbalance check (``make ca-imbalance``, tests/ca_imbalance_cell.test) against the limits of ``make ca-imbalance-bench``, and the effective margins of the extracted cell (``make ca-margins``), in the UNSTAK_NAND8_CA_X1 circuit design note, Layout and Margins after extraction.. Every net of the extracted cell lies within its limit, but three class sums taken side by side do not, and no point of the margin table reaches 3 sigma, because the wiring on CL and CR shrinks the signal more than the matching can make up (listed misses, and rows of ``signoff/pending``).
   * - U2
     - The mismatch budget ran at tt only and at k = 1 and 0.47, while the requirement spans k from 0.38 to 1.0 at tt and ss. At ss and k = 0.38 the margin is about 2.35 sigma with the Monte Carlo sigma, against the 0.054% of misses that the note predicted.
     - medium
     - The budget runs at tt and ss and at k = 1.0 and 0.38, and every margin is given with a predicted miss rate from the larger of the hand and Monte Carlo sigmas. The half-comb trim is centred on the worst of the four points.
     - ``make ca-budget`` (on request, report "Mismatch budget and pre-layout sizing of UNSTAK_NAND8_CA_X1") writes the sigmas that ``make ca-margins`` uses for the sixteen margins of the extracted cell, each with its miss rate. The Monte Carlo of the extracted cell at both ends of k comes with the Monte Carlo driver.
   * - U3
     - The comb-scale bench read only the sign of CL less CR and multiplied every capacitor by k, wiring included. At k = 0.05 it passed with e8 at 3.5 mV, and on an extracted netlist it would shrink the wiring's imbalance with the comb.
     - medium
     - Only the comb couplings that the comb plan names are scaled, and the bench reports e8 and e7 against k, with a k range only where both meet 3 sigma.
     - ``make ca-scale`` on the schematic and the extracted cell, own tests ca-scale-5.1 and 5.2 (report "Effective margins of UNSTAK_NAND8_CA_X1 against the scale of its combs").. With only the combs scaled, the schematic meets 3 sigma at both corners only at k = 1 of the listed points and the extracted cell at none, so no k range is stated (listed misses, and rows of ``signoff/pending``).
   * - U4
     - The area estimate charged every gate at the uncontacted pitch, and the cell would come nearer 160 to 180 um2 than 136.
     - low
     - The area comes from a floorplan of one branch pair, drawn before the row, and the combs sit over the PMOS half.
     - The drawn cell is 355.62 um2 (``signoff run``, figure ``UNSTAK_NAND8_CA_X1.area_um2``), in the design note's Layout section.

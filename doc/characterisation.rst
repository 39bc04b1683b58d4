Characterisation
================

The library's Liberty comes from our own ngspice-45 runs on the netlist that ``signoff extract`` writes for each cell, at typ_1p20V_25C and slow_1p08V_125C. ``make lib`` writes ``build/lib/unstak_CORNER.lib``, ``make verilog`` writes one Verilog model per cell from the typical Liberty, and both are committed under ``lib/`` and ``verilog/``. The characterised cells are UNSTAK_NAND8_STK_X1 and the footed domino UNSTAK_OR8_DFT_X1, the first clocked cell.

Flow
----

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Output
   * - max_capacitance search, per corner and cell
     - ``char/characterise.tcl max_capacitance CORNER CELL``
     - ``build/char/CORNER/CELL/max_capacitance.tcl``
   * - leakage of every input state
     - ``char/characterise.tcl leakage CORNER CELL``
     - ``build/char/CORNER/CELL/leakage.tcl``
   * - delay, slew, energy and input charge over the grid, per input
     - ``char/characterise.tcl arcs CORNER CELL PIN``
     - ``build/char/CORNER/CELL/arcs_PIN.tcl``
   * - pulse widths of a clocked cell
     - ``char/characterise.tcl pulse CORNER CELL``
     - ``build/char/CORNER/CELL/pulse.tcl``
   * - setup and hold of each data pin of a clocked cell
     - ``char/characterise.tcl constraints CORNER CELL PIN``
     - ``build/char/CORNER/CELL/constraints_PIN.tcl``
   * - Liberty of a corner
     - ``char/liberty.tcl CORNER CELL ...``
     - ``build/lib/unstak_CORNER.lib``
   * - Verilog
     - ``char/verilog.tcl LIBERTY CELL``
     - ``build/verilog/CELL.v``
   * - worst arc against sg13g2_nand4_1
     - ``char/compare.tcl``
     - ``reports/liberty_nand8_stk_x1.md``
   * - leakage and energy of each cell's kit path, per corner
     - ``char/kit_path.tcl measure CORNER CELL``, then ``report``
     - ``reports/kit_path_power.md``
   * - the characteriser on four kit cells against the kit's Liberty
     - ``char/kit_cells.tcl measure CELL``, then ``report``
     - ``reports/kit_cells.md``

Every step is one ngspice session with one thread, and make runs the pins of both corners side by side. A session loads one deck per cell, pin and corner, then sets each grid point with ``alter`` on the sources and the load and runs its own ``tran``, so the models load once. The session code (scripts, log parsing, delay and slew measurements and the step check) lives in ``char/ngspice.tcl``, which the sizing bench and the accumulation benches share.

Measurements
------------

- Delays run between the 50% points and slews between 20% and 80%, as in the kit's Liberty.
- The input is an ideal ramp whose 20 to 80% time is the index slew, so the full ramp lasts the slew over 0.6. Each case starts from the DC operating point with the input low, ramps it up, waits for the output to settle and ramps it down. In the grid it ramps it up once more after another wait. Delays, slews and pin capacitance come from the first two edges. An output more than 2% of the supply away from its rail at the end of any window stops the run.
- The settling window is 2 ns plus 40 ps per fF of load. The largest time step is 0.25% of that window and at most 10 ps. Halving it at the judged point (0.0966 ns, 23.4 fF) and at the grid's fastest and slowest points may move no delay or slew by more than 0.5 ps. The largest move in ``make lib`` of the CI run of commit cb7f7af was 0.24 ps, at the fastest point of the slow corner.
- Each arc takes the slowest side state that it allows. Every NAND8 input decides Y only with the other seven high, so the arcs carry no ``when``.
- The cell's instance in every deck is wired by port name from its subcircuit line, so the order of the extracted netlist's ports does not matter. A port that is neither the output, a supply nor an input of the function stops the run.
- Internal energy is split between the output's edges. VDD and VSS each have a source, and over the window of one input edge we take the energy that VDD delivers and the energy that VSS takes (the supply voltage times the charge into VSS), each less its leakage over the window. The internal energy of the output edge is their mean less half the load's C V². A rising and a falling output therefore each carry about half of what the cell spends in a cycle, and a power tool that adds half the load's C V² per edge gets the whole. It is written in pJ in the kit's ``rise_power`` and ``fall_power`` tables.
- Each output edge's energy is read in the last window that makes it, so the edge of the first window is read again in the third, which starts from the state that the cell's own switching left. From the operating point the stack's internal nodes hold more charge than a cycle leaves on them, and that charge would be booked to the falling output. At the judged point of pin H of UNSTAK_NAND8_STK_X1 at tt, 4.2 fC more went into VSS than came from VDD over the first two windows (a grid run before commit 60a63d5). The leakage taken off is the operating point's current at time 0 times the window. The current at a window's end still carries the slow tail of those nodes (0.38 uA from VDD 2.9 ns after the edge in the same run), so it is not used.
- Pin capacitance is the charge that the input source delivers while the input moves from 10% to 90% of its swing, divided by that part of the swing, at the judged point on each edge. ``capacitance`` is the mean of ``rise_capacitance`` and ``fall_capacitance``, as in the kit's Liberty. At the judged point most of the output's swing, and the Miller charge that comes with it, follows the input's 90% crossing.
- Leakage is taken in every input state with ``op``. It is the power that every source delivers to the cell (VDD and each input's driver), so the gate current of a high input counts, as in the kit's Liberty. ``cell_leakage_power`` is the mean over all states, and a sample is written as ``leakage_power`` groups: all inputs high, all low, each input low alone, and the first two to n-1 inputs low (16 groups for the stack, 18 for the domino, whose CLK counts as a ninth input).
- With CLK high and every data input low, the domino's operating point can settle on a ``dyn`` node between the rails that no evaluation leaves (7.4 nW at tt instead of 0.26 nW, in a run of the leakage step with ``op`` alone before commit 4ac3886). Every state of a clocked cell with its clock high is therefore a transient instead. The clock rises from 0.1 to 0.15 ns out of the reset, and the power of every source is averaged from 36 to 40 ns. In runs of the leakage step at tt with the average taken at 20, 40 and 60 ns, before commit 4ac3886, the all-high state read 3% under its operating point at 20 ns, and the mean over all 512 states moved by 0.5% from 20 to 60 ns.

Agreement with the kit's Liberty
--------------------------------

``make kit-cells`` runs the characteriser unchanged on four kit cells (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_nand4_1, input A of each) from the kit's SPICE netlist at typ_1p20V_25C on the kit's 7 by 7 grid, and ``reports/kit_cells.md`` divides every figure by the kit's typical Liberty. We chose the conventions above from these runs. The ratios below are from ``make kit-cells`` in the CI run of commit ae89d81.

- Delay and slew agree point by point within 0.81 to 1.14, with means of 0.93 to 0.99.
- Pin capacitance over the 10 to 90% window reads 0.90 to 1.02 of the kit's. Taken over the whole swing with the output switching, the old measure read 1.20 to 1.32 of the kit's (Unstak design review, Third review, T3).
- Leakage with every source counted reads 0.95 of the kit's ``cell_leakage_power`` in all four cells. The supply alone read 0.68 in the same review, and most of the difference is gate current drawn from the high inputs.
- The energy of a cycle (``rise_power`` plus ``fall_power``) reads 1.09 to 1.19 of the kit's in the mean. The kit does not state how it splits that energy between the edges, so we worked the split out from its tables. In sg13g2_inv_1 its two tables are nearly equal, and our mean of supply and ground energy gives 1.12 and 1.06 of them. In the stacked cells the kit books more to the edge whose stack has the internal nodes. For input A of sg13g2_nand4_1 our rising table is 1.59 times the kit's and our falling one 1.01 times, and for input A of sg13g2_nor2_1 0.83 and 1.79 times. In runs of the characteriser before commit 60a63d5 on these cells and on inputs B of sg13g2_nand2_1 and D of sg13g2_nand4_1, we tried the supply's energy alone (the old convention), the mean of supply and ground, half of the cycle's energy on each edge, and the side inputs' energy added, and none reproduced the kit's split. Our convention is therefore stated in the Liberty header, and comparisons with the kit use the energy of a whole cycle.

Grid and max_capacitance
------------------------

The slews are the kit's seven index points, 0.0186 to 2.5074 ns. The loads are the kit's index points under the cell's ``max_capacitance``, followed by ``max_capacitance`` itself. No grid point was cut for the CI budget.

``max_capacitance`` follows the plan's stack rule. It is the load where the cell's worst delay of either edge passes twice the worst delay of the kit path of the same function, at an input slew of 0.0966 ns. For UNSTAK_NAND8_STK_X1 the kit path is two sg13g2_nand4_1 into sg13g2_or2_1, from the kit's SPICE netlists, simulated in the same deck. The search brackets the load between 1 and 300 fF, narrows the bracket by regula falsi with the Illinois step to 1 fF, rounds down to 0.1 fF, and simulates every pin once more at the result.

.. list-table:: UNSTAK_NAND8_STK_X1 (``make lib`` in the CI run of commit cb7f7af)
   :header-rows: 1

   * - Corner
     - max_capacitance
     - Loads of the grid (fF)
     - Worst fall at 0.0966 ns and 23.4 fF, cell against kit path
   * - typ_1p20V_25C
     - 256.3 fF
     - 1, 23.4, 39, 64.8, 108, 180, 256.3
     - 304.0 ps (H) against 309.3 ps (D)
   * - slow_1p08V_125C
     - 254.8 fF
     - 1, 23.4, 39, 64.8, 108, 180, 254.8
     - 482.4 ps (H) against 488.2 ps (D)

The extracted cell therefore still meets the sizing rule of the static stacks at 23.4 fF, by 1.7% at typical and 1.2% at slow. Tests stk-design-1.1 and 1.2 hold it to that. The ratio to the kit path rises slowly with the load (1.23 at 1 fF and 2.06 at 300 fF at typical, in the search that ``make lib`` ran in the CI run of commit cb7f7af), so ``max_capacitance`` moves by several fF for a 0.1% change in either delay.

Against the kit's own sg13g2_nand4_1 at the same point, from the kit's Liberty, the worst arc is slower by about 5% at both corners, with a faster output slew (``reports/liberty_nand8_stk_x1.md``).

Clocked cells
-------------

A clocked cell's characterisation follows the domino's timing model. CLK is a clock pin, and its arcs are taken like a combinational input whose rising edge is the evaluation (``rising_edge``, Y rises) and whose falling edge the reset (``falling_edge``, Y falls). CLK decides Y in 255 side states of the data inputs. The slowest of a sample of 15 is kept for each edge: every state with one input high, and the first state in counting order with two to eight inputs high.

A data input rising while CLK is high makes Y rise, so each data pin also has a ``combinational``, ``positive_unate`` arc with ``cell_rise`` and ``rise_transition`` only, as the ``liberty`` check asks. Its case starts from the reset, so CLK rises at 0.1 ns and the input's first edge waits until 0.6 ns. A falling input then leaves Y high, which is what the settling check expects in the second window.

Setup to the rising edge (``setup_rising``) and hold from the falling edge (``hold_falling``) are scalars for a rising and a falling input. ``min_pulse_width_high`` and ``min_pulse_width_low`` are attributes of CLK. All are taken into the judged 23.4 fF with a largest time step of 2.5 ps. Each is the boundary found by bisection to 1 ps in one ngspice session, which Tcl drives over a pipe so that the models load once. The value written is the last one that read correctly. Y reads correctly when it is in one of these conditions:

- A high Y is within 10% of the supply at the falling CLK edge (the capture point of the bank). For a rising setup it must also cross the middle no more than 10% after its delay with the input settled.
- A low Y stays within 10% of ground from the rising CLK edge to 1 ns after the falling one, so a glitch is a violation too.

Setup and hold are bisected with CLK and the input both at the kit's fastest slew (0.0186 ns) and both at the judged slew (0.0966 ns), and the larger value is written. The slew matters. With slow edges the footer turns on late and a falling input starts to fall early, so at 0.0966 ns an input may fall 128 ps after CLK at tt, against 64 ps at 0.0186 ns. The rising setup grows with the slew too (-14.6 ps at the fastest slew, -2.9 ps at the judged one, for A at tt). The setup, hold and pulse widths hold only up to 0.0966 ns on CLK and the inputs. At slower slews the cell needs a longer hold and setup than these values and fails them, and at slow_1p08V_125C longer pulse widths too. STA does not check it, because every pin's ``max_transition`` of 2.5074 ns lets such slews through, and ``signoff/pending`` holds a row for it. Setup cases evaluate for the settling time of the judged load (2.94 ns). Hold cases evaluate for ``min_pulse_width_high``, the shortest legal evaluation, because a falling input may let go once ``dyn`` has discharged and that point is fixed to the rising edge. Measured from the falling edge, the hold therefore holds for any longer evaluation. ``min_pulse_width_high`` is the shortest evaluation that brings Y high with the slowest input alone high. ``min_pulse_width_low`` is the shortest reset after an evaluation with that input high (the input falls with CLK) that keeps Y low through the next evaluation with every input low. Both pulse widths are taken at the judged slew only.

.. list-table:: UNSTAK_OR8_DFT_X1, largest value over the pins (``make lib`` in the CI run of commit 4ac3886, in ps)
   :header-rows: 1

   * - Corner
     - setup rise
     - setup fall
     - hold rise
     - hold fall
     - min_pulse_width_high
     - min_pulse_width_low
   * - typ_1p20V_25C
     - -2.9
     - -63.5
     - -54.7
     - 1.0
     - 215.0
     - 314.6
   * - slow_1p08V_125C
     - -18.6
     - -96.7
     - -89.8
     - -24.4
     - 328.9
     - 483.3

The constraints are negative because the footer and the keeper give the cell time. A falling input that still overlaps the rising CLK by up to 64 ps at tt lets ``dyn`` droop but not trip Y, and the keeper restores it. An input that falls 0.1 ns after CLK rises is a violation at the fastest slew, and own test constraint-4.1 holds the characteriser to that. At the judged slew alone it would not be (``dyn`` droops to 0.878 V and Y peaks at 2.7 mV in a probe of the setup case at tt before commit 4ac3886), which is why the faster slew is taken too.

``signoff``'s ``arcs`` check simulates the CLK and data arcs, capacitances, leakage and the CLK energy, and passes them for the domino. It notes that it simulates no setup or hold of this cell, because no allowed input sequence shows them, and no ``min_pulse_width``. Those figures rest on our own tests, and ``signoff/pending`` holds a row that starts with 'tool:' for them.

Verilog
-------

Each model is a continuous assignment of the Liberty function and one specify path per input. The rise and fall delays of a path are its ``cell_rise`` and ``cell_fall`` at 0.0966 ns and 23.4 fF in the typical Liberty. A clocked cell's CLK arcs are edge-sensitive paths, ``(posedge CLK => (Y +: 1'b1))`` and ``(negedge CLK => (Y -: 1'b0))``, each with its one delay, and a data path that only rises has one delay too. Its setup and hold become ``$setup`` and ``$hold`` against the CLK edge that the Liberty names, and its pulse widths ``$width``, all with the Liberty's values, negative ones included. The ``liberty`` check's ``specify`` item compares them with the Liberty and passes.

Checks of our own
-----------------

``signoff`` re-simulates the delay and slew tables, pin capacitance, leakage and energy, and runs ``logic`` on the Verilog and Liberty. What it leaves to us is tested in ``tests/``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Bound
   * - delay and slew of both edges
     - hand calculation of an inverting RC cell (20k up, 10k down) into 23.4 fF, driven by the characteriser's ramp (``tests/cases/char_rc.spice``)
     - 1%
   * - pin capacitance, energy, leakage
     - the same RC cell's 2 fF input capacitor, whose charge returns through VSS (so its internal energy is plus half its C V² on the falling output and minus half on the rising one), and its 1G supply resistor
     - 1% (energy: 1% of the load's C V²)
   * - wiring by port name
     - the same RC cell with its ports in another order (``tests/cases/char_rc_permuted.spice``), and instance lines with a port missing or unknown
     - 0.1%
   * - slew of pin H, both edges
     - a second deck whose waveform is read and interpolated in Tcl (``tests/cases/second_edge.sp``)
     - 2%
   * - internal energy of pin H, both edges
     - the same waveform's supply and ground currents, integrated in Tcl over other windows
     - 5%
   * - rise and fall capacitance of pin H
     - the same waveform's input current, integrated in Tcl between the 10% and 90% crossings that it finds
     - 3%
   * - leakage, all high and A low
     - a settled transient of two copies, each with its supply and its high inputs on sources of their own (``tests/cases/second_leakage.sp``)
     - 2%
   * - leakage and energy of the kit paths, kit cells against the kit's Liberty
     - ``tests/kit_path.test``: the largest energy and the least and largest ratio in either order, missing tables and edges, ratios that are not positive
     -
   * - max_capacitance search, worst pins, slowest side state, grid, settling, Liberty and LEF reading, Verilog delays
     - limit, order and garbled-input cases in ``tests/characterise.test``, ``tests/liberty.test``, ``tests/verilog.test`` and ``tests/compare.test``
     -
   * - setup of A on its falling edge, and ``min_pulse_width_low``, UNSTAK_OR8_DFT_X1 at tt
     - a second deck with its own sources (``tests/cases/second_constraint.sp``), run 5 ps to either side of the Liberty's value
     - correct on the safe side, wrong on the other
   * - bisection, verdicts, clocked cases
     - a boundary just inside and just past each end of the search, a search past its step limit, a level just past 10% and a delay just past 10% each way, missing and garbled measurements, in ``tests/constraints.test``
     -

In ``tclsh tests/characterise_sim.test`` after ``make lib``, run in the work tree before commit 60a63d5, the RC cell's delays and slews came within 0.02% of the hand calculation, its capacitances within 0.01%, its internal energies at 1.41 and -1.46 fJ against plus and minus 1.44 fJ, and the permuted cell's figures equal to the plain one's. The second simulations of pin H agreed within 0.02% for slew, 1.4% and 2.1% for the falling and rising energy, 0.2% and 0.9% for the rise and fall capacitance, and 0.01% for leakage. They run at the typical corner only.

UNSTAK_NAND8_CA_X1 circuit design
=================================

UNSTAK_NAND8_CA_X1 is the charge-accumulation NAND8 of A Charge-Accumulation Based High-Performance CMOS Circuit (Section 3), re-sized for 1.2 V sg13_lv devices. Each high input charges a floating capacitor onto a shared node CL during a fixed-width evaluate pulse. The first inverter reads CL, and its output is latched and buffered to Y. Y falls only when all eight inputs are high while CLK is high, so the function is ``!(CLK&A&B&C&D&E&F&G&H)``. This note settles the circuit before layout. Every figure below names the run that made it, all with ngspice-45 on the schematic netlist and ideal capacitors.

Circuit
-------

The schematic is hierarchical (``cells/UNSTAK_NAND8_CA_X1/``): the cell holds the pulse generator ``ca8_pulse`` and the core ``ca8_core``, which holds eight ``ca8_branch``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - low resets, high evaluates
   * - A to H
     - input
     - held stable for all of CLK high
   * - Y
     - output
     - low only when all inputs are high during CLK high; high during reset
   * - VDD, VSS
     - supply
     -

.. list-table:: Devices (W/L in um)
   :header-rows: 1

   * - Block
     - Device
     - Size
     - Role
   * - branch, each of eight
     - Xswitch
     - 1/0.13
     - evaluate switch from the input to DRAIN, gate on EV
   * -
     - Xfollower
     - 0.5/0.13
     - DRAIN to PLATE, gate on the input; it isolates the plate of a low input, and with the switch it passes the input level to the plate
   * -
     - Xclear
     - 0.15/0.13
     - clears PLATE while RST is high
   * -
     - Ccomb
     - 0.9 fF
     - PLATE to CL, the fringe comb; ``lvs_ignore=open``
   * - core
     - Xclear_cl
     - 0.3/0.13
     - clears CL while RST is high
   * -
     - Xsense_n, Xsense_p
     - 1/0.26, 0.3/0.26
     - first inverter, skewed to a low switching point
   * -
     - Xrestore_n, Xrestore_p
     - 0.3/0.13, 0.6/0.13
     - restores SENSE to RESTORE
   * -
     - Xkeeper, Xhold
     - 0.3/0.13 each
     - pull SENSE low once RESTORE is high, while CLK is high
   * -
     - Xout_n, Xout_p
     - 0.74/0.13, 1.12/0.13
     - output inverter
   * - pulse
     - Xrst_n, Xrst_p
     - 0.3/0.13, 0.6/0.13
     - RST = not CLK
   * -
     - Xdelay1 to Xdelay4, Xload1 to Xload3
     - 0.15/0.26 slow side, 0.5 or 1/0.13 fast side; loads 2/1
     - delay chain, slow on CLK rising and fast on CLK falling
   * -
     - Xev_pa, Xev_pb, Xev_na, Xev_nb
     - 1/0.13, 0.3/0.13
     - EV = NOR(RST, delayed CLK)

The reset phase is the paper's: while CLK is low, RST clears every plate and CL, and the branches are cut from CL because EV is low. The evaluate switch sits between the input and the follower's drain (second review, S1), so a node that held charge from an earlier high input is returned to the input level as soon as EV rises.

We added a keeper to the first inverter's output, which the plan did not have. Without it the decision reverts after the pulse. Once the branches are cut off, CL floats, and the first inverter's gate-to-drain charge pulls it back under the switching point as SENSE falls. In the probe ``benches/probes/ca_no_keeper.sp`` (tt, all inputs high, an ideal pulse as wide as the cell's own), the core without its keeper keeps Y at 1.2 V, and V(CL) falls from 0.449 V at the end of the pulse to 0.344 V 15 ns later. With the keeper, Y reads 0 V 1 ns after the pulse. The probe runs as the review probes do, from a folder under ``build/probes/`` that holds the kit's ``.spiceinit``. The keeper and Xhold latch SENSE low for the rest of CLK high. This also removes the paper's mechanism of failure below the minimum frequency during evaluation, because leakage of CL after the decision no longer reaches Y.

Evaluation window and evaluate pulse
------------------------------------

The window bench (``make ca-window``, report "Evaluation window and evaluate pulse of UNSTAK_NAND8_CA_X1") drives the core with plain CLK gating and applies every deciding vector: all inputs high, and each input low with both histories of S1. The lower edge of the window is the least CLK high time at which all inputs high read 0 (below 10% of vdd), and the upper edge the greatest at which every one-low vector still reads 1 (above 90%). The same runs measure the cell's own pulse.

.. list-table:: Windows and pulse, ``make ca-window``
   :header-rows: 1

   * - Corner
     - Window (ns)
     - Pulse (ns)
     - Pulse / lower edge
     - Upper edge / pulse
   * - typ_1p20V_25C
     - 1.408 to 6.926
     - 2.295
     - 1.63
     - 3.01
   * - slow_1p08V_125C
     - 2.116 to 6.652
     - 3.858
     - 1.82
     - 1.72

The windows overlap from 2.116 to 6.652 ns, so this sizing would serve both corners even with a fixed pulse near 3.8 ns. We took the delay-chain route of the plan because it fits: the chain slows by 1.68 times from tt to ss while the window's centre moves by about 1.21 times, and every edge still keeps at least 1.5 times of margin. The replica-branch timer was not needed and was not built. With CLK then held high for half a period at f_min (26.1 us at tt, 2.7 us at ss), Y stays correct for every vector, so the result holds for any CLK high time from the pulse width to half of 1/f_min.

The chain is skewed so that CLK falling resets it quickly, in 0.36 ns at tt and 0.56 ns at ss from CLK falling to the delayed CLK falling. A CLK low time shorter than that reset still shortens the next pulse (second review, S3), and the shortest CLK low time is characterised with the clocked cells.

The long runs take steps of up to 50 ns after the decision. ngspice's default charge tolerance (``chgtol``, 1e-14 C) is far above the coupling charges here (1 fF times 10 mV), and with it a one-low vector read 0 at tt with 2 ns steps while 20 ps steps read 1 (a run of the window bench on the first sizing). Every accumulation bench therefore sets ``chgtol=1e-18``, and the window bench fails if a long run and the fine run of the same vector disagree at the end of the fine run.

Capacitor
---------

The comb is the plan's Metal1 and Metal2 fringe comb (``unstak::comb`` in ``layout/capacitor.tcl``), at the Metal2 pitch of 0.41 um, with each Metal2 finger over the Metal1 finger of the other net. Metal1 fingers are 0.23 um wide at the 0.18 um minimum space, because the two layers share one pitch. The other candidates lose for a row cell. A MIM needs Metal5 and TopMetal1, which block the router and the power stripes, and a MOS gate capacitor collapses because both of its plates move together. The comb stays below Metal3, and the LEF will cover its Metal2 with an obstruction.

The probe UNSTAK_COMB_PROBE (``make comb``, 12 fingers a layer on 4.74 by 3.00 um) came out of ``signoff extract`` with a single coupling capacitor between its two nets, so the extractor keeps the coupling.

.. list-table:: Probe comb, 14.22 um2
   :header-rows: 1

   * - Source
     - Capacitance (fF)
     - Density (fF/um2)
     - Run
   * - Magic extraction through ``signoff extract``
     - 11.38
     - 0.80
     - ``make comb-check``
   * - parallel plates from the spacing and thickness in the kit's Magic tech file
     - 3.93
     - 0.28
     - ``make comb-check``
   * - field solution of the cross-section on the kit's ITF stack
     - 6.03
     - 0.42
     - ``$PYTHON_EXE char/comb_field.py --check``

The extracted value is 2.89 times the parallel-plate hand value, so the comparison misses its 20% limit (own test ca-design-2.2, a listed miss, and a row of ``signoff/pending``). The plates leave out the fringe field, and a field solution of the same section explains part of the gap. Magic's sidewall coefficients are still about 1.9 times the field solution per gap (Metal1 233.6 against 123.3 aF/um at 0.18 um). We size the comb from Magic's density, because sign-off and characterisation simulate Magic's extraction. The risk is plain, though. With every comb scaled to 0.53 times (``tclsh char/ca_window.tcl scaled 0.53``), all inputs high never read 0 within 40 ns at either corner, so a comb that holds what the field solution predicts would not work in silicon. Each branch needs 0.9 fF, about 1.1 um2 of comb at Magic's density.

Sizing from the mismatch budget
-------------------------------

The spread budget (``make ca-budget``, report "Mismatch budget and pre-layout sizing of UNSTAK_NAND8_CA_X1") reads the kit's mismatch parameters from the installed model files at run time and works at typ_1p20V_25C.

- The branch devices (the plan's followers) are the evaluate switch and the follower. Both have their gates high during the pulse and pass the input level in series, so a plate sits near vdd less a threshold. We share that threshold's volt between the two in proportion to L over W. Each plate moves V(CL) by (V8 / V_plate) / 8 per volt, from the paper's charge sharing (Section 4.1).
- The sense stage's switching point Vsw gets its spread from the first inverter's two devices, with sensitivities from a DC run of a copy of the stage. This is the paper's Section 5 analysis, simulated on SG13G2 in place of the square law.
- The cell decides in closed loop, because the first inverter's gate-to-drain charge pulls CL down as SENSE falls. So the margins are taken against effective switching points Veff8 and Veff7, found by bisection on the comb value in the whole cell, and Vsw's spread moves both.

.. list-table:: Budget at the drawn point, typ_1p20V_25C, ``make ca-budget``
   :header-rows: 1

   * - Figure
     - Hand
     - Monte Carlo, 100 samples
     - Ratio
   * - sigma of V(CL), all inputs high
     - 2.55 mV
     - 2.35 mV
     - 0.92
   * - sigma of V(CL), one input low
     - 2.38 mV
     - 2.36 mV
     - 0.99
   * - sigma of Vsw
     - 5.97 mV
     - 6.42 mV
     - 1.08

Every ratio lies inside 0.7 to 1.4, the limits that catch a factor of 2 (own test ca-design-3.1). The Monte Carlo is one ngspice session with the kit's mos_tt_mismatch section and a fixed seed.

The open-loop levels at the end of the pulse are V8 = 0.5149 V and V7 = 0.4664 V, against Veff8 = 0.4887 V and Veff7 = 0.4829 V (Vsw alone is 0.4358 V). That leaves 26.2 mV and 16.4 mV, or 4.03 and 2.56 sigma, so the margin is 2.56 sigma, set by the one-low vectors. The predicted miss rate is 1.7% of cells at tt, which is the expected miss rate of the drawn cell from mismatch. The Monte Carlo missed in none of its 100 samples (1.7 expected).

We sized in the plan's order. The sweep scales the first inverter and the evaluate switches together, sets C at each point so that the two voltage margins are equal, and estimates the cell area from the row and the comb at Magic's density.

.. list-table:: Predicted yield against area, typ_1p20V_25C, ``make ca-budget``
   :header-rows: 1

   * - Scale
     - C (fF)
     - Area (um2)
     - Margin (sigma)
     - Predicted yield
   * - 0.5
     - 0.556
     - 69.1
     - 2.93
     - 99.38%
   * - 1 (drawn)
     - 0.874
     - 72.2
     - 3.29
     - 99.78%
   * - 1.5
     - 1.155
     - 89.6
     - 3.48
     - 99.87%
   * - 2
     - 1.477
     - 92.8
     - 3.50
     - 99.88%
   * - 3
     - 2.135
     - 112.1
     - 2.97
     - 99.20%

Every point passes 2 sigma. The margin peaks near scale 2 and falls beyond it, because the larger sense inverter loads CL and the comb must grow with it. We drew scale 1: a third of scale 0.5's predicted miss rate for 3 um2 more, and 20 um2 less than the peak. At equal margins every point predicts better than 99% at tt, so the plan's estimate that 99% needs a much larger cell does not hold for this circuit. C is drawn at 0.9 fF rather than the equal-margin 0.874 fF, because at 0.874 fF the tt window's lower edge comes to within 1.44 times of the pulse (``tclsh char/ca_window.tcl scaled 0.9711``), under the 1.5 times that the window bench asks. That moves the budget's margin from 3.29 to 2.56 sigma and the predicted yield from 99.78% to 98.3%, a trade of mismatch margin for pulse margin. The comb is then 0.9 fF per branch, about 1.1 um2 of Metal1 and Metal2 at Magic's density, and the cell comes to about 72.5 um2 on the sweep's estimate, 2.3 times the kit path's 30.84 um2. The layout will give the true area.

Comb scale
----------

The comb's value in silicon is not the value that sign-off simulates. Magic's sidewall fit reads the comb about 1.9 times the field solution, and with the kit's line-width spread the physical comb holds about 0.38 to 0.57 of the extracted value (Unstak design review, Third review, T1). Every accumulation cell must therefore decide correctly at tt and ss with all its combs scaled together by any k from 0.38 to 1.0, where k = 1 is the extracted value and 0.38 the lowest physical one. This is a design requirement of the cell from now on.

The comb-scale bench (``make ca-scale``, report "Decision of UNSTAK_NAND8_CA_X1 against the scale of its combs") runs the schematic and the chosen design in the build. It multiplies every capacitor of the netlist by k and runs the cell with its own evaluate pulse through every deciding vector, with both histories of S1, for 10 ns of CLK high. It bisects the lowest and the highest k at which every vector reads correctly, to 0.005. A design other than the schematic is the schematic with its core replaced by ``benches/probes/ca_DESIGN.spice``.

Designs tried
~~~~~~~~~~~~~

.. list-table:: k range at both corners (``make ca-scale`` with all four designs in the CI run of commit e09e007, or the probe named), and the area estimate of the mismatch budget's sweep (row from the fingers, comb at Magic's 0.80 fF/um2)
   :header-rows: 1

   * - Design
     - k range, tt
     - k range, ss
     - Area (um2)
   * - as drawn, 0.9 fF per branch, sense inverter N 1/0.26, P 0.3/0.26
     - 0.859 to 1.103
     - 0.822 to 1.056
     - 72.5
   * - load comb: 7.2 fF of the same comb from CL to VSS, sense inverter re-skewed
     - none found
     - not run
     - 81.5
   * - large combs: 11 fF per branch, sense inverter re-skewed
     - none found
     - not run
     - 173.5
   * - replica sense point, replica devices as single fingers (``ca_replica``)
     - 0.362 to 1.917
     - 0.146 to 3.728
     - not drawable
   * - replica sense point, replica devices in fingers of 1 um or less (``ca_replica_fingers``)
     - wrong at k = 1
     - 0.158 to 1.554
     - 108.7
   * - matched replica and clocked latch (``ca_replica_latch``)
     - 0.05 or less to 1.976
     - 0.05 or less to 2.116
     - 130.5

The two designs on the sense inverter were run as probes of the cell with its own pulse at tt, before commit 3f3f32e, with k from 0.38 to 1.3.

- **Load comb.** With CL loaded by a comb of the same geometry to VSS, the step would depend only on comb ratios if the comb dominated CL's device capacitance. The levels at the peak of CL came to 0.291 V with all inputs high and 0.258 V with one low at k = 1, and neither of two sense inverters (N 2/0.13 with P 0.15/0.5, N 2/0.26 with P 0.15/1) switched between them. Fitting charge sharing to the large-comb probe below gives about 5.3 fF of device capacitance on CL. By charge sharing, the level of all inputs high at k = 0.38 only rises above that of one input low at k = 1 when the comb on CL exceeds about ten times that (about 55 fF), whatever share of it goes to VSS, and the step shrinks with every fF that goes there.
- **Large combs.** With 11 fF per branch, CL peaked at 0.645 V with all inputs high at k = 0.38, under the 0.701 V of one input low at k = 1, so no fixed threshold serves the range. The plates also charge less completely within the pulse as the comb grows, which adds a dependence on k of its own.
- **Replica sense point.** A replica branch drives 7.5 combs onto a node CR, and half a comb hangs on CR from a cleared plate, so CR holds CL's capacitance and sits between the levels of eight and seven high inputs. A PMOS pair compares CL with CR while RST is low, and the existing keeper latches its output. CR moves with k and with the plate level as CL does. With single-finger replica devices the cell meets the requirement at both corners, from 0.362 at tt.
- **The same in fingers.** Split into fingers as a row draws them, the replica's junctions change, and the cell reads one input low as all high at k = 1 at tt. In a probe with the comparator's tail held off, before commit 3f3f32e, CL lay 21 mV under CR with all inputs high at k = 1 at tt, where about 25 mV above was intended. The replica's capacitance is therefore not matched to CL's, and the comparator's output level sets a threshold of its own. Both must be mended before the design can be drawn.

- **Matched replica and clocked latch.** Nine copies of the branch itself set CR: seven with the input high and a full comb, one with the input high and half a comb, and one with the input low and half a comb. CR then has CL's plates and junctions as well as its combs. The pulse generator also gives out its delayed clock CLKD, and a PMOS-input latch (a StrongARM with its reset to VSS) is enabled once CLKD is high and EV is low, so it compares CL with CR after the branches are isolated and then holds the decision for the rest of CLK high without static current. A dummy inverter loads the latch's other output as Y's inverter loads OUTR. In a probe before commit 4e99181 without the dummy, with the latch enabled on CLKD alone while EV was still falling, the latch read every vector as one input low at tt. This design covers the range at both corners with room at both ends.

We choose the matched replica and clocked latch. It is the only design tried that covers the range in devices that a row can draw, and it covers it for the reason the paper gives. It is not sized yet. In probes of the design at tt before commit 4e99181, CL lay 21.5 mV above CR with all inputs high and 13.2 mV under it with one input low at k = 1 when the latch was enabled (22.9 and 17.9 mV at k = 0.47), and an offset source in series with the latch's CR input flipped the decision at 10 to 20 mV, in steps of 5 mV, at tt and ss and k = 1, 0.47 and 0.38. The smallest margins, between 5 and 10 mV, were one input low at tt and all inputs high at ss, both at k = 1. The latch's input pair alone (PMOS 1/0.26) has an offset spread of about 6 mV from the kit's mismatch parameters, and the branches and the replica add about 2.5 mV each, so the design stands at about 1 sigma. Monte Carlo probes before commit ab4d815 bear that out. Each draw of the kit's mismatch section ran one vector, 50 draws a vector, seeds 11, 12 and 21 to 23:

.. list-table:: Misses in 50 draws with one input low, and with all inputs high
   :header-rows: 1

   * - Latch input pair
     - Comb per branch
     - Corner
     - k = 1
     - k = 0.47
   * - PMOS 1/0.26
     - 0.9 fF
     - tt
     - 11 and 3
     - 6 and 0
   * - PMOS 1/0.26
     - 0.9 fF
     - ss
     - 14 and 10
     - 8 and 11
   * - PMOS 1/0.26
     - 1.8 fF
     - tt
     - 24 and 5
     - 9 and 2
   * - PMOS 2/0.5
     - 0.9 fF
     - tt
     - 22 and 3
     - 11 and 9
   * - PMOS 2/0.5
     - 1.8 fF
     - tt
     - 30 and 0
     - 13 and 1

A larger input pair and a larger comb make the one-low misses worse, not better, so the misses are not the latch's random offset alone. Two more probes before commit fe70427 looked at the replica's half plates. With a second half comb from the half-driven plate to VSS, so that the plate carries a whole comb's load, and with half-width switch and follower on the floating half plate, the levels at the latch's enable became symmetric (17.8 mV above CR and 16.8 mV under it at k = 1, tt). The misses stayed at 10 of 50 with one input low and 3 with all high at k = 1 (seed 41), and 4 and 1 at k = 0.47 (seed 42 for twice the comb gave 19 and 10). What is left is a signal of about 17 mV against a random spread of about 7 mV and an offset of the latch's own towards all inputs high. The signal is small partly because the driven plates stand at 0.56 V at the latch's enable in the probe, against 0.773 V at the 50% point of the falling pulse in the budget's levels deck, most likely because the follower shares their charge with the switch's drain as EV falls. A larger comb did not raise the signal at the enable. In a last probe before commit 0d4bf51 the latch was enabled by CLKD alone, while EV is still high, with the balanced half plates. The plates then stood at 0.776 V at the enable and the levels at 28.7 mV above CR and 22.3 mV under it (k = 1, tt). The misses fell to 7 of 50 with one input low and 6 with all high at k = 1 and none at k = 0.47 at tt (seed 51), and to 6 and 2 at k = 1 and 5 and 3 at k = 0.47 at ss (seed 52). A miss rate near 13% at a margin of about 25 mV puts the input-referred spread near 20 mV, well above the 6 mV of the input pair, so the latch's own near-minimum cross-coupled devices most likely dominate it. The next design step is a latch whose regenerating devices are sized against that spread, or a preamplifier in front of it, then the comb, all against the Monte Carlo. The mismatch budget, the yield-against-area sweep, the window and f_min benches and the schematic are written for the single-ended sense inverter and are not redone for this design yet, and ``signoff/pending`` holds them.

The ratio argument of Equation 9
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper argues that the step on CL depends only on capacitance ratios (Section 3, its comment on Equation 9). On SG13G2 that holds for the step, not for the decision. The cell as first sized decides correctly only from k 0.859 to 1.056 at both corners (``make ca-scale`` in the CI run of commit e09e007), because CL's load is mostly the sense inverter's gate and the junctions, which do not scale with the comb, and the inverter's threshold is fixed by its devices. A change of k moves the level on CL by tens of mV against a step of 48 mV, so the decision moves with the comb's absolute value. The replica sense point restores the argument, because the threshold is then a level on a node of the same capacitors. With a matched replica and a latch that compares after the pulse, the range grows to 0.05 or less up to 1.976 in the same run.

Minimum frequency
-----------------

The minimum frequency is the paper's Equation 38 (Section 4.6), with the three numbers simulated at each corner (``make ca-fmin``, report "Minimum frequency of UNSTAK_NAND8_CA_X1"). The step is the open-loop V(CL) at the end of the pulse with all inputs high less that with H low, C_L is the charge of a current pulse into CL over its rise, and I_leak is the current that holds CL at its eight-input level after the pulse.

.. list-table:: Equation 38, ``make ca-fmin``
   :header-rows: 1

   * - Corner
     - Step (mV)
     - C_L (fF)
     - I_leak (pA)
     - f_min (kHz)
   * - typ_1p20V_25C
     - 41.96
     - 8.23
     - 6.605
     - 19.1
   * - slow_1p08V_125C
     - 41.53
     - 7.71
     - 60.02
     - 187.5

Because the keeper latches the decision, the cell also holds Y for half a period at f_min, as the window bench shows. The ``fmin_nand8_ca_x1`` rows run on the extracted cell once it is drawn.

What LVS cannot see
-------------------

The comb is not a device. The simulation schematic keeps it as an ideal 0.9 fF capacitor, marked ``lvs_ignore=open``, and the LVS netlist leaves it out. LVS therefore passes whether the comb is drawn or not. Only the check of the comb's coupling in the extracted netlist and ``logic`` at both corners on that netlist prove it is there, and both come with the layout.

UNSTAK_NAND8_CA_X1 circuit design
=================================

UNSTAK_NAND8_CA_X1 is the charge-accumulation NAND8 of A Charge-Accumulation Based High-Performance CMOS Circuit (Section 3), re-sized for 1.2 V sg13_lv devices. Each high input charges a floating capacitor onto a shared node CL during an evaluate pulse. Nine replica branches charge a second node CR to halfway between the levels of eight and seven high inputs, and a clocked latch compares CL with CR and holds its decision for the rest of CLK high. Y falls only when all eight inputs are high while CLK is high, so the function is ``!(CLK&A&B&C&D&E&F&G&H)``. This note settles the circuit before layout. Every figure below names the run that made it, all with ngspice-45 on the schematic netlist and ideal capacitors.

Circuit
-------

The schematic is hierarchical (``cells/UNSTAK_NAND8_CA_X1/``): the cell holds the pulse generator ``ca8_pulse`` and the core ``ca8_core``, which holds eight input branches and seven full replica branches, all ``ca8_branch``.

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
   * - branch, eight on CL and seven on CR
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
     - PLATE to CL (or CR), the fringe comb; ``lvs_ignore=open``
   * - replica, high half
     - Xhigh_switch, Xhigh_follower, Xhigh_clear
     - 1/0.13, 0.5/0.13, 0.15/0.13
     - a branch with its input on VDD
   * -
     - Chigh, Chigh_dummy
     - 0.6 fF, 0.3 fF
     - HIGH_PLATE to CR and to VDD, so that the plate carries a whole comb
   * - replica, low half
     - Xlow_switch, Xlow_follower, Xlow_clear
     - 0.5/0.13, 0.25/0.13, 0.15/0.13
     - a branch with its input on VSS, at half width
   * -
     - Clow
     - 0.3 fF
     - LOW_PLATE to CR
   * - core
     - Xclear_cl, Xclear_cr
     - 0.3/0.13 each
     - clear CL and CR while RST is high
   * -
     - Xenb_n, Xenb_p
     - 0.3/0.13, 0.6/0.13
     - ENB = not CLKD
   * - latch
     - Xtail
     - PMOS 1/0.13
     - tail switch, gate on ENB
   * -
     - Xin_cl, Xin_cr
     - PMOS 3/0.26 in three fingers
     - input pair on CL and CR
   * -
     - Xcross_pl, Xcross_pr
     - PMOS 1.8/0.13 in two fingers
     - cross-coupled, sources on the input pair's drains
   * -
     - Xcross_nl, Xcross_nr
     - 0.9/0.13
     - cross-coupled
   * -
     - Xreset_ol, Xreset_or, Xreset_xl, Xreset_xr
     - 0.3/0.13 each
     - hold OUTL, OUTR and the pair's drains at VSS while ENB is high
   * - output
     - Xout_n, Xout_p
     - 0.74/0.13, 1.12/0.13
     - Y = not OUTR
   * -
     - Xdummy_n, Xdummy_p
     - 0.74/0.13, 1.12/0.13
     - the same load on OUTL
   * - pulse
     - Xrst_n, Xrst_p
     - 0.3/0.13, 0.6/0.13
     - RST = not CLK
   * -
     - Xdelay1 to Xdelay4, Xload1 to Xload3
     - 0.15/0.26 slow side, 0.5 or 1/0.13 fast side; loads 2/1
     - delay chain to CLKD, slow on CLK rising and fast on CLK falling
   * -
     - Xdelay5, Xdelay6, Xload5
     - as Xdelay3, Xdelay4 and Xload3
     - two more stages from CLKD to CLKE
   * -
     - Xev_pa, Xev_pb, Xev_na, Xev_nb
     - 1/0.13, 0.3/0.13
     - EV = NOR(RST, CLKE)

The reset phase is the paper's: while CLK is low, RST clears every plate, CL and CR, and the branches are cut from CL and CR because EV is low. The evaluate switch sits between the input and the follower's drain (second review, S1), so a node that held charge from an earlier high input is returned to the input level as soon as EV rises.

When CLK rises, EV rises and every branch with a high input charges its plate to about vdd less a threshold, which raises CL through the comb. CR rises in the same way, from seven full replica branches, a high half branch and a low half branch. CR therefore has CL's plates, junctions and combs, and it lies between the levels of eight and seven high inputs whatever the comb's absolute value is. The half combs are split 0.6 to 0.3 fF rather than evenly, which moves CR up by about a millivolt per 0.05 fF. That split centres the cell's effective margins at k = 1 at both corners (probes of the in-cell bisection that the budget uses, before commit 8e586f6).

CLKD rises after four inverter delays and enables the latch, a StrongARM with a PMOS input pair whose reset holds its outputs at VSS. EV stays high for two more delays, until CLKE rises. The latch thus compares CL with CR while the branches still hold their plates, and EV's fall, which pulls every plate down as the follower shares its charge with the switch's drain, only comes after the latch has begun to regenerate. With the half combs at 0.5 and 0.4 fF, the latch at a third of its drawn width and EV falling as the latch was enabled, the cell's effective margins at tt and k = 1 were 17.0 and -12.8 mV. Holding EV two delays longer raised them to 24.3 and -16.9 mV (probes before commit 8e586f6). The latch then holds its decision for the rest of CLK high without static current, so leakage of CL after the decision no longer reaches Y, and no keeper is needed. A dummy inverter loads OUTL as Y's inverter loads OUTR, so the latch is symmetric.

The cell as first sized sensed CL with a skewed inverter and a keeper. Its netlist is kept as ``benches/probes/ca_sense_inverter.spice`` for the comb-scale comparison below. Without its keeper its decision reverted after the pulse (probe ``benches/probes/ca_no_keeper.sp``, tt, all inputs high: V(CL) fell from 0.449 V at the end of the pulse to 0.344 V 15 ns later, and Y stayed at 1.2 V).

Evaluation window and evaluate pulse
------------------------------------

The window bench (``make ca-window``, report "Evaluation window and evaluate pulse of UNSTAK_NAND8_CA_X1") drives the core with plain CLK gating, its latch held in reset, and applies every deciding vector: all inputs high, and each input low with both histories of S1. The window is read from V(CL) - V(CR). Its lower edge is the least CLK high time from which all inputs high keep CL above CR, and its upper edge the greatest at which every one-low vector still has CL below CR. The same runs measure the cell's own pulse and the time from CLK rising to the latch's enable.

.. list-table:: Windows and pulse, ``make ca-window`` before commit 8e586f6
   :header-rows: 1

   * - Corner
     - Window (ns)
     - Pulse (ns)
     - Enable (ns)
     - Upper edge / pulse
   * - typ_1p20V_25C
     - 0.000 to more than 40
     - 3.012
     - 2.346
     - 13.3
   * - slow_1p08V_125C
     - 0.000 to more than 40
     - 5.076
     - 3.922
     - 7.9

Because CR charges on the same time course as CL, CL is above CR with all inputs high from picoseconds after CLK rises, and no vector with one input low brings CL above CR within 40 ns. The window therefore no longer limits the pulse. It shows only the sign of CL - CR, though, not its size. How much of the step the latch sees, and so the margin against mismatch, depends on the enable time, and the mismatch budget below measures it at the cell's own enable. With CLK then held high for half a period at f_min (228 us at tt, 4.8 us at ss), Y stays correct for every vector.

The chain is skewed so that CLK falling resets it quickly, in 0.375 ns at tt and 0.579 ns at ss from CLK falling to CLKD falling. A CLK low time shorter than that reset still shortens the next pulse (second review, S3), and the shortest CLK low time is characterised with the clocked cells.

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

The extracted value is 2.89 times the parallel-plate hand value, so the comparison misses its 20% limit (own test ca-design-2.2, a listed miss, and a row of ``signoff/pending``). The plates leave out the fringe field, and a field solution of the same section explains part of the gap. Magic's sidewall coefficients are still about 1.9 times the field solution per gap (Metal1 233.6 against 123.3 aF/um at 0.18 um). We size the comb from Magic's density, because sign-off and characterisation simulate Magic's extraction. For the cell as first sized the risk was plain: with every comb scaled to 0.53 times (``tclsh char/ca_window.tcl scaled 0.53``, on that netlist), all inputs high never read 0 within 40 ns at either corner, so a comb that holds what the field solution predicts would not have worked in silicon. The drawn design compares CL with a replica of the same combs and works over the whole range (Comb scale, below). Each branch needs 0.9 fF, about 1.1 um2 of comb at Magic's density, and the replica as much again.

Sizing from the mismatch budget
-------------------------------

The spread budget (``make ca-budget``, report "Mismatch budget and pre-layout sizing of UNSTAK_NAND8_CA_X1", before commit 291f24e) reads the kit's mismatch parameters from the installed model files at run time and works at typ_1p20V_25C, at k = 1 and at k = 0.47, the field value of the comb at typical line width.

- The branch devices set the spread of CL - CR at the latch's enable. A 10 mV source in series with the gate of the switch or the follower of one branch on CL, one full replica branch on CR, and each half branch gives its sensitivity, and each term counts once per branch that it stands for.
- The latch sets an input offset. It is bisected on a copy of the latch whose CL and CR are forced by ideal sources, with a 10 mV gate step or a 1% change of m on each of the six devices of the input and cross-coupled pairs in turn.
- Both spreads are set against the effective margins of the nominal cell, e8 and e7, the offsets in series with the gate of Xin_cl at which the whole cell with its own pulse changes its decision. They hold what the latch's own enable and EV's fall do to CL and CR while it decides.

.. list-table:: Budget at the drawn point, typ_1p20V_25C, ``make ca-budget``
   :header-rows: 1

   * - Figure
     - k
     - Hand
     - Monte Carlo, 60 samples
     - Ratio
   * - sigma of CL - CR, all inputs high
     - 1.0
     - 3.44 mV
     - 3.82 mV
     - 1.11
   * - sigma of CL - CR, one input low
     - 1.0
     - 3.41 mV
     - 3.82 mV
     - 1.12
   * - sigma of the latch offset
     - 1.0
     - 4.33 mV
     - 4.90 mV
     - 1.13
   * - sigma of CL - CR, all inputs high
     - 0.47
     - 2.44 mV
     - 2.96 mV
     - 1.21
   * - sigma of CL - CR, one input low
     - 0.47
     - 2.39 mV
     - 2.90 mV
     - 1.21
   * - sigma of the latch offset
     - 0.47
     - 4.92 mV
     - 5.84 mV
     - 1.19

Every ratio lies inside 0.7 to 1.4, the limits that catch a factor of 2 (own test ca-design-3.1). The Monte Carlo sigmas lie 11 to 21% above the hand ones, which is about what the dw and dl mismatch and the devices that the budget leaves out would add. The Monte Carlo uses the kit's mos_tt_mismatch section, fixed seeds and one thread.

At k = 1 the effective margins are 20.57 and -19.04 mV, against CL - CR of 20.09 and -28.74 mV at the enable, and the latch's input offset (4.33 mV) and the spread of CL - CR (3.41 mV) give a margin of 3.45 sigma, set by the one-low vectors. At k = 0.47 they are 18.54 and -21.89 mV, and the margin is 3.38 sigma, set by all inputs high. The predicted miss rates are 0.19% and 0.054% of cells, and the whole cell read every vector correctly in all 60 Monte Carlo samples at both values of k (0.1 and 0.03 misses expected). The input pair gives most of the latch's offset, 2.5 mV for each device, and the followers most of the spread of CL - CR.

The sweep scales the widths of the latch's input pair and both cross-coupled pairs together, and estimates the cell area from the row and the combs at Magic's density.

.. list-table:: Predicted yield against area, typ_1p20V_25C, ``make ca-budget``
   :header-rows: 1

   * - Scale
     - Xin_cl W (um)
     - Area (um2)
     - Margin at k = 1 (sigma)
     - Margin at k = 0.47 (sigma)
     - Predicted yield at k = 1
   * - 0.5
     - 1.5
     - 136.3
     - 2.75
     - 2.93
     - 98.32%
   * - 1 (drawn)
     - 3
     - 136.3
     - 3.45
     - 3.38
     - 99.81%
   * - 1.5
     - 4.5
     - 138.1
     - 3.90
     - 3.41
     - 99.96%
   * - 2
     - 6
     - 138.1
     - 4.11
     - 3.24
     - 99.99%

Every point passes 2 sigma at both values of k. A wider latch adds margin at k = 1, but at k = 0.47 the margin peaks near scale 1.5 and then falls, because the input pair's gate takes a larger share of CL as the comb shrinks and the step on CL falls with it. We drew scale 1. It has the same estimated area as scale 0.5, because the busier half of the row is the NMOS of the branches, and its worst margin over k is within 0.03 sigma of scale 1.5's for 1.8 um2 less. The cell comes to about 136.3 um2 on this estimate (117.9 um2 of row and 18.4 um2 of combs), 3.3 times UNSTAK_NAND8_STK_X1 (41.73 um2) and 4.4 times the kit composite (30.84 um2). The layout will give the true area.

Comb scale
----------

The comb's value in silicon is not the value that sign-off simulates. Magic's sidewall fit reads the comb about 1.9 times the field solution, and with the kit's line-width spread the physical comb holds about 0.38 to 0.57 of the extracted value (Unstak design review, Third review, T1). Every accumulation cell must therefore decide correctly at tt and ss with all its combs scaled together by any k from 0.38 to 1.0, where k = 1 is the extracted value and 0.38 the lowest physical one. This is a design requirement of the cell from now on.

The designs below were compared with the first comb-scale bench, which multiplied every capacitor of the netlist by k and ran the cell with its own evaluate pulse through every deciding vector, with both histories of S1, for 10 ns of CLK high. It bisected the lowest and the highest k at which every vector reads correctly, to 0.005. A design other than the schematic is the schematic with its subcircuits replaced by those of ``benches/probes/ca_DESIGN.spice``. That sign-based bench now runs only on request, with ``CA_DESIGNS="drawn sense_inverter replica replica_fingers replica_latch" make ca-scale``, because it reads the sign of CL less CR and not the margin (Unstak design review, Fourth review, U3). ``make ca-scale`` itself now gives the effective margins against k (Comb scale after extraction, below).

Designs tried
~~~~~~~~~~~~~

.. list-table:: k range at both corners, margin at typ_1p20V_25C and area estimate (row from the fingers, combs at Magic's 0.80 fF/um2)
   :header-rows: 1

   * - Design
     - k range, tt
     - k range, ss
     - Margin (sigma)
     - Area (um2)
   * - as first sized, 0.9 fF per branch, sense inverter N 1/0.26, P 0.3/0.26 (``ca_sense_inverter``)
     - 0.859 to 1.103
     - 0.822 to 1.056
     - 2.56 at k = 1, none at 0.47
     - 72.5
   * - load comb: 7.2 fF of the same comb from CL to VSS, sense inverter re-skewed
     - none found
     - not run
     - not run
     - 81.5
   * - large combs: 11 fF per branch, sense inverter re-skewed
     - none found
     - not run
     - not run
     - 173.5
   * - replica sense point, replica devices as single fingers (``ca_replica``)
     - 0.362 to 1.917
     - 0.146 to 3.728
     - not run
     - not drawable
   * - replica sense point, replica devices in fingers of 1 um or less (``ca_replica_fingers``)
     - wrong at k = 1
     - 0.158 to 1.554
     - not run
     - 108.7
   * - matched replica, latch enabled once EV has fallen (``ca_replica_latch``)
     - 0.05 or less to 1.976
     - 0.05 or less to 2.116
     - about 1, from Monte Carlo probes
     - 130.5
   * - matched replica, latch enabled as EV falls, input pair PMOS 1/0.26
     - not run
     - not run
     - 1.40 at k = 1, 1.75 at 0.47
     - 127.4
   * - matched replica, latch enabled while EV is high, input pair PMOS 3/0.26, half combs 0.6 and 0.3 fF (drawn)
     - 0.05 or less to 4.0 or more
     - 0.05 or less to 4.0 or more
     - 3.45 at k = 1, 3.38 at 0.47
     - 136.3

The k ranges of the first and the drawn design come from ``make ca-scale`` before commit 8e586f6, and those of the three replica designs from the same bench with all designs in the CI run of commit e09e007. The two designs on the sense inverter that found no range were run as probes of the cell with its own pulse at tt, before commit 3f3f32e, with k from 0.38 to 1.3. The margin of the first design is its mismatch budget at the drawn point, and those of the last two come from ``make ca-budget``, the second last before commit 8e586f6 with its own half combs of 0.45 fF each, and the last before commit 291f24e.

- **Load comb.** With CL loaded by a comb of the same geometry to VSS, the step would depend only on comb ratios if the comb dominated CL's device capacitance. The levels at the peak of CL came to 0.291 V with all inputs high and 0.258 V with one low at k = 1, and neither of two sense inverters (N 2/0.13 with P 0.15/0.5, N 2/0.26 with P 0.15/1) switched between them. Fitting charge sharing to the large-comb probe below gives about 5.3 fF of device capacitance on CL. By charge sharing, the level of all inputs high at k = 0.38 only rises above that of one input low at k = 1 when the comb on CL exceeds about ten times that (about 55 fF), whatever share of it goes to VSS, and the step shrinks with every fF that goes there.
- **Large combs.** With 11 fF per branch, CL peaked at 0.645 V with all inputs high at k = 0.38, under the 0.701 V of one input low at k = 1, so no fixed threshold serves the range. The plates also charge less completely within the pulse as the comb grows, which adds a dependence on k of its own.
- **Replica sense point.** A replica branch drives 7.5 combs onto a node CR, and half a comb hangs on CR from a cleared plate, so CR holds CL's capacitance and sits between the levels of eight and seven high inputs. A PMOS pair compares CL with CR while RST is low, and the first design's keeper latches its output. With single-finger replica devices the cell meets the requirement at both corners, from 0.362 at tt.
- **The same in fingers.** Split into fingers as a row draws them, the replica's junctions change, and the cell reads one input low as all high at k = 1 at tt. In a probe with the comparator's tail held off, before commit 3f3f32e, CL lay 21 mV under CR with all inputs high at k = 1 at tt, where about 25 mV above was intended.
- **Matched replica, latch after EV.** Nine copies of the branch itself set CR, so CR has CL's plates and junctions as well as its combs, and a StrongARM latch with a PMOS input pair compares CL with CR. Enabled once EV had fallen, the latch saw the plates after they had shared their charge with the switches' drains, at 0.56 V in a probe before commit fe70427 against 0.776 V with the latch enabled during the pulse in a probe before commit 0d4bf51. Monte Carlo probes of 50 draws a vector at tt and ss and k = 1 and 0.47 missed in 0 to 14 draws (before commit ab4d815).
- **Latch enabled as EV falls.** Enabled by CLKD, as EV falls, the latch saw the full levels at its enable, but EV's fall pulls the plates down while the latch decides and takes about 13 mV of each side's margin. The budget's in-cell bisection gives effective margins of 18.0 and -11.7 mV at k = 1, against 31.6 and -23.7 mV at the enable (``make ca-budget`` before commit 8e586f6).
- **Drawn.** EV stays high for two more delays after the latch is enabled, the half combs are split to centre the margins, and the latch is three times wider. The wider latch costs no area in the estimate, because the busier half of the row is the NMOS of the branches.

We choose the last design and draw it. It covers the required range with wide room at both ends and at both corners, because the threshold is a level on a node of the same capacitors, and it has the largest margin against mismatch of the designs tried.

The ratio argument of Equation 9
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper argues that the step on CL depends only on capacitance ratios (Section 3, its comment on Equation 9). On SG13G2 that holds for the step, not for the decision of the paper's circuit. The cell as first sized decides correctly only from k 0.859 to 1.056 at both corners (``make ca-scale`` before commit 8e586f6), because CL's load is mostly the sense inverter's gate and the junctions, which do not scale with the comb, and the inverter's threshold is fixed by its devices. A change of k moves the level on CL by tens of mV against a step of 48 mV, so the decision moves with the comb's absolute value. The replica sense point restores the argument, because the threshold is then a level on a node of the same capacitors. The drawn design decides correctly from k = 0.05 or less to 4.0 or more at both corners in the same run. Its margin against mismatch still moves with k, from 3.45 sigma at k = 1 to 3.38 at 0.47 (``make ca-budget`` before commit 291f24e), because the latch's input gate, which does not scale with the comb, takes a larger share of CL as the comb shrinks.

Minimum frequency
-----------------

The minimum frequency is the paper's Equation 38 (Section 4.6), with the three numbers simulated at each corner and at k = 1 and 0.47 (``make ca-fmin``, report "Minimum frequency of UNSTAK_NAND8_CA_X1", before commit 8e586f6). The step is V(CL) as CLKD rises, which enables the latch, with all inputs high less that with H low. C_L is the charge of a current pulse into CL over its rise 1 ns later, and I_leak is the current that holds CL at its eight-input level after the pulse.

.. list-table:: Equation 38, ``make ca-fmin``
   :header-rows: 1

   * - Corner
     - k
     - Step (mV)
     - C_L (fF)
     - I_leak (pA)
     - f_min (kHz)
   * - typ_1p20V_25C
     - 1.0
     - 47.23
     - 13.89
     - -1.440
     - 2.2
   * - typ_1p20V_25C
     - 0.47
     - 44.64
     - 11.44
     - -13.14
     - 25.7
   * - slow_1p08V_125C
     - 1.0
     - 43.23
     - 12.99
     - 58.10
     - 103.5
   * - slow_1p08V_125C
     - 0.47
     - 40.63
     - 10.60
     - 34.25
     - 79.5

At tt the hold current is negative: the gate current of the latch's wide PMOS input transistor charges CL up faster than the clear device and the junctions discharge it. Equation 38 takes the size of the current, since a drift either way closes the step. Once the latch has decided it holds Y whatever CL does, so the window bench's run of half a period at f_min reads every vector correctly. The ``fmin_nand8_ca_x1`` rows run on the extracted cell once it is drawn.

Layout
------

The layout script is ``cells/UNSTAK_NAND8_CA_X1/UNSTAK_NAND8_CA_X1.tcl`` on the ``layout/`` procedures. We floorplanned one pair of branch columns before drawing the row (Unstak design review, Fourth review, U4). A column is 2.92 um wide. Its NMOS chain holds the evaluate switch, the follower and the clear, with the input pad and the EV and RST gates on two poly bars that run the length of the row. Its comb lies over the PMOS half, three rows of 1.665 um at the 0.41 um pitch between 1.53 and 2.58 um, and a VDD strap closes the column on its left. Every comb therefore has a strap on each side, and the strap after the last column stands for the dummy neighbour at each end.

The row holds, from left to right:

.. list-table:: Floorplan
   :header-rows: 1

   * - Part
     - Columns or contents
   * - left array
     - A R1 B R2 C R3 D R4
   * - left wing
     - pulse generator from RST and CLK to D3, with its loads, and the dummy inverter on OUTL
   * - latch
     - StrongARM, mirrored about its axis, CL's half on the left
   * - right wing
     - D4, ENB, D5, D6, the NOR that makes EV, and Y's inverter on OUTR
   * - right array
     - R5 E R6 F R7 G HH H HL

Input and replica columns alternate, HH and HL are the replica's high and low half branches, and the dummy comb of the high half (Chigh_dummy) sits between HH's strap and its comb. Its far plate is the strap, so the schematic now ties Chigh_dummy to VDD rather than VSS. With ideal supplies the two are the same to the plate.

The cell is 196 sites, 94.08 by 3.78 um, or 355.62 um2 (``signoff run``, figure ``UNSTAK_NAND8_CA_X1.area_um2``). That is 8.5 times UNSTAK_NAND8_STK_X1 (41.73 um2) and 11.5 times the kit composite (30.84 um2). The pre-layout estimate of 136.3 um2 counted the branches' fingers and the combs only. The seventeen columns take 49.6 um of row, and the pulse generator, the latch and the output stage about 44 um.

CL and CR
~~~~~~~~~

CL and CR leave their combs on two trunks above them, the lower one in Metal2 (2.905 to 3.105 um) and the upper one in Metal3 (3.315 to 3.515 um). The two nets change tracks at five crossings: at the latch's axis, in columns C and R7, and over the loads of D1, D3 and D5 in the pulse generator. Each net thus spends about half its length on each track. The crossing places were chosen from 24 trial layouts for the least CL less CR to the supplies and RST in the extracted netlist (probes before commit e1747a8). Over the latch each half's own net runs on the lower trunk, so the input gates and clears drop straight onto it, and the two halves mirror each other.

The first drawing had both trunks in Metal2 at the minimum space. The extraction then coupled CL to CR by 22.3 fF, against about 24 fF from each to everything else. That coupling divides CL less CR between the two nodes, and the span between e8 and e7 fell to 9.9 mV at tt and k = 1, against 39.6 mV on the schematic (probes before commit e1747a8). The cell read all inputs high as one low, because the latch's outputs were loaded unequally as well (OUTL 4.1 fF and OUTR 7.4 fF of wiring, Y's inverter being at the far right, in the same probes). We moved the upper trunk to Metal3, raised the lower trunk 0.14 um further from the combs' top fingers and ran OUTL's Metal2 track as far left of the axis as OUTR's runs right. The coupling of CL to CR is now 4.30 fF, OUTL and OUTR carry 7.61 and 7.39 fF, and CL and CR carry 24.09 and 24.19 fF of extracted coupling capacitance in all (``signoff extract`` on the committed layout). Both trunks lie under Metal2 and Metal3 obstructions in the LEF, with the combs.

The comb check
~~~~~~~~~~~~~~

LVS cannot see the combs (What LVS cannot see, below), so ``make ca-comb`` (``char/ca_comb.tcl``, report "Comb couplings of UNSTAK_NAND8_CA_X1") reads ``build/extracted/UNSTAK_NAND8_CA_X1.spice`` through the copy that names the replica's plates, and the comb plan that the layout script writes. Every comb must couple its plate to the right sense node within 10% of a hand sum of the Magic tech file's sidewall, overlap and fringe terms for the drawn geometry, and no plate may couple more than 10% of its combs' hand sum to the other node. tests/ca_comb_cell.test judges each group of combs.

On the drawn cell every comb lies within 10% of its hand sum except the high half's dummy (``make ca-comb`` on the committed layout):

.. list-table:: Combs, extracted against hand sum
   :header-rows: 1

   * - Combs
     - Designed (fF)
     - Hand sum (fF)
     - Extracted (fF)
     - Extracted / hand
   * - eight input and seven full replica combs
     - 0.9
     - 0.871 to 0.910
     - 0.874 to 0.912
     - 1.000 to 1.012
   * - Chigh, two rows cut 0.115 um short
     - 0.6
     - 0.486
     - 0.512
     - 1.053
   * - Clow, three rows cut 0.37 um short
     - 0.3
     - 0.516
     - 0.516
     - 1.000
   * - Chigh_dummy, HIGH_PLATE to VDD
     - 0.3
     - 0.319
     - 0.418
     - 1.311

The hand sum of a comb whose own sense node runs on the lower trunk above it includes the trunk's terms to the plate, about 0.039 fF on a full comb. The designed values are the schematic's. A full comb's hand sum is 3 to 4% under 0.9 fF, and the half combs are set by the trim below, not by their designed values. The dummy's miss is a listed one (own test ca-comb-cell-1.4 and a row of ``signoff/pending``): HIGH_PLATE's wiring around it couples a further 0.099 fF to VDD, which the hand sum of the comb does not hold. The stray coupling of every plate to the other sense node lies between 0.000 and 0.061 fF, under its limit of a tenth of its combs' hand sum.

The imbalance check
~~~~~~~~~~~~~~~~~~~

The sensitivity bench (``make ca-imbalance-bench``, ``char/ca_imbalance.tcl``) adds capacitance from CL, and separately from CR, to one net of each class (the supplies, RST, EV, CLKD, ENB, CLK, the inputs, the latch's nodes, the outputs, the pulse generator's nodes, the plates and the branch drains). With the latch's input offset one sigma inside each effective margin, it bisects the capacitance that flips the decision, at tt and ss and at k = 1.0 and 0.38. The least of these is the class's limit on each side. The check (``make ca-imbalance``, report "CL against CR imbalance of UNSTAK_NAND8_CA_X1") then gives C(CL, net) less C(CR, net) for every net of the extracted cell and fails when one net, or the sum of a class, passes its limit. tests/ca_imbalance_cell.test judges each class.

The bench on the extracted cell (``make ca-imbalance-bench`` on commit 59ab9e4 with the changes of this issue, 1848 ngspice runs and 148 core-minutes) gives these limits, the least over both vectors and the four points. Each is the coupling that moves the decision by one sigma. On the extracted cell they are two to nine times those of a development run of the same bench on the schematic, because CL carries much more capacitance there.

.. list-table:: Imbalance of the extracted cell against its limits, ``make ca-imbalance`` on commit 59ab9e4 with the changes of this layout
   :header-rows: 1

   * - Class
     - Largest net (fF)
     - Class sum (fF)
     - Limit, CL side, CR side (fF)
   * - supplies
     - VSS -0.077, VDD +0.058
     - -0.019
     - 0.523, 0.567
   * - RST
     - +0.024
     - +0.024
     - 0.143, 0.147
   * - EV
     - -0.000
     - -0.000
     - 0.183, 0.188
   * - CLKD
     - -0.107
     - -0.107
     - 0.198, 0.198
   * - ENB
     - +0.032
     - +0.032
     - 0.125, 0.132
   * - CLK
     - -0.002
     - -0.002
     - over 1, over 1
   * - inputs
     - H -0.012
     - -0.061
     - 0.523, 0.567
   * - latch
     - XL +0.135, XR -0.134
     - +0.192 and -0.136
     - 0.204, 0.198
   * - outputs
     - DUMMY +0.005
     - +0.007 and 0.000
     - 0.523, 0.583
   * - pulse generator
     - D3 -0.030
     - +0.007 and -0.054
     - 0.122, 0.125
   * - input plates
     - G -0.061
     - -0.308
     - comb, 0.322
   * - replica plates
     - R3 +0.061
     - **+0.351**
     - 0.322, comb
   * - drains
     - R7 +0.150, C -0.150
     - **+0.943** and **-0.845**
     - 0.305, 0.305

Every net lies within its limit. A class whose nets move at different times is judged on its CL-side and CR-side sums apart, so that opposite signs cannot cancel, and three of these sums pass their limits: the replica plates' and both sides of the drains. They are listed misses (own tests ca-imbalance-cell-1.12 and 1.13) and a row of ``signoff/pending``. The drains' two sides mirror each other across the interleave: each input drain couples to CR about as much as a replica drain couples to CL, and with all inputs high they rise together, so that their signed sum is +0.098 fF. The check does not credit that, and the effective margins below hold every coupling as it is.

Margins after extraction
------------------------

The effective margins e8 and e7 are the offsets in series with the gate of the latch's input on CL at which the whole extracted cell, with its own evaluate pulse, changes its decision (``make ca-margins``, report "Effective margins of UNSTAK_NAND8_CA_X1"). The schematic's margins at the same points, the pre-layout values, come from ``make ca-margins-schematic``, which runs on request because the extracted cell now answers the question, and CI runs the extracted cell alone. Only the comb couplings that the comb plan names are scaled by k (Unstak design review, Fourth review, U3). Every other coupling of CL and CR is taken as extracted and halved (kwire = 1 and 0.5), because the extractor reads sidewall coupling about 1.9 times high (Third review, T1). Each margin is divided by the combined sigma of its vector from ``reports/ca_sigmas.tcl``, the larger of the hand and Monte Carlo value of each term, and its predicted miss rate is the normal tail beyond it.

Trim
~~~~

The replica's half combs set where CR sits between the levels of eight and seven high inputs. The trim search moves comb from one half to the other at a fixed sum, simulating every step, and keeps a move when it raises the worst margin in sigma over tt and ss at k = 1.0 and 0.38 (``tclsh char/ca_extracted.tcl trim extracted 1 split``, which scales the two couplings in the netlist). We drew its result, extracted the cell and ran the search again, three times (probes before commit e1747a8, the last one in the report of ``make ca-margins``):

.. list-table:: Trim of the half combs, extracted values
   :header-rows: 1

   * - Drawn Chigh, Clow (fF)
     - Worst margin drawn (sigma)
     - Search's end Chigh, Clow (fF)
     - Worst margin there (sigma)
   * - 0.565, 0.460 (both two rows, full length)
     - 0.55
     - 0.476, 0.550
     - 0.69
   * - 0.477, 0.552
     - 0.58
     - 0.545, 0.484
     - 0.67
   * - 0.512, 0.516 (drawn)
     - 0.63
     - 0.482, 0.546
     - 0.67

The first row ran on the layout before the last change to the latch's input taps. The search's ends swing from one side of the drawn point to the other, and a drawn cut does not reach them, because shortening a comb also moves its plate's couplings to VDD and to the trunk, which the search does not scale. We drew the middle, Chigh two rows long and 0.115 um short and Clow three rows long and 0.37 um short, which extract at 0.512 and 0.516 fF. There e8 and -e7 with A low agree within 0.7 mV at every point with the wiring as extracted, and the search finds at most 0.04 sigma more. The search takes e7 with A low alone, so this holds for A low only. With the wiring halved, e8 exceeds -e7 by 0.6 to 3.1 mV.

.. list-table:: Effective margins of the extracted cell after the trim, with the schematic's beside them, ``tclsh char/ca_extracted.tcl margins`` (now ``make ca-margins-schematic``) on commit a3c9b67 with the changes of this layout
   :header-rows: 1

   * - Corner
     - k
     - kwire
     - e8 (mV)
     - e8 (sigma)
     - All-high miss rate
     - e7 (mV)
     - e7 (sigma)
     - One-low miss rate
     - Schematic e8, e7 (mV)
     - Schematic miss rates
   * - typ_1p20V_25C
     - 1.0
     - 1
     - 9.36
     - 1.51
     - 0.066
     - -9.04
     - 1.46
     - 0.25
     - 20.57, -19.04
     - 0.00047, 0.0066
   * - typ_1p20V_25C
     - 1.0
     - 0.5
     - 14.71
     - 2.37
     - 0.009
     - -11.58
     - 1.86
     - 0.13
     - 20.57, -19.04
     - 0.00047, 0.0066
   * - typ_1p20V_25C
     - 0.38
     - 1
     - 4.32
     - 0.63
     - 0.26
     - -4.90
     - 0.72
     - 0.43
     - 16.93, -20.88
     - 0.0066, 0.0042
   * - typ_1p20V_25C
     - 0.38
     - 0.5
     - 7.83
     - 1.15
     - 0.13
     - -7.05
     - 1.04
     - 0.31
     - 16.93, -20.88
     - 0.0066, 0.0042
   * - slow_1p08V_125C
     - 1.0
     - 1
     - 8.38
     - 1.47
     - 0.071
     - -8.07
     - 1.44
     - 0.27
     - 20.14, -18.42
     - 0.00021, 0.0032
   * - slow_1p08V_125C
     - 1.0
     - 0.5
     - 13.34
     - 2.34
     - 0.0098
     - -10.33
     - 1.85
     - 0.14
     - 20.14, -18.42
     - 0.00021, 0.0032
   * - slow_1p08V_125C
     - 0.38
     - 1
     - 3.81
     - 0.66
     - 0.26
     - -4.43
     - 0.77
     - 0.43
     - 15.68, -18.73
     - 0.0034, 0.0024
   * - slow_1p08V_125C
     - 0.38
     - 0.5
     - 7.01
     - 1.21
     - 0.11
     - -6.39
     - 1.12
     - 0.3
     - 15.68, -18.73
     - 0.0034, 0.0024

Each row holds two of the sixteen margins, e8 with all inputs high and e7 with input A low, and each margin's predicted miss rate. A is the one input whose drain does not couple to CR: the drains of B, C and G couple 0.151 to 0.152 fF to CR, those of D, E and F 0.126 fF and H's 0.104 fF (``make ca-imbalance`` on commit 59ab9e4 with the changes of this layout, report "CL against CR imbalance of UNSTAK_NAND8_CA_X1"). A low input's drain stays low while the others rise, so the other one-low vectors have smaller margins than A's. The one-low rate counts any of the eight one-low vectors and gives each of them A's margin.

No point reaches 3 sigma, so no k range is stated for the extracted cell. With B or G low the nominal cell decides wrongly at k = 0.38 at both corners (Comb scale after extraction). With A low the worst point is tt at k = 0.38 with the wiring as extracted, at 0.63 sigma and a predicted miss rate of 0.69 per cell. Even at k = 1 with the wiring halved the predicted rate on A's margin is about one cell in seven. Each point is a listed miss and a row of ``signoff/pending``.

With A low the cause is the signal, not its centre. The span between e8 and e7 with A low is 18.4 mV at tt and k = 1 against 39.6 mV on the schematic, and 9.2 mV at k = 0.38 against 37.8 mV. Equation 38's C_L on the schematic is 13.9 fF at tt (Minimum frequency, above), while CL carries 24.1 fF of extracted coupling besides its devices, of which 4.3 fF goes to CR. The combs give 7.2 fF of that, and the comb scale k shrinks only them. The mismatch budget's sigmas were taken on the schematic. On the extracted cell the spread of CL less CR shrinks with the signal, and only the latch's offset keeps its size, so the sigmas used here are somewhat pessimistic, which the Monte Carlo of the extracted cell will settle. A working cell needs more comb against its wiring: larger combs per branch, or shorter trunks from a folded row. That is a change to the cell's architecture, and it goes to the next review.

Comb scale after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ca-scale`` now scales only the comb couplings, on the schematic and on the extracted cell, and gives e8 and e7 against k (report "Effective margins of UNSTAK_NAND8_CA_X1 against the scale of its combs"). CI runs only the extracted cell, at k = 0.05, 0.38, 0.7 and 1.0, because the schematic's sweep is a study before layout that the extracted cell now answers. The enable time is measured once per corner at k = 1, because no comb loads the pulse generator, and outside the budget's two values of k the sigmas are those of the nearer one.

.. list-table:: Effective margins at tt against the comb scale, ``make ca-scale`` on commit a3c9b67 with the changes of this layout
   :header-rows: 1

   * - k
     - Extracted e8, e7 (mV)
     - Extracted margin (sigma)
     - Schematic e8, e7 (mV)
     - Schematic margin (sigma)
   * - 0.05
     - 0.29, -1.19
     - 0.04
     - 3.54, -5.14
     - 0.52
   * - 0.38
     - 4.36, -4.90
     - 0.64
     - 16.93, -20.84
     - 2.48
   * - 0.7
     - 7.29, -7.40
     - 1.07
     - 20.45, -21.82
     - 2.99
   * - 1
     - 9.36, -9.04
     - 1.46
     - 20.57, -19.04
     - 3.07
   * - 2
     - 13.11, -11.58
     - 1.86
     - 15.49, -9.43
     - 1.52
   * - 4
     - 14.90, -11.62
     - 1.87
     - 7.52, -0.76
     - 0.12

The schematic meets 3 sigma at both corners only at k = 1 of these points and the extracted cell at none, so no k range is stated (own tests ca-scale-5.1 and 5.2, listed misses). The bench takes e7 with A low only, and no bench of the project runs the other one-low vectors on the extracted cell. Without mismatch the extracted cell reads every vector correctly at k = 1, and at k = 0.38 it reads B low and G low as all inputs high at both corners. With A low its margins grow with k to the end of the sweep, because the comb then outweighs the wiring. On the schematic they peak near k = 0.7, as the budget found. At k = 1 and 0.38 the bench agrees with the margin table within 0.04 mV.



What LVS cannot see
-------------------

The combs are not devices. The simulation schematic keeps each as an ideal capacitor (Ccomb, 0.9 fF in every branch, and Chigh, Chigh_dummy and Clow in the replica), marked ``lvs_ignore=open``, and the LVS netlist leaves them out. LVS therefore passes whether the combs are drawn or not. Only the comb check on the extracted netlist (Layout, The comb check) and ``logic`` at both corners on that netlist prove that they are there. The comb check runs in CI. ``logic`` comes with the cell's Liberty and Verilog model, so for now the comb check alone stands.

UNSTAK_OR8_DFT_X1 circuit and layout
====================================

UNSTAK_OR8_DFT_X1 is the footed domino OR8 of Figure 1 in Charge Sharing Tolerant Domino With Contention Current Partitioning For Wide Fan-In OR Logic Gates (Section 2), with a PMOS keeper driven by the output. While CLK is low the precharge device pulls the dynamic node ``dyn`` high and the footer is off, so Y is low whatever the inputs do. When CLK rises, any high input discharges ``dyn`` through the footer and the output inverter drives Y high, so Y = CLK & (A | B | C | D | E | F | G | H). The keeper holds ``dyn`` against leakage and noise while no input is high. The cell has one CLK pin, and its inputs must stay stable while CLK is high.

Devices
-------

Every device is ``sg13_lv_nmos`` or ``sg13_lv_pmos``.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Nets (drain, gate, source)
   * - precharge
     - PMOS
     - 0.6
     - 0.13
     - 1
     - dyn, CLK, VDD
   * - keeper
     - PMOS
     - 0.3
     - 0.5
     - 1
     - dyn, Y, VDD
   * - input_a to input_h
     - NMOS
     - 0.64
     - 0.13
     - 1 each
     - dyn, A to H, foot
   * - footer
     - NMOS
     - 1.8
     - 0.13
     - 2
     - foot, CLK, VSS
   * - out_p
     - PMOS
     - 2.0
     - 0.13
     - 2
     - Y, dyn, VDD
   * - out_n
     - NMOS
     - 0.64
     - 0.13
     - 1
     - Y, dyn, VSS

The output PMOS is wide because the evaluate edge (Y rising) is the one that matters. The output NMOS only sets the precharge edge. A narrow one puts the inverter's switching point high, so Y starts to rise early as ``dyn`` falls, and the keeper is sized to win back the noise margin that this costs. The footer is shared by all inputs and only one input has to discharge ``dyn``, so it is about three input widths.

Keeper
------

The keeper ratio is the paper's Equation 7, K = mu_p (W/L)_keeper / (mu_n (W/L)_evaluation network). We take the mobilities as the low-field mobility ``uo`` of the kit's PSP model cards and the evaluation network as one input device, the path that must overcome the keeper alone. The keeper was chosen at the slow corner from four lengths at W = 0.3 um. For each, the sizing bench finds the largest DC level on input A alone and on all eight inputs that still leaves Y low through a 20 ns evaluate phase. The chosen keeper is the weakest one whose all-eight level is at least the kit path's, so the domino tolerates as much DC noise on its inputs as the two sg13g2_nor4_1 into sg13g2_nand2_1 that it replaces.

.. list-table::
   :header-rows: 1

   * - Path at slow_1p08V_125C
     - K
     - A alone (V)
     - All eight (V)
   * - Kit path
     -
     - 0.538
     - 0.419
   * - Keeper L 0.5 um (drawn)
     - 0.0461
     - 0.593
     - 0.439
   * - Keeper L 1.0 um
     - 0.0230
     - 0.534
     - 0.403

The figures come from ``make sizing`` on the schematic (report "Pre-layout sizing of UNSTAK_OR8_DFT_X1", which also lists L = 0.25 and 2.0 um and the levels at tt). The drawn keeper leaves 20 mV of margin over the kit path at eight inputs, so a change of the output inverter or the input width needs the bench again.

Delays
------

At 23.4 fF and an input slew of 0.0966 ns the schematic gives these worst delays over the eight inputs, in ps, beside the kit path's (same report):

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to Y rise
     - Input to Y rise
     - CLK to Y fall
     - Kit path rise
     - Kit path fall
   * - typ_1p20V_25C
     - 151.7
     - 152.9
     - 253.0
     - 167.2
     - 350.0
   * - slow_1p08V_125C
     - 232.1
     - 223.0
     - 383.2
     - 242.7
     - 551.4

The evaluate edge is slightly faster than the kit path's rising edge. The kit path's falling edge has no counterpart in the domino, whose falling edge is the precharge and lies off the evaluate path.

Timing
------

The Liberty times the cell as the domino it is (Characterisation, section Clocked cells). CLK is a clock pin with a ``rising_edge`` arc for the evaluation and a ``falling_edge`` arc for the precharge. Each input has a rising ``combinational`` arc, because an input that rises during evaluation still discharges ``dyn``, and ``setup_rising`` and ``hold_falling`` constraints for both of its edges. ``min_pulse_width_high`` and ``_low`` bound the two phases. ``signoff`` runs ``logic`` with ``precharge = "!CLK"``, so inputs only rise while CLK is high, and ``logic``, ``liberty`` and ``arcs`` pass for the cell at both corners.

.. list-table:: At 0.0966 ns and 23.4 fF, worst over the inputs (``lib/``, from ``make lib`` in the CI run of commit 4ac3886, in ps)
   :header-rows: 1

   * - Corner
     - CLK to Y rise
     - CLK to Y fall
     - input to Y rise
     - setup rise / fall
     - hold rise / fall
     - pulse high / low
   * - typ_1p20V_25C
     - 157.3
     - 271.9
     - 159.7
     - -2.9 / -63.5
     - -54.7 / 1.0
     - 215.0 / 314.6
   * - slow_1p08V_125C
     - 240.9
     - 411.0
     - 235.0
     - -18.6 / -96.7
     - -89.8 / -24.4
     - 328.9 / 483.3

Inputs must not change while CLK is high. The setup and hold allow a short overlap at each edge, but no static check sees an input that a rising-edge register launches into the evaluation (review case S2). In a block the inputs must be launched on the falling edge, and the bank's timing script fails any path that is not. Gate-level simulation of a design that captures Y on CLK's falling edge needs the models' specify delays: in zero-delay simulation the bank's dft comparator reads every differing key as a match.

The setup, hold and pulse widths hold only up to 0.0966 ns on CLK and the inputs. At slower slews the cell fails them, and STA, which accepts slews up to ``max_transition``, does not check it (Characterisation, Clocked cells).

``max_capacitance`` follows the stack's rule against two sg13g2_nor4_1 into sg13g2_nand2_1: the cell's worst delay stays within 2 times the kit path's up to 300 fF at both corners, so ``max_capacitance`` is the kit's largest load, 0.3 pF. The search tries 300 fF first and stops there. The ratio is highest at light loads, where the evaluate edge is only slightly faster than the kit path's rising edge (Delays, above).

Layout
------

The cell is 19 sites wide (9.12 by 3.78 um, 34.47 um2 against the kit path's 29.03 um2). From left to right it holds:

- the output inverter, with its two PMOS fingers sharing the Y drain and one NMOS below,
- the keeper, a PMOS of its own beside the inverter,
- the eight input devices in one diffusion strip, with ``dyn`` on its upper track and ``foot`` on its lower track,
- the footer's two fingers, and the precharge device above the right one on the same poly column.

The input pads alternate between a lower and an upper row above the input strip, so that neighbouring pads keep Metal1 space at the gate pitch and every pad spans two Metal2 tracks. Between the device rows at the left, a lower Metal1 line joins the inverter gate to ``dyn`` and an upper line takes Y to the keeper gate. Above the pads a Metal1 line joins the keeper and precharge drains to ``dyn``, which reaches the input strip through a single vertical at the keeper drain. Y widens into a pad at the cell's left edge. The PMOS row above the inputs is empty, and the NMOS row under the keeper too, because every net that crosses them would need a third Metal1 line between the rows.

``signoff run`` passes ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef`` and ``original`` for the cell, and ``pex`` finds 7.34 fF of wiring. The LEF is committed in ``lef/``.

Faults
------

Two faults are planted by patches of the layout script in ``tests/faults/`` and run by ``signoff`` on a copy:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - keeper gate contact removed
     - ``dft_keeper_gate_contact.patch``
     - ``lvs``: the keeper gate is a net of its own, and Y lacks one PMOS gate
   * - footer gate cut from CLK
     - ``dft_footer_gate_cut.patch``
     - ``lvs``: both footer gates float, and CLK lacks the footer's gate

Minimum frequency
-----------------

The bench ``fmin_or8_dft_x1`` (``char/dft_fmin.tcl``) applies Equation 38 of A Charge-Accumulation Based High-Performance CMOS Circuit (Section 4.6) to ``dyn``, f_min = I_leak / (C_L x step). It simulates the extracted cell at each corner. I_leak is the current that holds ``dyn`` at VDD with CLK high and every input low, which is the pull-down network's leakage because the keeper then carries none. C_L is the charge of a short current pulse drawn out of ``dyn`` over the voltage change it causes. The step is the droop that trips the output inverter, VDD less the ``dyn`` voltage at which Y crosses VDD/2. The bench then runs one precharge and evaluate with every critical vector (all inputs low, and each input high alone) at f_min and at a tenth of it, with CLK at 50% duty. It prints 1 only when all nine vectors are correct.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_leak (pA)
     - C_L (fF)
     - Step (mV)
     - f_min (kHz)
     - At f_min
     - At f_min / 10
   * - typ_1p20V_25C
     - 128.7
     - 10.11
     - 557.0
     - 22.9
     - 1
     - 1
   * - slow_1p08V_125C
     - 773.7
     - 10.03
     - 501.9
     - 153.7
     - 1
     - 1

These figures come from ``signoff run signoff/unstak.toml --only spec`` on the extracted cell. Because the keeper holds ``dyn`` at VDD after the evaluate phase, the cell also works below f_min. Equation 38 gives the time that leakage alone would need to trip the output, which is what the cell would do without its keeper.

Comparator bank
===============

The comparator bank places each topology in the same 8-bit tag comparator, so that the wide gates are compared in a routed block and timed from our Liberty beside the kit's. ``make block`` runs the OpenROAD flow scripts on ``block/unstak_bank.v`` from an empty folder under ``build/block/``, then times the result with ``block/timing.tcl`` in OpenSTA and writes ``reports/block_timing.csv``.

Design
------

Each comparator has its own key and tag registers (sg13g2_dfrbpq_1), one sg13g2_xnor2_1 per bit, the wide gate and a capture flip-flop (sg13g2_dfrbp_1) whose Q_N drives the comparator's ``match`` output. The wide gate computes the NAND8 of the eight equal bits, so its output is low on a match. The topologies are a list in ``unstak_bank``, and a new topology takes one name there and one instance in ``unstak_wide_gate``.

A clocked wide gate evaluates while ``clk`` is high. Its comparator clocks the key, tag and capture registers from ``clk`` through an sg13g2_inv_1, so that the inputs are launched on the falling edge and settle during the reset, and Y is captured on the next falling edge. The domino's OR8 takes the inequality sense, so each bit has an sg13g2_xor2_1 and Y is high on any differing bit, as the NAND8 is. The hold of the capture relies on the domino's reset delay from the falling edge, which OpenSTA checks. Gate-level simulation of the bank therefore needs the models' specify delays: in zero-delay simulation the dft comparator reads every differing key as a match, because Y falls in the same step as the capture clock rises.

.. list-table:: Comparators
   :header-rows: 1

   * - Name
     - Wide gate
   * - stk
     - UNSTAK_NAND8_STK_X1
   * - kit
     - two sg13g2_nand4_1 into sg13g2_or2_1
   * - dft
     - UNSTAK_OR8_DFT_X1, launched and captured on the falling edge

Every instance carries ``(* keep = 1 *)``. OpenROAD's ``link_design`` stops on ``dont_touch = "true"``, and its ``global_connect`` leaves the supplies of a ``dont_touch = 1`` instance open, so neither is used. The flow takes our LEF, both Liberty files and the GDS that ``signoff extract`` writes through ``ADDITIONAL_LEFS``, ``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS`` and ``ADDITIONAL_GDS``, because the ihp-sg13g2 platform reads no ``ADDITIONAL_LIBS``. The flow's own ``make lvs`` is not used. ``signoff`` runs DRC and LVS on the routed GDS in its ``routed`` check.

Result
------

The clock period is 2.0 ns at 50% duty, with inputs and outputs constrained at 20% of it. The die is 140 by 140 um with a 100 um core, which the platform's power ring needs, so utilisation is low.

.. list-table:: ``reports/block_timing.csv`` (``make block`` in the CI run of commit 4ac3886, ns)
   :header-rows: 1

   * - Comparator
     - Corner
     - Setup slack
     - Hold slack
     - Timed period
     - Wide gate delay
   * - stk
     - typ_1p20V_25C
     - 1.349
     - 0.374
     - 2.0
     - 0.191
   * - kit
     - typ_1p20V_25C
     - 1.295
     - 0.388
     - 2.0
     - 0.297
   * - dft
     - typ_1p20V_25C
     - 0.768
     - 0.191
     - 1.0
     - 0.104
   * - stk
     - slow_1p08V_125C
     - 0.946
     - 0.604
     - 2.0
     - 0.314
   * - kit
     - slow_1p08V_125C
     - 0.857
     - 0.634
     - 2.0
     - 0.491
   * - dft
     - slow_1p08V_125C
     - 0.607
     - 0.304
     - 1.0
     - 0.174

The wide gate delay runs from the arrival at the gate's first input on the worst setup path to the gate's output, so the kit composite's figure includes the wire between its two levels. On the routed load, UNSTAK_NAND8_STK_X1 is faster than the kit composite by about 35% at both corners.

The domino's worst setup path starts at its own CLK pin. The evaluation that the rising edge starts is captured on the next falling edge, so that path has half the period, and its slack is not comparable with the static rows as it stands. Its CLK to Y delay on the routed load is 0.104 ns at tt and 0.174 ns at ss. Its hold slack is the reset delay from the falling edge less the capture register's hold and the skew of the inverted clock. The bank passes the two clocked-cell rules at both corners, and the worst pulse width check is the domino's CLK low phase (0.315 ns required against 1.037 ns at tt).

Besides the slacks, the timing script fails on two clocked-cell rules at each corner:

- Any path from a register launched on the rising edge to a data input of a clocked wide gate (review case S2). Such an input could change early in evaluation, which no setup or hold check sees. The script finds the clocked gates by their clock pin and reads the launch edge of every path to their data inputs at the clock's source, so that a rising inverted clock (``clk'``) counts as the falling edge of ``clk``.
- Any min pulse width check with negative slack (review case S3), from the worst check that OpenSTA reports. In the routed bank the worst is the domino's CLK low phase.

``tests/block.test`` times two small netlists (``tests/cases/block_planted.v``) from the built Liberty with OpenSTA. One holds a domino comparator with one register planted on the rising edge, whose paths are the only rising launches found. The other is a bare domino whose CLK high time is set 1 ps under and over its ``min_pulse_width_high``, which fails and passes.

The timing script stops when a driver with loads has no parasitics. It reads the flow's SPEF and times each comparator at its capture flip-flop, the one endpoint whose paths cross its wide gate. ``tests/block.test`` holds its report reading and picking to missing and garbled reports and to unequal slacks in both orders. The ``routed`` check does not judge the block's timing, antennas or density, and no check of ours covers antennas or density yet.

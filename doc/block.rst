Comparator bank
===============

The comparator bank places each topology in the same 8-bit tag comparator, so that the wide gates are compared in a routed block and timed from our Liberty beside the kit's. ``make block`` runs the OpenROAD flow scripts on ``block/unstak_bank.v`` from an empty folder under ``build/block/``, then times the result with ``block/timing.tcl`` in OpenSTA and writes ``reports/block_timing.csv``.

Design
------

Each comparator has its own key and tag registers (sg13g2_dfrbpq_1), one sg13g2_xnor2_1 per bit, the wide gate and a capture flip-flop (sg13g2_dfrbp_1) whose Q_N drives the comparator's ``match`` output. The wide gate computes the NAND8 of the eight equal bits, so its output is low on a match. The topologies are a list in ``unstak_bank``, and a new topology takes one name there and one instance in ``unstak_wide_gate``.

.. list-table:: Comparators
   :header-rows: 1

   * - Name
     - Wide gate
   * - stk
     - UNSTAK_NAND8_STK_X1
   * - kit
     - two sg13g2_nand4_1 into sg13g2_or2_1

Every instance carries ``(* keep = 1 *)``. OpenROAD's ``link_design`` stops on ``dont_touch = "true"``, and its ``global_connect`` leaves the supplies of a ``dont_touch = 1`` instance open, so neither is used. The flow takes our LEF, both Liberty files and the GDS that ``signoff extract`` writes through ``ADDITIONAL_LEFS``, ``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS`` and ``ADDITIONAL_GDS``, because the ihp-sg13g2 platform reads no ``ADDITIONAL_LIBS``. The flow's own ``make lvs`` is not used. ``signoff`` runs DRC and LVS on the routed GDS in its ``routed`` check.

Result
------

The clock period is 2.0 ns, with inputs and outputs constrained at 20% of it. The die is 140 by 140 um with a 100 um core, which the platform's power ring needs, so utilisation is low. In ``make block`` of the CI run of commit cb7f7af, the design area was 2,518 um2 at 27% utilisation, with 121 instances besides fill, 34 of them flip-flops.

.. list-table:: ``reports/block_timing.csv`` (``make block`` in the CI run of commit cb7f7af, ns)
   :header-rows: 1

   * - Comparator
     - Corner
     - Setup slack
     - Hold slack
     - Wide gate delay
   * - stk
     - typ_1p20V_25C
     - 1.363
     - 0.368
     - 0.194
   * - kit
     - typ_1p20V_25C
     - 1.313
     - 0.379
     - 0.276
   * - stk
     - slow_1p08V_125C
     - 0.968
     - 0.597
     - 0.319
   * - kit
     - slow_1p08V_125C
     - 0.888
     - 0.622
     - 0.453

The wide gate delay runs from the arrival at the gate's first input on the worst setup path to the gate's output, so the kit composite's figure includes the wire between its two levels. On the routed load, UNSTAK_NAND8_STK_X1 is faster than the kit composite by about 30% at both corners.

The timing script stops when a driver with loads has no parasitics. It reads the flow's SPEF and times each comparator at its capture flip-flop, the one endpoint whose paths cross its wide gate. ``tests/block.test`` holds its report reading and picking to missing and garbled reports and to unequal slacks in both orders. The ``routed`` check does not judge the block's timing, antennas or density, and no check of ours covers antennas or density yet.

Signal pins
===========

Every signal pin of a row cell is a Metal1 shape that the router can reach with a Via1 from Metal2. The shared procedures in ``layout/wiring.tcl`` draw each input as a pad over its gate contact. The pad is as tall as the long side of a Via1 landing, and as wide as two landings one Metal2 pitch apart.

.. list-table:: Input pad
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - height
     - 0.29 um
     - Via1 (0.19 um) and its Metal1 enclosure of 0.05 um on each side, the long side of the tech LEF's Via1 landings
   * - width
     - 0.77 um
     - the Metal2 pitch of 0.48 um plus one landing of 0.29 um
   * - clearance
     - 0.18 um
     - Metal1 space to the wires above and below

The kit's sg13g2_nand4_1 gives its inputs pads of at least 0.26 by 0.26 um, so ours are a little larger in both directions. A pad that cannot get that wide between its neighbours stops the layout script with an error, so a cell never ships a pin that is too small.

UNSTAK_NAND8_STK_X1 was first drawn with pads one contact tall (0.16 um), with the output bus 0.18 um above and an internal node wire 0.21 um below. That left 0.55 um of clear height, where a Via1 landing of 0.21 um needs 0.57 um with its spacing. In a place-and-route trial, detailed routing found no access point on any input (DRT-0073). The redrawn cell moves the output bus and the PMOS row up by 0.30 um. 0.10 um makes room for the taller pads. The other 0.20 um keeps the output bus away from the wider pads: with Metal1 space alone, their coupling to Y made the falling delay at 23.4 fF 490.3 ps at the slow corner, past the kit path's 488.2 ps, and with the extra room it is 482.4 ps (``tclsh char/characterise.tcl max_capacitance``, judged point). Its width stays at 23 sites (11.04 um by 3.78 um, 41.73 um2), because the PMOS row had room under the VDD taps.

The LEF written by Magic carries ``NOWIREEXTENSIONATPIN``, which LEF 5.6 dropped and OpenROAD reports as ODB-0220. The Makefile leaves that line out of the LEF.

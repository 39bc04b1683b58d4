Second simulation of the DC noise level that UNSTAK_OR8_DFT_X1 and the kit path tolerate on all eight inputs, slow corner
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08 level=0
.include @NETLIST@
.include @STDCELL@

* The level sits on every input from the start. CLK rises after 1 ns of
* precharge, and the output must stay under half the supply for 20 ns.
Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 0 1n 0 1.02n {vdd})
Vlevel in 0 {level}
Xdomino y_domino clk in in in in in in in in vdd 0 UNSTAK_OR8_DFT_X1
Cdomino y_domino 0 23.4f
Xnor_low nor_low in in in in vdd 0 sg13g2_nor4_1
Xnor_high nor_high in in in in vdd 0 sg13g2_nor4_1
Xnand y_kit nor_low nor_high vdd 0 sg13g2_nand2_1
Ckit y_kit 0 23.4f
.tran 20p 21n 0 20p
.end

* UNSTAK_NAND8_CA_X1 core after the evaluate pulse, with and without its keeper, typical corner
.lib cornerMOSlv.lib mos_tt
.include ca_sense_inverter.spice
.temp 25
.param vdd=1.2 pulse=2.295n

* All inputs high. An ideal evaluate pulse as wide as the cell's own at tt
* starts at 1 ns. HOLD on CLK enables the keeper in one core and is tied low
* in the other.
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vclock clk 0 PWL(0 0 1n 0 1.02n {vdd})
Vreset rst 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vevaluate ev 0 PWL(0 0 1n 0 1.02n {vdd} {1n+pulse} {vdd} {1.02n+pulse} 0)
Vlow off 0 0

Xkept high high high high high high high high ev rst clk y_kept vdd 0 ca8_core
Xbare high high high high high high high high ev rst off y_bare vdd 0 ca8_core
Ckept y_kept 0 5f
Cbare y_bare 0 5f

.options chgtol=1e-18
.control
set num_threads=1
tran 10p 20n 0 20p
meas tran kept_1ns find v(y_kept) at=4.3n
meas tran kept_15ns find v(y_kept) at=18.3n
meas tran bare_1ns find v(y_bare) at=4.3n
meas tran bare_15ns find v(y_bare) at=18.3n
meas tran bare_cl_end find v(xbare.cl) at=3.295n
meas tran bare_cl_15ns find v(xbare.cl) at=18.3n
.endc
.end

UNSTAK_NAND8_CA_X1 open-loop levels and switching point of the sense stage

* char/ca_budget.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd, the netlist (as drawn, or a
* resized copy whose comb value is the parameter ccomb) and sense_copy, the
* sense and restore inverters rebuilt from the sizes parsed out of that
* netlist.
.include corner.inc

* tp is the evaluate pulse between its 50% points, starting at start.
* step is the gate offset and beta the relative m change of the copies.
* sweep 0 leaves out the switching point and its copies.
.param tp=3n start=1n edge=20p
.param step=10m beta=0.01
.param sweep=1 sweep_start=0.1 sweep_stop=0.9 sweep_step=1m

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}

* IDEAL EVALUATION
Vev ev 0 PWL(0 0 {start-edge/2} 0 {start+edge/2} {vdd} {start+tp-edge/2} {vdd} {start+tp+edge/2} 0)
Vrst rst 0 PWL(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0)
Vhold hold 0 PWL(0 0 {start-edge/2} 0 {start+edge/2} {vdd})

* OPEN-LOOP LEVELS
* SENSE is held at vdd, so that V(CL) is read without the Miller feedback
* of the sense inverter. Input A is the low one.
Xall high high high high high high high high ev rst hold y_all vdd 0 ca8_core
Xone 0 high high high high high high high ev rst hold y_one vdd 0 ca8_core
Vforce_all xall.sense 0 {vdd}
Vforce_one xone.sense 0 {vdd}

.if (sweep == 1)

* SWITCHING POINT
* Branches idle, RST low, and HOLD low, so the keeper is off.
Vcl cl 0 0
Xsw 0 0 0 0 0 0 0 0 0 0 0 y_sw vdd 0 ca8_core
Vtie xsw.cl cl 0

* SENSITIVITY COPIES
Xcopy cl restore_copy vdd 0 sense_copy
Xstep_n cl restore_step_n vdd 0 sense_copy nstep={step}
Xstep_p cl restore_step_p vdd 0 sense_copy pstep={step}
Xbeta_n cl restore_beta_n vdd 0 sense_copy nscale={1+beta}
Xbeta_p cl restore_beta_p vdd 0 sense_copy pscale={1+beta}

.dc Vcl {sweep_start} {sweep_stop} {sweep_step}
.endif

* Coupling charges of a femtofarad at millivolts lie far below ngspice's
* default charge tolerance of 1e-14 C. At the default reltol the levels
* still move by about 1 mV with the maximum step; at 1e-4 they hold within
* 0.5 mV from 10 ps down to 2 ps.
.options chgtol=1e-18 reltol=1e-4

.tran 10p {start+tp+2*edge}

.end

* Evaluate pulse after a short CLK low time, slow corner
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.param vdd=1.08 lchain=0.82u

.subckt inv a y vdd
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a 0 0 sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt invl a y vdd
xp y a vdd vdd sg13_lv_pmos w=0.3u l={lchain}
xn y a 0 0 sg13_lv_nmos w=0.15u l={lchain}
.ends

vdd vdd 0 {vdd}

* CLK edges 1 to 3 follow a low time from time zero, of 6 ns and of 1.5 ns
vclk clk 0 pwl(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0
+ 11n 0 11.02n {vdd} 15n {vdd} 15.02n 0
+ 16.5n 0 16.52n {vdd} 20.5n {vdd} 20.52n 0)

* DELAY CHAIN
* The four long stages use 0.82 um instead of 0.5 um to stretch the pulse to about 2.1 ns at ss.
x1 clk n1 vdd inv
x2 n1 n2 vdd invl
x3 n2 n3 vdd invl
x4 n3 n4 vdd invl
x5 n4 n5 vdd invl
x6 n5 late vdd inv

* PULSE GATE
xlateb lateb late vdd 0 sg13g2_inv_1
xand pulse clk lateb vdd 0 sg13g2_and2_1
cev pulse 0 3f  ; eight evaluate gates

.control
set num_threads=1
tran 1p 22n
let half = 0.54
meas tran chain_rise trig v(clk) val=half rise=1 targ v(late) val=half rise=1
meas tran chain_fall trig v(clk) val=half fall=1 targ v(late) val=half fall=1
meas tran clk1 when v(clk)=half rise=1
meas tran clk2 when v(clk)=half rise=2
meas tran clk3 when v(clk)=half rise=3
meas tran start1 when v(pulse)=half rise=1
meas tran end1 when v(pulse)=half fall=1
meas tran start2 when v(pulse)=half rise=2
meas tran end2 when v(pulse)=half fall=2
meas tran start3 when v(pulse)=half rise=3
meas tran end3 when v(pulse)=half fall=3
meas tran peak3 max v(pulse) from=16.5n to=16.5n+500p
echo "edge start_ns end_ns width_ns (from CLK rise)"
foreach k 1 2 3
  let s = (start$k - clk$k)*1e9
  let e = (end$k - clk$k)*1e9
  let w = (end$k - start$k)*1e9
  echo "$k $&s $&e $&w"
end
.endc
.end

* Footed domino OR8 with input A falling after CLK rises, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 hold=0.2n

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.02n {vdd} 7n {vdd} 7.02n 0)
va a 0 pwl(0 0 1n 0 1.02n {vdd} {2.01n+hold-10p} {vdd} {2.01n+hold+10p} 0)
vlow low 0 0  ; inputs B to H

* DYNAMIC STAGE
xpre dyn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna dyn a foot 0 sg13_lv_nmos w=0.5u l=0.13u
xnb dyn low foot 0 sg13_lv_nmos w=0.5u l=0.13u
xnc dyn low foot 0 sg13_lv_nmos w=0.5u l=0.13u
xnd dyn low foot 0 sg13_lv_nmos w=0.5u l=0.13u
xne dyn low foot 0 sg13_lv_nmos w=0.5u l=0.13u
xnf dyn low foot 0 sg13_lv_nmos w=0.5u l=0.13u
xng dyn low foot 0 sg13_lv_nmos w=0.5u l=0.13u
xnh dyn low foot 0 sg13_lv_nmos w=0.5u l=0.13u
xfoot foot clk 0 0 sg13_lv_nmos w=1u l=0.13u
xkeep dyn y vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* OUTPUT INVERTER
xpy y dyn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xny y dyn 0 0 sg13_lv_nmos w=0.3u l=0.13u
cy y 0 5f

.control
set num_threads=1
foreach hold 0.2n 0.1n 0.05n
  alterparam hold=$hold
  reset
  tran 1p 7n
  echo "A falls $hold after CLK rise"
  meas tran dyn_at_a_fall find v(dyn) when v(a)=0.6 fall=1
  meas tran dyn_end find v(dyn) at=6.99n
  meas tran y_min min v(y) from=2.5n to=7n
  meas tran y_end find v(y) at=6.99n
end
.endc
.end

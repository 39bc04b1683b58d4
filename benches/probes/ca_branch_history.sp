* Charge accumulation NAND8, branch charge left from an earlier evaluation, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 cc=2f cl0=1f first8=1.2 second8=0

* follower, then evaluate switch
.subckt branch a ev rst cl vss
xmin a a x vss sg13_lv_nmos w=0.3u l=0.13u
xmev x ev y vss sg13_lv_nmos w=0.3u l=0.13u
xmry y rst vss vss sg13_lv_nmos w=0.15u l=0.13u
c1 y cl {cc}
.ends

* evaluate switch, then follower
.subckt branch_switch_first a ev rst cl vss
xmev a ev d vss sg13_lv_nmos w=0.3u l=0.13u
xmin d a y vss sg13_lv_nmos w=0.3u l=0.13u
xmry y rst vss vss sg13_lv_nmos w=0.15u l=0.13u
c1 y cl {cc}
.ends

* STIMULUS
* Evaluation at 1 ns and 11 ns with a 1.3 ns evaluate pulse. Input 8 changes at 7 ns, inside the reset.
vdd vdd 0 {vdd}
vrst rst 0 pulse({vdd} 0 1n 20p 20p 5n 10n)
vev ev 0 pulse(0 {vdd} 1n 20p 20p 1.3n 10n)
vhigh high 0 {vdd}  ; inputs 1 to 7
va8 a8 0 pwl(0 {first8} 7n {first8} 7.02n {second8})

* FOLLOWER FIRST
x1 high ev rst cl 0 branch
x2 high ev rst cl 0 branch
x3 high ev rst cl 0 branch
x4 high ev rst cl 0 branch
x5 high ev rst cl 0 branch
x6 high ev rst cl 0 branch
x7 high ev rst cl 0 branch
x8 a8 ev rst cl 0 branch
xmrl cl rst 0 0 sg13_lv_nmos w=0.15u l=0.13u
cl cl 0 {cl0}

* SWITCH FIRST
xf1 high ev rst clf 0 branch_switch_first
xf2 high ev rst clf 0 branch_switch_first
xf3 high ev rst clf 0 branch_switch_first
xf4 high ev rst clf 0 branch_switch_first
xf5 high ev rst clf 0 branch_switch_first
xf6 high ev rst clf 0 branch_switch_first
xf7 high ev rst clf 0 branch_switch_first
xf8 a8 ev rst clf 0 branch_switch_first
xmrlf clf rst 0 0 sg13_lv_nmos w=0.15u l=0.13u
clf clf 0 {cl0}

.control
set num_threads=1

* HISTORIES
* Input 8 level in the first and second evaluation
foreach history 1 2 3
  if $history = 1
    set label = all_high
    alterparam first8=1.2
    alterparam second8=1.2
  end
  if $history = 2
    set label = a
    alterparam first8=0
    alterparam second8=0
  end
  if $history = 3
    set label = b
    alterparam first8=1.2
    alterparam second8=0
  end
  reset
  tran 2p 13n
  echo "history $label"
  meas tran x8_6n9 find v(x8.x) at=6.9n
  meas tran x8_10n9 find v(x8.x) at=10.9n
  meas tran d8_6n9 find v(xf8.d) at=6.9n
  meas tran d8_10n9 find v(xf8.d) at=10.9n
  meas tran cl_12n3 find v(cl) at=12.3n
  meas tran clf_12n3 find v(clf) at=12.3n
end
.endc
.end

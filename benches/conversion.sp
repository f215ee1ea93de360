conversion gain, IF roll-off and input match at 2.45 GHz

.param rfamp=1m
.param loamp=0.4
.param frf=2.45g frf2=2.40g flo=2.5g iref_bias=100u
.include benches/conversion_body.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(rf_emf) v(rfin) v(ifp) v(ifn)
* 20 ns to settle, then the 20 ns common period of the rf tones, the lo and both if tones
tran 1p 40n 0 5p
wrdata conversion_1mv.txt v(rf_emf) v(rfin) v(ifp) v(ifn)
alterparam rfamp=2m
reset
tran 1p 40n 0 5p
wrdata conversion_2mv.txt v(rf_emf) v(rfin) v(ifp) v(ifn)
.endc
.end

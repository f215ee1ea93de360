gain of a 1 mV wanted tone at 2.45 GHz, alone and under a -20 dBm blocker at 2.43 and at 2.47 GHz

.param rfamp=0
.param loamp=0.4
.param frf=2.45g frf2=2.40g flo=2.5g iref_bias=100u
.param blocker=0
.param offset=-20meg
.include benches/conversion_body.sp

* the body's own tones are held at zero, and these enter at rfin as Norton sources of EMF 2 mV and 2 blocker
Iwanted 0 rfin sin(0 {2*1m/50} 2.45g)
Iblocker 0 rfin sin(0 {2*blocker/50} {2.45g+offset})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ifp) v(ifn)
* 20 ns to settle, then 100 ns, the common period of both tones and the lo
tran 1p 120n 0 5p
wrdata blocker_off.txt v(ifp) v(ifn)
alterparam blocker=31.62m
reset
save v(ifp) v(ifn)
tran 1p 120n 0 5p
wrdata blocker_below.txt v(ifp) v(ifn)
alterparam offset=20meg
reset
save v(ifp) v(ifn)
tran 1p 120n 0 5p
wrdata blocker_above.txt v(ifp) v(ifn)
.endc
.end

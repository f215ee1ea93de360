input 1 dB compression by a sweep of one 2.45 GHz tone

.param rfamp=0
.param loamp=0.4
.param frf=2.45g frf2=2.40g flo=2.5g iref_bias=100u
.param level=1m
.include benches/conversion_body.sp

* the body's own tones are held at zero, and this enters at rfin as a Norton source of EMF 2 level behind 50 ohm
Itone 0 rfin sin(0 {2*level/50} 2.45g)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* available levels of -40, -30, -26, -24, -22, -20, -18, -16 and -14 dBm
alterparam level=3.162m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_0.txt v(ifp) v(ifn)
alterparam level=10m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_1.txt v(ifp) v(ifn)
alterparam level=15.85m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_2.txt v(ifp) v(ifn)
alterparam level=19.95m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_3.txt v(ifp) v(ifn)
alterparam level=25.12m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_4.txt v(ifp) v(ifn)
alterparam level=31.62m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_5.txt v(ifp) v(ifn)
alterparam level=39.81m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_6.txt v(ifp) v(ifn)
alterparam level=50.12m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_7.txt v(ifp) v(ifn)
alterparam level=63.1m
reset
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata compression_8.txt v(ifp) v(ifn)
.endc
.end

two-tone intermodulation at 2.45 and 2.425 GHz, two levels

.param rfamp=0
.param loamp=0.4
.param frf=2.45g frf2=2.40g flo=2.5g iref_bias=100u
.param level=5m
.include benches/conversion_body.sp

* the body's own tones are held at zero, and these enter at rfin as Norton sources, the same 50 ohm source with an
* EMF of 2 level per tone
Itone1 0 rfin sin(0 {2*level/50} 2.45g)
Itone2 0 rfin sin(0 {2*level/50} 2.425g)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ifp) v(ifn)
* 20 ns to settle, then 40 ns, the common period of both tones, their third-order products and the lo
tran 1p 60n 0 5p
wrdata two_tone_low.txt v(ifp) v(ifn)
alterparam level=10m
reset
save v(ifp) v(ifn)
tran 1p 60n 0 5p
wrdata two_tone_high.txt v(ifp) v(ifn)
.endc
.end

conversion gain at the bench lo level and 6 dB below it

.param rfamp=1m
.param loamp=0.4
.param frf=2.45g frf2=2.40g flo=2.5g iref_bias=100u
.include benches/conversion_body.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ifp) v(ifn)
tran 1p 40n 0 5p
wrdata lo_level_full.txt v(ifp) v(ifn)
alterparam loamp=0.2
reset
tran 1p 40n 0 5p
wrdata lo_level_half.txt v(ifp) v(ifn)
.endc
.end

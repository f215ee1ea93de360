conversion at the upper band edge, rf 2.4835 GHz with the lo at 2.5335 GHz

.param rfamp=1m
.param loamp=0.4
.param frf=2.4835g frf2=2.4335g flo=2.5335g iref_bias=100u
.include benches/conversion_body.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(rf_emf) v(rfin) v(ifp) v(ifn)
tran 1p 80n 0 5p
wrdata operating.txt v(rf_emf) v(rfin) v(ifp) v(ifn)
.endc
.end

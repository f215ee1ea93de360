conversion at the lower band edge, rf 2.400 GHz with the lo at 2.450 GHz

.param rfamp=1m
.param loamp=0.4
.param frf=2.400g frf2=2.350g flo=2.450g iref_bias=100u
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

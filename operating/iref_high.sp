conversion with IREF at 110 uA, 10% above its nominal

.param rfamp=1m
.param loamp=0.4
.param frf=2.45g frf2=2.40g flo=2.5g iref_bias=110u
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

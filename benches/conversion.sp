conversion gain, IF roll-off and input match at 2.45 GHz

.include spice/pf_bias.sp
.include spice/pf_gm_bias.sp
.include spice/pf_transconductor.sp
.include spice/pf_switch_pair.sp
.include spice/pf_lo_input.sp
.include spice/pf_lo_driver.sp
.include spice/pf_load.sp
.include spice/pf_trim_dac.sp
.include spice/pf_comparator.sp
.include spice/pf_coil.sp
.include spice/puck_fold.sp
.param vdd=1.8
.param rfamp=1m

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* rf: two tones of equal available amplitude, behind 50 ohm
Vrf1 rf_emf rf_mid sin(0 {2*rfamp} 2.45g)
Vrf2 rf_mid 0 sin(0 {2*rfamp} 2.40g)
Rrf rf_emf rfin 50

* balanced lo behind 50 ohm
Vlop lop_emf 0 sin(0 0.4 2.5g)
Vlon lon_emf 0 sin(0 -0.4 2.5g)
Rlop lop_emf lop 50
Rlon lon_emf lon 50

* dac at code 0 and strobe low, through kit buffers
Vlow low 0 0
Xbs low 0 0 vdd vdd trim_sign sky130_fd_sc_hd__buf_2
Xb4 low 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb3 low 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb2 low 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb1 low 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb0 low 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbst low 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

Xdut vdd 0 iref rfin lop lon ifp ifn trim_sign trim4 trim3 trim2 trim1 trim0 strobe decision puck_fold

* next stage
Cp ifp 0 1p
Cn ifn 0 1p
Rif ifp ifn 10k

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(rf_emf) v(rfin) v(ifp) v(ifn) v(xdut.tail) v(xdut.source) v(xdut.lo_p) v(xdut.lo_n) @m.xdut.xsw.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsw.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
* 20 ns to settle, then the 20 ns common period of the rf tones, the lo and both if tones
tran 1p 40n 0 5p
wrdata conversion_1mv.txt v(rf_emf) v(rfin) v(ifp) v(ifn) v(xdut.tail) v(xdut.source) v(xdut.lo_p) v(xdut.lo_n) @m.xdut.xsw.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsw.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
alterparam rfamp=2m
reset
tran 1p 40n 0 5p
wrdata conversion_2mv.txt v(rf_emf) v(rfin) v(ifp) v(ifn)
.endc
.end

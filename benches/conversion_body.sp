* the mixer at code 0 with the strobe low, its sources and the next stage, shared by the conversion decks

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

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref {iref_bias}

* rf: two tones of equal available amplitude, behind 50 ohm
Vrf1 rf_emf rf_mid sin(0 {2*rfamp} {frf})
Vrf2 rf_mid 0 sin(0 {2*rfamp} {frf2})
Rrf rf_emf rfin 50

* balanced lo behind 50 ohm
Vlop lop_emf 0 sin(0 {loamp} {flo})
Vlon lon_emf 0 sin(0 {-loamp} {flo})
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

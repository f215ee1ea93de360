* whole circuit with its calibration logic, shared by the system decks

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
.param rfamp=1m

* supply ramp and reference
Vdd vdd 0 pwl(0 0 10n {vdd})
Iref vdd iref pwl(0 0 10n 100u)

* rf tone from tone_at, behind 50 ohm
Vrf rf_emf 0 sin(0 {2*rfamp} 2.45g {tone_at})
Rrf rf_emf rfin 50

* balanced lo from lo_at, behind 50 ohm
Vlop lop_emf 0 sin(0 0.4 2.5g {lo_at})
Vlon lon_emf 0 sin(0 -0.4 2.5g {lo_at})
Rlop lop_emf lop 50
Rlon lon_emf lon 50

* clock, reset after the ramp, start once the lo runs
Vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Vrst rst_n 0 pwl(0 0 12n 0 12.05n {vdd})
Vstart start 0 pwl(0 0 {start_at} 0 {start_at + 50p} {vdd})

* calibration logic in icarus
Abridge_in [clk rst_n start decision] [d_clk d_rst_n d_start d_decision] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Acal [d_clk d_rst_n d_start d_decision] [d_sign d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_strobe d_done] pf_cal
.model pf_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pf_cal"] delay=1p
Abridge_out [d_sign d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_strobe d_done] [cal_sign cal4 cal3 cal2 cal1 cal0 cal_strobe done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* kit buffers between the logic and the mixer
Xbs cal_sign 0 0 vdd vdd trim_sign sky130_fd_sc_hd__buf_2
Xb4 cal4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb3 cal3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb2 cal2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb1 cal1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb0 cal0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbst cal_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

Xdut vdd 0 iref rfin lop lon ifp ifn trim_sign trim4 trim3 trim2 trim1 trim0 strobe decision puck_fold

* next stage
Cp ifp 0 1p
Cn ifn 0 1p
Rif ifp ifn 10k

.tran 2p {stop_at} 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(rf_emf) v(lop_emf) v(ifp) v(ifn) v(strobe) v(done) v(trim_sign) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
run
wrdata system.txt v(rf_emf) v(lop_emf) v(ifp) v(ifn) v(strobe) v(done) v(trim_sign) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
.endc

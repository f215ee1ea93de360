supply power with the dac at full scale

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

* supply and reference
* the kit buffers run from their own supply, so that only the mixer is counted
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Iref vdd iref 100u

* rf quiet behind 50 ohm
Rrf rfin 0 50

* balanced lo behind 50 ohm
Vlop lop_emf 0 sin(0 0.4 2.5g)
Vlon lon_emf 0 sin(0 -0.4 2.5g)
Rlop lop_emf lop 50
Rlon lon_emf lon 50

* full-scale code, strobe low
Vhigh high 0 {vdd}
Vlow low 0 0
Xbs high 0 0 vdig vdig trim_sign sky130_fd_sc_hd__buf_2
Xb4 high 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_2
Xb3 high 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
Xb2 high 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
Xb1 high 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
Xb0 high 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
Xbst low 0 0 vdig vdig strobe sky130_fd_sc_hd__buf_2

Xdut vdd 0 iref rfin lop lon ifp ifn trim_sign trim4 trim3 trim2 trim1 trim0 strobe decision puck_fold

* next stage
Cp ifp 0 1p
Cn ifn 0 1p
Rif ifp ifn 10k

.control
save vdd i(Vdd) ifp ifn xdut.ifp_int xdut.ifn_int
tran 1p 20n 0 2p
let supply_power = -v(vdd) * i(Vdd)
* the last 10 ns hold 25 lo periods
meas tran power_w avg supply_power from=10n to=20n
let power_mw = power_w * 1000
print power_mw
* monitors of the plan's IF budget with full-scale trim on one side: the least IF node, and the least IF pin
* (follower output, restated budget 0.35 V or more)
meas tran ifp_int_least min v(xdut.ifp_int) from=10n to=20n
meas tran ifn_int_least min v(xdut.ifn_int) from=10n to=20n
meas tran ifp_least min v(ifp) from=10n to=20n
meas tran ifn_least min v(ifn) from=10n to=20n
let if_node_least_v = min(ifp_int_least, ifn_int_least)
let if_pin_least_v = min(ifp_least, ifn_least)
print if_node_least_v if_pin_least_v
* the side that the full-scale code leaves untrimmed sits at the pins' level at code 0
meas tran ifp_mean avg v(ifp) from=10n to=20n
meas tran ifn_mean avg v(ifn) from=10n to=20n
let if_pin_untrimmed_v = max(ifp_mean, ifn_mean)
print if_pin_untrimmed_v
.endc
.end

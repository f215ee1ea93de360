transconductor port transconductance and input match

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pf_bias.sp
.include ../../spice/pf_gm_bias.sp
.include ../../spice/pf_transconductor.sp
.include ../../spice/pf_coil.sp
.include ../../spice/pf_switch_pair.sp

* sources
Vdd vdd 0 1.8
Iref vdd iref 100u
Vlop lo_p 0 1.8
Vlon lo_n 0 0
Vifp ifp_int 0 1.42
Vifn ifn_int 0 1.42
* an EMF of 2 makes the available voltage 1, so S11 = v(rfin) - 1
Vrf emf 0 dc 0 ac 2
Rsource emf rfin 50

* circuit
Xbias iref ib_gm vbn vbp vdd 0 pf_bias
Xgmb rfin rf_dc gate_replica shift ib_gm vdd 0 pf_gm_bias
Xgm gate source tail_m1 gate_replica shift vdd 0 pf_transconductor
Xlg rf_dc gate_coil pf_coil l=20.3n
* M1's gate resistance as in the top
R_gate gate_coil gate {(rp1*4/(12*0.15) + (1.5*rp1 + rcp1/2)/2)/35}
Xls source 0 pf_coil l=0.15n
Vsense tail tail_m1 0
Xsw tail lo_p lo_n ifp_int ifn_int 0 pf_switch_pair

.control
set num_threads=1
ac lin 201 1.45g 3.45g
let s11 = db(v(rfin) - 1)
meas ac gm_port_s find vm(vsense#branch) at=2.45g
meas ac gm_port_switch_s find vm(vifp#branch) at=2.45g
meas ac s11_db find s11 at=2.45g
let slope = deriv(s11)
meas ac best_match_hz when slope=0
let best_match_ghz = best_match_hz/1e9
meas ac s11_low_hz when s11=-10 cross=1
meas ac s11_high_hz when s11=-10 cross=2
let s11_10db_bandwidth_mhz = (s11_high_hz - s11_low_hz)/1e6
print gm_port_s gm_port_switch_s s11_db best_match_ghz s11_10db_bandwidth_mhz
.endc
.end

transconductor bias point

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pf_bias.sp
.include ../../spice/pf_gm_bias.sp
.include ../../spice/pf_transconductor.sp
.include ../../spice/pf_coil.sp
.include ../../spice/pf_switch_pair.sp

* sources
Vdd vdd 0 dc 1.8 pwl(0 0 100n 1.8)
Iref vdd iref 100u
Vlop lo_p 0 1.8
Vlon lo_n 0 0
Vifp ifp_int 0 1.42
Vifn ifn_int 0 1.42
Vrf emf 0 0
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
op
let m1_current_ma = i(vsense)*1e3
let gm_over_id = @m.xgm.xm1.msky130_fd_pr__nfet_01v8[gm]/i(vsense)
let m1_drain_v = v(tail)
let replica_drain_v = v(xgm.drain_replica)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let ib_gm_ua = @m.xbias.xm6.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let replica_current_ua = @m.xgm.xm2.msky130_fd_pr__nfet_01v8[id]*1e6
let bias_current_ma = -i(vdd)*1e3
print m1_current_ma gm_over_id m1_drain_v replica_drain_v vbn_v vbp_v ib_gm_ua replica_current_ua bias_current_ma

* start-up
* the supply ramps for 100 ns, and settle_ns counts from the end of the ramp until M1's current stays within 1% of its final value
tran 0.1n 400n
meas tran m1_end find i(vsense) at=400n
let settle_level = m1_end*0.99
meas tran settle_at when i(vsense)=settle_level cross=last
let settle_ns = settle_at*1e9 - 100
print settle_ns
.endc
.end

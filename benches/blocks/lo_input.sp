lo input stages: supply current with the lo running, and the first stage's own noise with its loop closed

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pf_lo_input.sp
.include ../../spice/pf_lo_driver.sp
.include ../../spice/pf_switch_pair.sp
.param vdd=1.8 loamp=0.4

* run it with 'set ngbehavior=hsa' in .spiceinit, as sign-off does, because the kit's devices bias differently
* without it (the first stage near 0.83 V at tt instead of 0.79 V)

* supplies
* the input stages have their own supply, so that i(vin) is their current alone
Vdd vdd 0 {vdd}
Vin vdd_in 0 {vdd}

* balanced lo behind 50 ohm, noiseless because the generator's noise is not the mixer's
Vlop lop_emf 0 dc 0 ac 1 sin(0 {loamp} 2.5g)
Vlon lon_emf 0 dc 0 sin(0 {-loamp} 2.5g)
Rlop lop_emf lop 50 noisy=0
Rlon lon_emf lon 50 noisy=0

* lo path, each loop closed as in the top
Xlip lop gate_p gate_p buf_p vdd_in 0 pf_lo_input
Xlin lon gate_n gate_n buf_n vdd_in 0 pf_lo_input
Xdrv buf_p buf_n lo_p lo_n vdd 0 pf_lo_driver

* the pair carries M1's current with its drains at vdd, and the top's wire estimates
Itail tail 0 2.5m
Xsw tail lo_p lo_n vdd vdd 0 pf_switch_pair
C_lo_p lo_p 0 10f
C_lo_n lo_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* current and swings with the lo running
save i(vin) v(lop) v(lo_p) v(lo_n) v(gate_p) v(xlip.first) v(xlip.mid) v(buf_p)
tran 1p 42n 40n
meas tran supply_current avg i(vin)
let input_current_ma = -supply_current*1e3
meas tran lo_low min v(lop)
meas tran lo_high max v(lop)
meas tran gate_low min v(gate_p)
meas tran gate_high max v(gate_p)
let gate_share = (gate_high - gate_low)/(lo_high - lo_low)
meas tran first_low min v(xlip.first)
meas tran first_high max v(xlip.first)
let first_swing = first_high - first_low
meas tran first_mid avg v(xlip.first)
let first_rate = deriv(v(xlip.first))
meas tran first_rise max first_rate
meas tran first_fall min first_rate
let first_rise_v_ns = first_rise*1e-9
let first_fall_v_ns = -first_fall*1e-9
print input_current_ma gate_share first_swing first_mid first_rise_v_ns first_fall_v_ns

* self-biased operating point with the lo quiet
save all
op
let gate_bias_v = v(gate_p)
let quiescent_ma = -i(vin)*1e3
print gate_bias_v quiescent_ma

* first stage's own noise at its output, loop closed
noise v(xlip.first) Vlop lin 400 50meg 20g 1
setplot noise1
let s_m1 = onoise.m.xlip.xm1.msky130_fd_pr__nfet_01v8_lvt^2
let s_m2 = onoise.m.xlip.xm2.msky130_fd_pr__pfet_01v8^2
let s_r1 = onoise_r.xlip.xr1.x0.rbody^2 + onoise_r.xlip.xr1.x0.rhead^2
let s_own = s_m1 + s_m2 + s_r1
let s_total = onoise_spectrum^2
wrdata lo_input_noise.txt s_own s_m1 s_m2 s_r1 s_total

* own density at the if, at the lo and at its third harmonic, on the 50 MHz grid
let own_if_nv = sqrt(s_own[0])*1e9
let own_lo_nv = sqrt(s_own[49])*1e9
let own_third_nv = sqrt(s_own[149])*1e9
let r1_if_nv = sqrt(s_r1[0])*1e9
print frequency[0] frequency[49] frequency[149]
print own_if_nv own_lo_nv own_third_nv r1_if_nv
.endc
.end

transconductor drain noise at the LO sidebands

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
Vrf emf 0 dc 0 ac 2
* ngspice 45 gives a resistor with instance temp=T the noise of T + 300.15 K at any circuit temperature,
* so temp=-10.15 holds the source at 290 K; source_temp_k below checks it
Rsource emf rfin 50 temp=-10.15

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

* drain current as a voltage, 1 V per A
Hdrain drain_noise 0 Vsense 1

.control
set num_threads=1
set sqrnoise

* source part at the RF frequency
ac lin 1 2.45g 2.45g
let gm_emf = vm(vsense#branch)/2
set gm_emf = "$&gm_emf"
noise v(drain_noise) vrf lin 1 2.45g 2.45g 1
let s_src = onoise_rsource
let source_temp_k = s_src/(4*1.380649e-23*50*$gm_emf^2)
let s_m1 = onoise.m.xgm.xm1.msky130_fd_pr__nfet_01v8
let s_gate_coil = onoise_r.xlg.r1
let s_total = onoise_spectrum
echo "s_src = $&s_src"
echo "source_temp_k = $&source_temp_k"
echo "s_m1 = $&s_m1"
echo "s_gate_coil = $&s_gate_coil"
echo "s_total_2g45 = $&s_total"

* IF
noise v(drain_noise) vrf lin 1 50meg 50meg 1
echo "s_gm_0 = $&onoise_spectrum"

* sidebands of the LO harmonics
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let f_lo = $k*2.5e9 - 50e6
let f_hi = $k*2.5e9 + 50e6
set f_lo = "$&f_lo"
set f_hi = "$&f_hi"
noise v(drain_noise) vrf lin 1 $f_lo $f_lo 1
echo "s_gm_{$k}_lo = $&onoise_spectrum"
noise v(drain_noise) vrf lin 1 $f_hi $f_hi 1
echo "s_gm_{$k}_hi = $&onoise_spectrum"
end
.endc
.end

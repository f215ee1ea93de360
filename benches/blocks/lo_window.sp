lo chain: both-on window and the pair's differential gm at the switch gates

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pf_lo_input.sp
.include ../../spice/pf_lo_driver.sp
.include ../../spice/pf_switch_pair.sp
.param vdd=1.8

* run it with 'set ngbehavior=hsa' in .spiceinit, as sign-off does
* the driver is the schematic here, without the wiring that extraction adds on lo_p and lo_n, so its window reads
* wider than the noise bench's on the drawn cell

* supplies
* the switch pair's stand-ins have their own supply, so that i(vdd) is the lo path alone
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* balanced lo behind 50 ohm
Vlop lop_emf 0 sin(0 0.4 2.5g)
Vlon lon_emf 0 sin(0 -0.4 2.5g)
Rlop lop_emf lop 50
Rlon lon_emf lon 50

* lo path
Xlip lop gate_p gate_p buf_p vdd 0 pf_lo_input
Xlin lon gate_n gate_n buf_n vdd 0 pf_lo_input
Xdrv buf_p buf_n lo_p lo_n vdd 0 pf_lo_driver

* switch pair with stand-ins for M1 and the loads, as in the lo chain bench
Xsw tail lo_p lo_n ifp_int ifn_int 0 pf_switch_pair
Ibias vload m1_gate 143u
XMdiode m1_gate m1_gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ two fingers of M1
XCgate m1_gate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMtail tail m1_gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=35 ad=20.88 as=20.88 pd=154.4 ps=154.4   $ M1, about 2.5 mA
XRp vload ifp_int 0 sky130_fd_pr__res_high_po_5p73 l=4.4
XRn vload ifn_int 0 sky130_fd_pr__res_high_po_5p73 l=4.4
C_lo_p lo_p 0 10f
C_lo_n lo_n 0 10f

.control
set num_threads=1
save v(lo_p) v(lo_n) i(vdd) @m.xsw.xm2.msky130_fd_pr__nfet_01v8[id] @m.xsw.xm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xsw.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xsw.xm3.msky130_fd_pr__nfet_01v8[gm] @m.xmtail.msky130_fd_pr__nfet_01v8[id]

* four periods from 10 ns
tran 0.5p 11.6n 10n 0.5p
let current_p = @m.xsw.xm2.msky130_fd_pr__nfet_01v8[id]
let current_n = @m.xsw.xm3.msky130_fd_pr__nfet_01v8[id]
let gm_p = abs(@m.xsw.xm2.msky130_fd_pr__nfet_01v8[gm])
let gm_n = abs(@m.xsw.xm3.msky130_fd_pr__nfet_01v8[gm])

* both-on share, as the noise bench counts it
let both_sum = current_p + current_n
let lesser = (both_sum - abs(current_p - current_n))/2
let both_on = lesser gt 0.1*both_sum
meas tran both_on_share avg both_on

* rms of 2 gm_p gm_n / (gm_p + gm_n), which weights the driver's noise
let g_square = (2*gm_p*gm_n/(gm_p + gm_n + 1e-12))^2
meas tran g_square_mean avg g_square
let g_rms_ms = sqrt(g_square_mean)*1e3

* overlap
meas tran cross1 find v(lo_p) when v(lo_p)=v(lo_n) cross=1
meas tran least_sum min both_sum
meas tran m1_mean avg @m.xmtail.msky130_fd_pr__nfet_01v8[id]
let least_switch_share = least_sum/m1_mean
meas tran supply_current avg i(vdd)
let lo_current_ma = -supply_current*1e3
print both_on_share g_rms_ms cross1 least_switch_share lo_current_ma
.endc
.end

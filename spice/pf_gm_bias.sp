.subckt pf_gm_bias rfin rf_dc gate_replica shift ib vdd vss

* dc block
XC1 rfin rf_dc sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF, sets the gate feed's settling with XR2

* replica current
XM5 ib ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM6 pfet_gate ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7 pfet_gate pfet_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ gm/ID 8, headroom at 1.62 V
XM8 shift pfet_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=95 nf=19 ad=14.5 as=14.5 pd=105.8 ps=105.8   $ 150 uA into the replica, which is 7 um or more so that its model bin tracks M1

* level shift
XR1 shift gate_replica vss sky130_fd_pr__res_high_po_0p35 l=38   $ 0.4 V level shift, keeps the replica's drain switch saturated
XM9 gate_replica gate_replica shift shift sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clamp, charges XC1 at start-up
XM4 gate_replica gate_replica vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ level shift current

* gate feed
* the feed enters at rf_dc, where the node impedance is near 40 ohm, so its loss and noise stay small
XR2 gate_replica rf_dc vss sky130_fd_pr__res_high_po_0p35 l=3   $ 3.7 kohm

.ends

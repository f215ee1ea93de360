.subckt pf_bias iref ib_gm vbn vbp vdd vss

* reference diode
XM1 iref vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 100 uA
XR1 iref vbn vss sky130_fd_pr__res_high_po_0p35 l=11   $ 11 kohm, filters vbn with the mirror gates

* pfet reference
XM2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 50 uA
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ low threshold leaves XM2 0.5 V above its saturation voltage at ss, 1.62 V, -40 C

* transconductor bias
XM4 pfet_gate vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 50 uA
XM5 pfet_gate pfet_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
XM6 ib_gm pfet_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
.ends

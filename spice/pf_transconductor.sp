.subckt pf_transconductor gate source tail gate_replica shift vdd vss

* input device
* the model has no gate resistance and the extraction is capacitance only, so the 4 um fingers are contacted at both ends
* and their resistance stands in the top as a lumped resistor
XM1 tail gate source vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=35 ad=20.88 as=20.88 pd=154.4 ps=154.4   $ 17.5 replicas, 2.5 mA at gm/ID 11, small for Gm_port because the gate-drain overlap sees a tail gain near 2

* replica
* the replica must have 7 um or more in total, because the model bin below 7 um at L = 0.15 um drifts by up to 20% against XM1 over corners
XM2 drain_replica gate_replica vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58   $ two fingers of XM1, drawn in its array with the drains outside
XM3 shift vdd drain_replica vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ on switch, puts the replica drain at the tail voltage
.ends

.subckt pf_comparator inp inn strobe decision vbp vdd vss

* input filter
XR1 inp gate_p vss sky130_fd_pr__res_high_po_1p41 l=8.6   $ 2.25 kohm on the pair's gate capacitance, pole near 60 MHz
XR2 inn gate_n vss sky130_fd_pr__res_high_po_1p41 l=8.6

* tail
XM1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22   $ twice the bias diode, 100 uA at tt and 95 uA at ss_cold, where the IF pins near 0.58 V leave it 0.36 V

* input pair
XM2 pre_p gate_p tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18   $ gm/ID near 15, L = 1 keeps Vsg low for the tail at 1.62 V, area sets the offset
XM3 pre_n gate_n tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* preamp loads
XR3 pre_p vss vss sky130_fd_pr__res_high_po_2p85 l=112   $ 13 kohm for a gain near 8, wide and long for matching
XR4 pre_n vss vss sky130_fd_pr__res_high_po_2p85 l=112

* strobe inverter
XM4 strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch
XM6 top strobe_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 x_p pre_p top vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ lvt for overdrive at the preamp common mode near 0.6 V, area keeps its offset near 0.35 mV at the input
XM8 x_n pre_n top vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM9 out_p out_n x_p vdd sky130_fd_pr__pfet_01v8 l=0.3 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM10 out_n out_p x_n vdd sky130_fd_pr__pfet_01v8 l=0.3 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM11 out_p out_n vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM12 out_n out_p vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset
XM13 out_p strobe_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM14 out_n strobe_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM15 x_p strobe_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 x_n strobe_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold latch
* Both latch outputs rest low during reset, so a NOR latch holds the last decision until the next strobe.
XM17 hold_p out_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM18 q hold_b hold_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM19 q out_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 q hold_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 hold_n out_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM22 hold_b q hold_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM23 hold_b out_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24 hold_b q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
XM25 decision hold_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 decision hold_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
C1 gate_p vss 10f
C2 gate_n vss 10f
C3 pre_p vss 5f
C4 pre_n vss 5f
C5 out_p vss 3f
C6 out_n vss 3f
C7 decision vss 10f
.ends

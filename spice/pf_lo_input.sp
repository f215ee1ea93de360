.subckt pf_lo_input lo gate feedback out vdd vss

* coupling
* the feedback resistor's noise reaches first nearly whole inside the loop's band and as 1/(sqrt(R) C) above it, so
* a small resistor behind a large capacitor is quietest at the 50 MHz if and starts fastest
XC1 lo gate sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2   $ 1.08 pF, the gate keeps about 95% of the lo swing

* self-biased inverter
* a low-threshold nfet gives both devices some overdrive at the trip point at ss, 1.62 V, -40 C, where a standard pair
* sits near threshold and gains about 1 at 2.5 GHz
XM1 first gate vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=13.5 nf=6 ad=1.96 as=2.61 pd=15.24 ps=20.32   $ sized for gm, since its timing noise falls as 1/sqrt(gm), and no wider because its bias current is most of the chain's
XM2 first gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=27 nf=12 ad=3.92 as=4.57 pd=30.48 ps=35.56
XR1 first feedback vss sky130_fd_pr__res_high_po_0p35 l=10   $ 11 kohm, the loop crosses over near 120 MHz at tt

* gain stage
XM3 mid first vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.75 nf=1 ad=1.09 as=1.09 pd=8.08 ps=8.08   $ the first stage's ratio, so its trip point sits on the first stage's bias and any swing toggles it
XM4 mid first vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.09 as=2.18 pd=8.08 ps=16.16   $ wider than the out stage's load asks, because a 3/6 stage narrows the switches' overlap and costs 0.07 dB of gain at tt

* skew
XM5 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ p/n of 0.6, the low trip point shortens the high time of out, so the switch gates stay high near 64% of the period
XM6 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* wire estimates
C_gate gate vss 4f
C_out out vss 5f
.ends

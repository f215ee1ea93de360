.subckt pf_lo_input lo gate feedback out vdd vss

* coupling
* the feedback resistor's noise reaches first nearly whole inside the loop's band and as 1/(sqrt(R) C) above it, so
* a small resistor behind a large capacitor is quietest at the 50 MHz if and starts fastest
XC1 lo gate sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ 1.9 pF, the gate keeps about 95% of the lo swing

* self-biased inverter
* a low-threshold nfet gives both devices some overdrive at the trip point at ss, 1.62 V, -40 C, where a standard pair
* sits near threshold and gains about 1 at 2.5 GHz
XM1 first gate vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9   $ eight times the next stage's input, sized for gm, since its timing noise falls as 1/sqrt(gm)
XM2 first gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XR1 first feedback vss sky130_fd_pr__res_high_po_0p35 l=10   $ 11 kohm, the loop crosses over near 70 MHz

* gain stage
XM3 mid first vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ the first stage's ratio, so its trip point sits on the first stage's bias and any swing toggles it
XM4 mid first vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* skew
XM5 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ p/n of 0.6, the low trip point shortens the high time of out, so the switch gates stay high near 68% of the period
XM6 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* wire estimates
C_gate gate vss 4f
C_out out vss 5f
.ends

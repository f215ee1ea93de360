* lo input whose second stage drives two nets
.subckt pf_lo_input lo gate feedback out vdd vss
XM1 first gate vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=2
XM2 first gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4
XM3 mid first vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5
XM4 other first vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3
XM5 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
.ends

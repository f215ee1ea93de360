* three-stage lo input for the stage parser
.subckt pf_lo_input lo gate feedback out vdd vss
XC1 lo gate sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XM1 first gate vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=2
XM2 first gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15
+ w=12 nf=4
XR1 first feedback vss sky130_fd_pr__res_high_po_0p35 l=40
XM3 mid first vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5
XM4 mid first vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3
XM5 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
XM6 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=2
C_out out vss 5f
.ends

.subckt pf_lo_driver in_p in_n lo_p lo_n vdd vss

* final inverters
XM1 lo_p in_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16   $ 48 ps edges into the drawn switch gates at tt, 60 ps at ss_cold, extracted
XM2 lo_p in_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74   $ p/n of 3.6, a fast rise, so the rising gate is near vdd before the other starts to fall
XM3 lo_n in_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
XM4 lo_n in_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=4 ad=2.61 as=3.92 pd=19.16 ps=28.74

.ends

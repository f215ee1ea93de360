.subckt pf_lo_driver in_p in_n lo_p lo_n vdd vss

* final inverters
XM1 lo_p in_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74   $ a fast falling gate closes the both-on window early, and the driver's noise counts only inside it (falls of 43 ps at tt, 51 ps at ss_cold, extracted)
XM2 lo_p in_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=19 nf=4 ad=2.75 as=4.13 pd=20.16 ps=30.24   $ p/n of 1.9, so the rising gate still leads and both switches carry at least 0.6 of M1's current at the crossing
XM3 lo_n in_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74
XM4 lo_n in_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=19 nf=4 ad=2.75 as=4.13 pd=20.16 ps=30.24

.ends

.subckt pf_switch_pair tail lo_p lo_n ifp_int ifn_int vss

* switches
* eight 5 um fingers each, so that four drain strips a side interleave in a common-centroid order
XM2 ifp_int lo_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.53 pd=42.32 ps=47.6   $ gm/ID near 10 at the crossing with half of M1's current each
XM3 ifn_int lo_n tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=6.53 pd=42.32 ps=47.6
.ends

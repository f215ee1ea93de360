.subckt puck_fold vdd vss iref rfin lop lon ifp ifn trim_sign trim4 trim3 trim2 trim1 trim0 strobe decision

* bias
Xbias iref ib_gm vbn vbp vdd vss pf_bias

* rf path
* the coils were tuned once on the extracted core at tt with the lo running, then held
Xgmb rfin rf_dc gate_replica shift ib_gm vdd vss pf_gm_bias
Xgm gate source tail gate_replica shift vdd vss pf_transconductor
Xlg rf_dc gate_coil pf_coil l=18n
Xls source vss pf_coil l=0.15n
Xsw tail lo_p lo_n ifp_int ifn_int vss pf_switch_pair

* lo path
* each input stage's feedback port is joined to its gate here, so that lo_loop can break the loop between them
Xlip lop gate_p gate_p buf_p vdd vss pf_lo_input
Xlin lon gate_n gate_n buf_n vdd vss pf_lo_input
Xdrv buf_p buf_n lo_p lo_n vdd vss pf_lo_driver

* if path and trim
Xload ifp_int ifn_int ifp ifn vbn vdd vss pf_load
Xdac ifp_int ifn_int trim_sign trim4 trim3 trim2 trim1 trim0 vbn vdd vss pf_trim_dac
Xcmp ifp ifn strobe decision vbp vdd vss pf_comparator

* wire estimates between the drawn cells and their neighbours
C_gate gate vss 10f
C_tail tail vss 25f
C_lo_p lo_p vss 10f
C_lo_n lo_n vss 10f
C_drain_p ifp_int vss 10f
C_drain_n ifn_int vss 10f

* gate resistance of M1
* an ideal resistor inside the drawn cell fails LVS, and its extraction is capacitance only, so it stands here
* each of the 35 fingers (4 um by 0.15 um) is contacted at both ends, which gives rp1*w/(12*l) along the finger and
* half of one end's access, 1.5 squares of poly and two licons in parallel
* rp1 and rcp1 are the kit's poly sheet and licon resistances at the corner (SKY130 SPICE models, resistor and
* capacitor corner parameters), which give 5.1 ohm at typical
R_gate gate_coil gate {(rp1*4/(12*0.15) + (1.5*rp1 + rcp1/2)/2)/35}
.ends

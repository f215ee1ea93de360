.subckt top vdd vss rfin
Xlg rf_dc gate_coil pf_coil l=17.5n
R_gate gate_coil gate {(rp1*4/(12*0.15)
C_gate gate vss 10f
.ends

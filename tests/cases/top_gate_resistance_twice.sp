.subckt top vdd vss rfin
Xlg rf_dc gate_coil pf_coil l=17.5n
R_gate gate_coil gate 5.1
R_gate_extra gate_coil gate 5.1
C_gate gate vss 10f
.ends

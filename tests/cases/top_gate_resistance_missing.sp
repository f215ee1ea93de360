.subckt top vdd vss rfin
Xlg rf_dc gate pf_coil l=17.5n
C_gate gate vss 10f
.ends

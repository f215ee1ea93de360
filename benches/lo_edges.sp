lo driver edges into the switch pair

* supply
Vdd vdd 0 {vdd}

* balanced lo behind 50 ohm
Vlop lop_emf 0 sin(0 0.4 2.5g)
Vlon lon_emf 0 sin(0 -0.4 2.5g)
Rlop lop_emf lop 50
Rlon lon_emf lon 50

* the product's input stages, as schematics
.include spice/pf_lo_input.sp
Xlip lop gate_p gate_p in_p vdd 0 pf_lo_input
Xlin lon gate_n gate_n in_n vdd 0 pf_lo_input

* driver and its load
Xdrv in_p in_n lo_p lo_n vdd 0 pf_lo_driver
Xsw tail lo_p lo_n ifp_int ifn_int 0 pf_switch_pair
Itail tail 0 2.5m
Vifp ifp_int 0 {vdd - 0.4}
Vifn ifn_int 0 {vdd - 0.4}

* the top's wire estimates on the gates
C_lo_p lo_p 0 10f
C_lo_n lo_n 0 10f

.control
set num_threads=1
save v(vdd) v(lo_p) v(lo_n)
tran 0.5p 13.2n
meas tran vsupply avg v(vdd)
let v10 = 0.1*vsupply
let v90 = 0.9*vsupply

* one period from 12 ns, once the input stages have biased themselves
meas tran p_rise10 when v(lo_p)=$&v10 rise=1 td=12n
meas tran p_rise90 when v(lo_p)=$&v90 rise=1 td=$&p_rise10
meas tran p_fall90 when v(lo_p)=$&v90 fall=1 td=12n
meas tran p_fall10 when v(lo_p)=$&v10 fall=1 td=$&p_fall90
meas tran n_rise10 when v(lo_n)=$&v10 rise=1 td=12n
meas tran n_rise90 when v(lo_n)=$&v90 rise=1 td=$&n_rise10
meas tran n_fall90 when v(lo_n)=$&v90 fall=1 td=12n
meas tran n_fall10 when v(lo_n)=$&v10 fall=1 td=$&n_fall90
let lo_p_rise_ps = (p_rise90 - p_rise10)*1e12
let lo_p_fall_ps = (p_fall10 - p_fall90)*1e12
let lo_n_rise_ps = (n_rise90 - n_rise10)*1e12
let lo_n_fall_ps = (n_fall10 - n_fall90)*1e12

* worst edge
let lo_edge_ps = lo_p_rise_ps
if lo_p_fall_ps > lo_edge_ps
  let lo_edge_ps = lo_p_fall_ps
end
if lo_n_rise_ps > lo_edge_ps
  let lo_edge_ps = lo_n_rise_ps
end
if lo_n_fall_ps > lo_edge_ps
  let lo_edge_ps = lo_n_fall_ps
end
print lo_edge_ps lo_p_rise_ps lo_p_fall_ps lo_n_rise_ps lo_n_fall_ps
.endc
.end

switch pair gate and drain capacitance balance at 2.5 GHz

* Both gates are held at vdd - 0.13 V, where the running LO chain's gates cross (0.10 to 0.16 V below vdd over the
* corners), so each switch carries half of the 2.5 mA tail and one operating point serves both sides. Each copy of
* the pair drives one port through a bias tee, and the others sit on ideal sources.

* lo_p driven
Vgp1 gp1 0 {vdd - 0.13}
Lgp1 gp1 lop1 1m
Vacp1 acp1 0 dc 0 ac 1
Racp1 acp1 acp1r 50
Cacp1 acp1r lop1 10p
Vsp1 lop1 lo_p1 0
Vgn1 lo_n1 0 {vdd - 0.13}
Vdp1 ifp1 0 {vdd - 0.4}
Vdn1 ifn1 0 {vdd - 0.4}
Itail1 tail1 0 2.5m
X1 tail1 lo_p1 lo_n1 ifp1 ifn1 0 pf_switch_pair

* lo_n driven
Vgp2 lo_p2 0 {vdd - 0.13}
Vgn2 gn2 0 {vdd - 0.13}
Lgn2 gn2 lon2 1m
Vacn2 acn2 0 dc 0 ac 1
Racn2 acn2 acn2r 50
Cacn2 acn2r lon2 10p
Vsn2 lon2 lo_n2 0
Vdp2 ifp2 0 {vdd - 0.4}
Vdn2 ifn2 0 {vdd - 0.4}
Itail2 tail2 0 2.5m
X2 tail2 lo_p2 lo_n2 ifp2 ifn2 0 pf_switch_pair

* ifp_int driven
Vgp3 lo_p3 0 {vdd - 0.13}
Vgn3 lo_n3 0 {vdd - 0.13}
Vdp3 dp3 0 {vdd - 0.4}
Ldp3 dp3 ifpd3 1m
Vacp3 acp3 0 dc 0 ac 1
Racp3 acp3 acp3r 50
Cacp3 acp3r ifpd3 10p
Vsp3 ifpd3 ifp3 0
Vdn3 ifn3 0 {vdd - 0.4}
Itail3 tail3 0 2.5m
X3 tail3 lo_p3 lo_n3 ifp3 ifn3 0 pf_switch_pair

* ifn_int driven
Vgp4 lo_p4 0 {vdd - 0.13}
Vgn4 lo_n4 0 {vdd - 0.13}
Vdp4 ifp4 0 {vdd - 0.4}
Vdn4 dn4 0 {vdd - 0.4}
Ldn4 dn4 ifnd4 1m
Vacn4 acn4 0 dc 0 ac 1
Racn4 acn4 acn4r 50
Cacn4 acn4r ifnd4 10p
Vsn4 ifnd4 ifn4 0
Itail4 tail4 0 2.5m
X4 tail4 lo_p4 lo_n4 ifp4 ifn4 0 pf_switch_pair

.control
set num_threads=1
ac lin 1 2.5g 2.5g

* capacitance from the imaginary part of each port's admittance
let omega = 2*pi*frequency
let lo_cap_p_ff = 1e15*imag(i(vsp1)/v(lo_p1))/omega
let lo_cap_n_ff = 1e15*imag(i(vsn2)/v(lo_n2))/omega
let if_cap_p_ff = 1e15*imag(i(vsp3)/v(ifp3))/omega
let if_cap_n_ff = 1e15*imag(i(vsn4)/v(ifn4))/omega
let lo_cap_difference_pct = 200*abs(lo_cap_p_ff - lo_cap_n_ff)/(lo_cap_p_ff + lo_cap_n_ff)
let if_cap_difference_pct = 200*abs(if_cap_p_ff - if_cap_n_ff)/(if_cap_p_ff + if_cap_n_ff)
print lo_cap_p_ff lo_cap_n_ff if_cap_p_ff if_cap_n_ff
print lo_cap_difference_pct if_cap_difference_pct
.endc
.end

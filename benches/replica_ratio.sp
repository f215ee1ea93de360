replica ratio of the input device against its replica at the tail voltage

* supply
Vdd vdd 0 {vdd}

* gate bias, both gates fed through 1 kohm from one node
Ebias bias 0 bias_set 0 1
Rgate bias gate 1k
Rgate_replica bias gate_replica 1k

* tail 1.1 V below the supply, where the switch pair holds it (0.7 V at 1.8 V), source at ground
Vtail tail 0 {vdd - 1.1}
Vsource source 0 0

* replica drain switch fed from a servo through a current meter
Eshift shift_drive 0 shift_set 0 1
Vshift shift_drive shift 0

* servos
* each control node has only a controlled current source at dc, so the operating point holds M1 at exactly 2.5 mA
* and the replica drain exactly at the tail voltage; the capacitors give the nodes a value outside dc
Gbias 0 bias_set cur='1e3*(2.5e-3 + i(Vtail))'
Cbias bias_set 0 1p
Gshift 0 shift_set cur='1e-2*(v(tail) - v(xdut.drain_replica))'
Cshift shift_set 0 1p
.nodeset v(bias_set)=0.8 v(shift_set)=0.8

Xdut gate source tail gate_replica shift vdd 0 pf_transconductor

.control
set num_threads=1
op
let m1_current_ma = -i(vtail)*1e3
let replica_current_ua = i(vshift)*1e6
let ratio = m1_current_ma*1e3/replica_current_ua
let ratio_error_pct = (ratio/17.5 - 1)*100
let gate_v = v(gate)
let shift_v = v(shift)
let replica_drain_v = v(xdut.drain_replica)
print m1_current_ma replica_current_ua ratio ratio_error_pct
print gate_v shift_v replica_drain_v
.endc
.end

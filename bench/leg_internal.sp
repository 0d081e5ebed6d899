shd_tbuf3 predriver edges of every leg

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN0 EN0 0 {vdd}
VEN1 EN1 0 {vdd}
VEN2 EN2 0 {vdd}

* INPUT
VA A 0 PULSE(0 {vdd} 1n 0.1n 0.1n 6n 14n)

* DEVICE AND LOAD
Xdut A EN0 EN1 EN2 Z VDD VSS shd_tbuf3
CLOAD Z VSS 0.25p

.control
set num_threads=1
tran 2p 14n

let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* EDGES
* PG falls as A rises and NG rises as A falls, each turning on its leg's output devices.
let leg0_pg_fall = -1
let leg1_pg_fall = -1
let leg2_pg_fall = -1
let leg0_ng_rise = -1
let leg1_ng_rise = -1
let leg2_ng_rise = -1
meas tran leg0_pg_fall trig v(xdut.l0_pg) val=$&high fall=1 targ v(xdut.l0_pg) val=$&low fall=1
meas tran leg1_pg_fall trig v(xdut.l1_pg) val=$&high fall=1 targ v(xdut.l1_pg) val=$&low fall=1
meas tran leg2_pg_fall trig v(xdut.l2_pg) val=$&high fall=1 targ v(xdut.l2_pg) val=$&low fall=1
meas tran leg0_ng_rise trig v(xdut.l0_ng) val=$&low rise=1 targ v(xdut.l0_ng) val=$&high rise=1
meas tran leg1_ng_rise trig v(xdut.l1_ng) val=$&low rise=1 targ v(xdut.l1_ng) val=$&high rise=1
meas tran leg2_ng_rise trig v(xdut.l2_ng) val=$&low rise=1 targ v(xdut.l2_ng) val=$&high rise=1
if leg0_pg_fall <= 0 | leg1_pg_fall <= 0 | leg2_pg_fall <= 0 | leg0_ng_rise <= 0 | leg1_ng_rise <= 0 | leg2_ng_rise <= 0
  echo "leg_internal: a predriver edge was not found"
  quit 1
end

* RESULTS
let pg_ratio = leg2_pg_fall / leg0_pg_fall
let ng_ratio = leg2_ng_rise / leg0_ng_rise
let leg0_pg_fall_ps = leg0_pg_fall * 1e12
let leg1_pg_fall_ps = leg1_pg_fall * 1e12
let leg2_pg_fall_ps = leg2_pg_fall * 1e12
let leg0_ng_rise_ps = leg0_ng_rise * 1e12
let leg1_ng_rise_ps = leg1_ng_rise * 1e12
let leg2_ng_rise_ps = leg2_ng_rise * 1e12
echo "leg0_pg_fall_ps = $&leg0_pg_fall_ps"
echo "leg1_pg_fall_ps = $&leg1_pg_fall_ps"
echo "leg2_pg_fall_ps = $&leg2_pg_fall_ps"
echo "leg0_ng_rise_ps = $&leg0_ng_rise_ps"
echo "leg1_ng_rise_ps = $&leg1_ng_rise_ps"
echo "leg2_ng_rise_ps = $&leg2_ng_rise_ps"
echo "pg_ratio = $&pg_ratio"
echo "ng_ratio = $&ng_ratio"
quit
.endc

.end

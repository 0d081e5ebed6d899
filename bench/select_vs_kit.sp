select cells beside the kit's

* SUPPLIES
* Each multiplexer has a supply of its own, so that its energy is read alone. The
* loads have a third one.
VOURS supply_ours 0 {vdd}
VKIT supply_kit 0 {vdd}
VLOAD supply_load 0 {vdd}

* INPUTS
* Straight 0.1 ns ramps, one edge every 2 ns. The arcs are measured at
*   1, 3   A0 rises and falls with S low
*   7, 9   A1 rises and falls with S high
*  13, 15  S falls and rises with A0 low and A1 high
*  21, 23  S falls and rises with A0 high and A1 low
* and the edges between set them up: S rises at 5 ns with both inputs low, A1
* rises at 11 ns and falls at 17 ns, and A0 rises at 19 ns while S is high.
VA0 a0 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 19n 0 19.1n {vdd})
VA1 a1 0 PWL(0 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0 11n 0 11.1n {vdd} 17n {vdd} 17.1n 0)
VS s 0 PWL(0 0 5n 0 5.1n {vdd} 13n {vdd} 13.1n 0 15n 0 15.1n {vdd} 21n {vdd} 21.1n 0
+ 23n 0 23.1n {vdd})

* CELLS
XOURS a0 a1 s x_ours supply_ours 0 shd_mux2
XKIT x_kit a0 a1 s supply_kit 0 sg13g2_mux2_1

* LOADS
* Each output drives EN[2] of its own shd_tbuf3, the heaviest enable of the slice,
* with the others and A held low. The slice plan puts that pin about 20 um from
* slot 2's X. As a Metal2 track of 0.2 um, by the area and perimeter capacitance of
* the kit's Magic extraction, that is 20 x (0.2 x 18.18 + 2 x 34.80) aF.
XLOAD_OURS 0 0 0 x_ours z_ours supply_load 0 shd_tbuf3
XLOAD_KIT 0 0 0 x_kit z_kit supply_load 0 shd_tbuf3
CTRACK_OURS x_ours 0 1.46f
CTRACK_KIT x_kit 0 1.46f

.control
set num_threads=1
tran 1p 25n

let half = 0.5 * v(supply_ours)[0]
let supply = v(supply_ours)[0]

* DELAYS
* Input at half supply to X at half supply, each measured after its own start time.
meas tran shd_mux2_a0_rise trig v(a0) val=$&half td=0.5n rise=1 targ v(x_ours) val=$&half td=0.5n rise=1
meas tran sg13g2_mux2_1_a0_rise trig v(a0) val=$&half td=0.5n rise=1 targ v(x_kit) val=$&half td=0.5n rise=1
meas tran shd_mux2_a0_fall trig v(a0) val=$&half td=2.5n fall=1 targ v(x_ours) val=$&half td=2.5n fall=1
meas tran sg13g2_mux2_1_a0_fall trig v(a0) val=$&half td=2.5n fall=1 targ v(x_kit) val=$&half td=2.5n fall=1
meas tran shd_mux2_a1_rise trig v(a1) val=$&half td=6.5n rise=1 targ v(x_ours) val=$&half td=6.5n rise=1
meas tran sg13g2_mux2_1_a1_rise trig v(a1) val=$&half td=6.5n rise=1 targ v(x_kit) val=$&half td=6.5n rise=1
meas tran shd_mux2_a1_fall trig v(a1) val=$&half td=8.5n fall=1 targ v(x_ours) val=$&half td=8.5n fall=1
meas tran sg13g2_mux2_1_a1_fall trig v(a1) val=$&half td=8.5n fall=1 targ v(x_kit) val=$&half td=8.5n fall=1
meas tran shd_mux2_s_fall_x_fall trig v(s) val=$&half td=12.5n fall=1 targ v(x_ours) val=$&half td=12.5n fall=1
meas tran sg13g2_mux2_1_s_fall_x_fall trig v(s) val=$&half td=12.5n fall=1 targ v(x_kit) val=$&half td=12.5n fall=1
meas tran shd_mux2_s_rise_x_rise trig v(s) val=$&half td=14.5n rise=1 targ v(x_ours) val=$&half td=14.5n rise=1
meas tran sg13g2_mux2_1_s_rise_x_rise trig v(s) val=$&half td=14.5n rise=1 targ v(x_kit) val=$&half td=14.5n rise=1
meas tran shd_mux2_s_fall_x_rise trig v(s) val=$&half td=20.5n fall=1 targ v(x_ours) val=$&half td=20.5n rise=1
meas tran sg13g2_mux2_1_s_fall_x_rise trig v(s) val=$&half td=20.5n fall=1 targ v(x_kit) val=$&half td=20.5n rise=1
meas tran shd_mux2_s_rise_x_fall trig v(s) val=$&half td=22.5n rise=1 targ v(x_ours) val=$&half td=22.5n fall=1
meas tran sg13g2_mux2_1_s_rise_x_fall trig v(s) val=$&half td=22.5n rise=1 targ v(x_kit) val=$&half td=22.5n fall=1

* CHARGES
* Charge drawn from each supply from 0.2 ns before an edge to 1.8 ns after it.
* ngspice gives the current into the source's positive end, so it is negative.
meas tran q_shd_mux2_a0_rise integ i(vours) from=0.8n to=2.8n
meas tran q_sg13g2_mux2_1_a0_rise integ i(vkit) from=0.8n to=2.8n
meas tran q_shd_mux2_a0_fall integ i(vours) from=2.8n to=4.8n
meas tran q_sg13g2_mux2_1_a0_fall integ i(vkit) from=2.8n to=4.8n
meas tran q_shd_mux2_a1_rise integ i(vours) from=6.8n to=8.8n
meas tran q_sg13g2_mux2_1_a1_rise integ i(vkit) from=6.8n to=8.8n
meas tran q_shd_mux2_a1_fall integ i(vours) from=8.8n to=10.8n
meas tran q_sg13g2_mux2_1_a1_fall integ i(vkit) from=8.8n to=10.8n
meas tran q_shd_mux2_s_fall_x_fall integ i(vours) from=12.8n to=14.8n
meas tran q_sg13g2_mux2_1_s_fall_x_fall integ i(vkit) from=12.8n to=14.8n
meas tran q_shd_mux2_s_rise_x_rise integ i(vours) from=14.8n to=16.8n
meas tran q_sg13g2_mux2_1_s_rise_x_rise integ i(vkit) from=14.8n to=16.8n
meas tran q_shd_mux2_s_fall_x_rise integ i(vours) from=20.8n to=22.8n
meas tran q_sg13g2_mux2_1_s_fall_x_rise integ i(vkit) from=20.8n to=22.8n
meas tran q_shd_mux2_s_rise_x_fall integ i(vours) from=22.8n to=24.8n
meas tran q_sg13g2_mux2_1_s_rise_x_fall integ i(vkit) from=22.8n to=24.8n

* FIGURES
* Delays in ps and energies in fJ, for bench/select_vs_kit.tcl to pair.
foreach arc a0_rise a0_fall a1_rise a1_fall s_fall_x_fall s_rise_x_rise s_fall_x_rise s_rise_x_fall
  foreach cell shd_mux2 sg13g2_mux2_1
    let delay = {$cell}_{$arc} * 1e12
    let energy = -q_{$cell}_{$arc} * supply * 1e15
    echo "delay_{$cell}_{$arc}_ps = $&delay"
    echo "energy_{$cell}_{$arc}_fj = $&energy"
  end
end
quit
.endc

.end

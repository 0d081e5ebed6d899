Output stage of the unit leg alone, second simulation for leg_balance

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* GATE DRIVE
* One ideal ramp drives both gates, so no predriver or wiring shapes the edges.
VG G 0 PULSE({vdd} 0 1n 0.1n 0.1n 6n 14n)

* OUTPUT DEVICES AND LOAD
XMP Z G VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2
XMN Z G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
CLOAD Z VSS 0.25p

.control
set num_threads=1
tran 2p 14n

let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let rise_slew = -1
let fall_slew = -1
meas tran rise_slew trig v(z) val=$&low rise=1 targ v(z) val=$&high rise=1
meas tran fall_slew trig v(z) val=$&high fall=1 targ v(z) val=$&low fall=1
if rise_slew <= 0 | fall_slew <= 0
  echo "output_stage: Z did not complete a rising and a falling edge"
  quit 1
end

let stage_rise_ns = rise_slew * 1e9
let stage_fall_ns = fall_slew * 1e9
echo "stage_rise_ns = $&stage_rise_ns"
echo "stage_fall_ns = $&stage_fall_ns"
quit
.endc

.end

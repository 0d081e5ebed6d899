shd_tbuf3 output current of EN[2] alone over EN[0] alone

* SUPPLIES
VDD vdd 0 {vdd}

* CELLS
* Four copies, each with one enable high. A is high in the first two, so that
* the output PMOS of the leg drives Z, and low in the last two, so that its
* NMOS does.
XUP_LEG2 vdd 0 0 vdd z_up_leg2 vdd 0 shd_tbuf3
XUP_LEG0 vdd vdd 0 0 z_up_leg0 vdd 0 shd_tbuf3
XDOWN_LEG2 0 0 0 vdd z_down_leg2 vdd 0 shd_tbuf3
XDOWN_LEG0 0 vdd 0 0 z_down_leg0 vdd 0 shd_tbuf3

* OUTPUTS
* Each Z is held at half supply, where a driver on the bus passes through its
* own middle.
VZ_UP_LEG2 z_up_leg2 0 {vdd/2}
VZ_UP_LEG0 z_up_leg0 0 {vdd/2}
VZ_DOWN_LEG2 z_down_leg2 0 {vdd/2}
VZ_DOWN_LEG0 z_down_leg0 0 {vdd/2}

.control
set num_threads=1
op

* CURRENTS
* ngspice gives the current into a source's positive end, so the pull-up
* current is positive and the pull-down current is negative. A current of the
* wrong sign, a leg driving the other way, stops the run with a non-zero exit.
let up_leg2 = i(vz_up_leg2)
let up_leg0 = i(vz_up_leg0)
let down_leg2 = -i(vz_down_leg2)
let down_leg0 = -i(vz_down_leg0)
if up_leg2 <= 0 | up_leg0 <= 0 | down_leg2 <= 0 | down_leg0 <= 0
  echo "leg_ratio: a leg drives Z the wrong way or not at all"
  quit 1
end

* FIGURES
* Both sides are printed under the row's name, and signoff judges each.
let up_leg2_ua = up_leg2 * 1e6
let up_leg0_ua = up_leg0 * 1e6
let down_leg2_ua = down_leg2 * 1e6
let down_leg0_ua = down_leg0 * 1e6
let up_ratio = up_leg2 / up_leg0
let down_ratio = down_leg2 / down_leg0
echo "up_leg2_ua = $&up_leg2_ua"
echo "up_leg0_ua = $&up_leg0_ua"
echo "down_leg2_ua = $&down_leg2_ua"
echo "down_leg0_ua = $&down_leg0_ua"
echo "leg2_to_leg0 = $&up_ratio"
echo "leg2_to_leg0 = $&down_ratio"
quit
.endc

.end

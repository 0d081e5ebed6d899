shd_tbuf_leg rise and fall slew balance at 0.25 pF

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}

* INPUT
* Straight 0.1 ns ramps, spaced so that Z settles at each rail before the next edge.
VA A 0 PULSE(0 {vdd} 1n 0.1n 0.1n 6n 14n)

* DEVICE AND LOAD
Xdut A EN Z VDD VSS shd_tbuf_leg
CLOAD Z VSS 0.25p

.control
set num_threads=1
tran 2p 14n

* THRESHOLDS
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* SLEWS
* Each slew starts negative so that a measurement that finds no edge stops the
* run with a non-zero exit in place of printing a number.
let rise_slew = -1
let fall_slew = -1
meas tran rise_slew trig v(z) val=$&low rise=1 targ v(z) val=$&high rise=1
meas tran fall_slew trig v(z) val=$&high fall=1 targ v(z) val=$&low fall=1
if rise_slew <= 0 | fall_slew <= 0
  echo "leg_balance: Z did not complete a rising and a falling edge"
  quit 1
end

* RESULTS
let rise_slew_ns = rise_slew * 1e9
let fall_slew_ns = fall_slew * 1e9
let slew_ratio = rise_slew / fall_slew
echo "rise_slew_ns = $&rise_slew_ns"
echo "fall_slew_ns = $&fall_slew_ns"
echo "slew_ratio = $&slew_ratio"
quit
.endc

.end

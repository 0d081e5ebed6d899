corner sensors after RST rises, settle time and supply current with RST low and high

* SUPPLIES
* Each sensor has a supply source of its own, so that its current is its own.
VDD_PSENS_F VDD_PSENS_F 0 {vdd}
VDD_PSENS_S VDD_PSENS_S 0 {vdd}
VDD_NSENS_F VDD_NSENS_F 0 {vdd}
VDD_NSENS_S VDD_NSENS_S 0 {vdd}
VSS VSS 0 0

* RESET
* RST stays low while the off currents are taken from 100 to 190 ns, then
* rises at 200 ns with a 0.1 ns edge.
VRST RST 0 PWL(0 0 200n 0 200.1n {vdd})

* SENSORS
XPSENS_F RST PF VDD_PSENS_F VSS shd_psens_f
XPSENS_S RST PS VDD_PSENS_S VSS shd_psens_s
XNSENS_F RST NF VDD_NSENS_F VSS shd_nsens_f
XNSENS_S RST NS VDD_NSENS_S VSS shd_nsens_s

.control
set num_threads=1
tran 0.1n 1400n

* RESET EDGE
* Every settle runs from here. The on currents are taken from 1200 ns, so a
* node or flag still outside its band then has not settled and stops the run.
let supply = v(vdd_psens_f)[0]
let half = supply / 2
let band = 0.1 * supply
let final = length(time) - 1
let on_from = 1200n
let rst_edge = -1
meas tran rst_edge when v(rst)=$&half rise=1
if rst_edge < 150n
  echo "sensor_settle: RST did not cross VDD/2 after the off window"
  quit 1
end
let after = time ge rst_edge

* PSENS_F NODE
* The node ends between the rails, or the sensor never turned on and its flag
* would settle at 0 for a false reason.
let psens_f_node_final = v(xpsens_f.node)[final]
if psens_f_node_final < band | psens_f_node_final > supply - band
  echo "sensor_settle: the node of shd_psens_f ends at $&psens_f_node_final V, not between the rails"
  quit 1
end
let psens_f_node_away = abs(v(xpsens_f.node) - psens_f_node_final)
let psens_f_node_band = 0.1 * psens_f_node_final
let psens_f_node_entry = -1
meas tran psens_f_node_entry when psens_f_node_away=$&psens_f_node_band cross=LAST from=$&rst_edge
if psens_f_node_entry <= rst_edge | psens_f_node_entry > on_from
  echo "sensor_settle: the node of shd_psens_f did not settle between RST and the on window"
  quit 1
end

* PSENS_F FLAG
* The flag must end within the band of a rail. The last entry into that band
* is searched only when the flag left it after RST, and a flag that stayed
* settles at 0 with flag_left 0.
let psens_f_flag_final = v(pf)[final]
let psens_f_flag_high = psens_f_flag_final gt half
let psens_f_flag_away = abs(v(pf) - psens_f_flag_high * supply)
if psens_f_flag_away[final] > band
  echo "sensor_settle: PF ends at $&psens_f_flag_final V, not within 10 % of a rail"
  quit 1
end
let psens_f_flag_swing = vecmax(psens_f_flag_away * after)
let psens_f_flag_left = psens_f_flag_swing gt band
let psens_f_flag_entry = rst_edge
if psens_f_flag_left
  let psens_f_flag_entry = -1
  meas tran psens_f_flag_entry when psens_f_flag_away=$&band cross=LAST from=$&rst_edge
  if psens_f_flag_entry <= rst_edge | psens_f_flag_entry > on_from
    echo "sensor_settle: PF left its band and did not settle between RST and the on window"
    quit 1
  end
end

* PSENS_F CURRENTS
let psens_f_current = -i(vdd_psens_f)
meas tran psens_f_off avg psens_f_current from=100n to=190n
meas tran psens_f_on avg psens_f_current from=1200n to=1400n

* PSENS_S NODE
let psens_s_node_final = v(xpsens_s.node)[final]
if psens_s_node_final < band | psens_s_node_final > supply - band
  echo "sensor_settle: the node of shd_psens_s ends at $&psens_s_node_final V, not between the rails"
  quit 1
end
let psens_s_node_away = abs(v(xpsens_s.node) - psens_s_node_final)
let psens_s_node_band = 0.1 * psens_s_node_final
let psens_s_node_entry = -1
meas tran psens_s_node_entry when psens_s_node_away=$&psens_s_node_band cross=LAST from=$&rst_edge
if psens_s_node_entry <= rst_edge | psens_s_node_entry > on_from
  echo "sensor_settle: the node of shd_psens_s did not settle between RST and the on window"
  quit 1
end

* PSENS_S FLAG
let psens_s_flag_final = v(ps)[final]
let psens_s_flag_high = psens_s_flag_final gt half
let psens_s_flag_away = abs(v(ps) - psens_s_flag_high * supply)
if psens_s_flag_away[final] > band
  echo "sensor_settle: PS ends at $&psens_s_flag_final V, not within 10 % of a rail"
  quit 1
end
let psens_s_flag_swing = vecmax(psens_s_flag_away * after)
let psens_s_flag_left = psens_s_flag_swing gt band
let psens_s_flag_entry = rst_edge
if psens_s_flag_left
  let psens_s_flag_entry = -1
  meas tran psens_s_flag_entry when psens_s_flag_away=$&band cross=LAST from=$&rst_edge
  if psens_s_flag_entry <= rst_edge | psens_s_flag_entry > on_from
    echo "sensor_settle: PS left its band and did not settle between RST and the on window"
    quit 1
  end
end

* PSENS_S CURRENTS
let psens_s_current = -i(vdd_psens_s)
meas tran psens_s_off avg psens_s_current from=100n to=190n
meas tran psens_s_on avg psens_s_current from=1200n to=1400n

* NSENS_F NODE
let nsens_f_node_final = v(xnsens_f.node)[final]
if nsens_f_node_final < band | nsens_f_node_final > supply - band
  echo "sensor_settle: the node of shd_nsens_f ends at $&nsens_f_node_final V, not between the rails"
  quit 1
end
let nsens_f_node_away = abs(v(xnsens_f.node) - nsens_f_node_final)
let nsens_f_node_band = 0.1 * nsens_f_node_final
let nsens_f_node_entry = -1
meas tran nsens_f_node_entry when nsens_f_node_away=$&nsens_f_node_band cross=LAST from=$&rst_edge
if nsens_f_node_entry <= rst_edge | nsens_f_node_entry > on_from
  echo "sensor_settle: the node of shd_nsens_f did not settle between RST and the on window"
  quit 1
end

* NSENS_F FLAG
let nsens_f_flag_final = v(nf)[final]
let nsens_f_flag_high = nsens_f_flag_final gt half
let nsens_f_flag_away = abs(v(nf) - nsens_f_flag_high * supply)
if nsens_f_flag_away[final] > band
  echo "sensor_settle: NF ends at $&nsens_f_flag_final V, not within 10 % of a rail"
  quit 1
end
let nsens_f_flag_swing = vecmax(nsens_f_flag_away * after)
let nsens_f_flag_left = nsens_f_flag_swing gt band
let nsens_f_flag_entry = rst_edge
if nsens_f_flag_left
  let nsens_f_flag_entry = -1
  meas tran nsens_f_flag_entry when nsens_f_flag_away=$&band cross=LAST from=$&rst_edge
  if nsens_f_flag_entry <= rst_edge | nsens_f_flag_entry > on_from
    echo "sensor_settle: NF left its band and did not settle between RST and the on window"
    quit 1
  end
end

* NSENS_F CURRENTS
let nsens_f_current = -i(vdd_nsens_f)
meas tran nsens_f_off avg nsens_f_current from=100n to=190n
meas tran nsens_f_on avg nsens_f_current from=1200n to=1400n

* NSENS_S NODE
let nsens_s_node_final = v(xnsens_s.node)[final]
if nsens_s_node_final < band | nsens_s_node_final > supply - band
  echo "sensor_settle: the node of shd_nsens_s ends at $&nsens_s_node_final V, not between the rails"
  quit 1
end
let nsens_s_node_away = abs(v(xnsens_s.node) - nsens_s_node_final)
let nsens_s_node_band = 0.1 * nsens_s_node_final
let nsens_s_node_entry = -1
meas tran nsens_s_node_entry when nsens_s_node_away=$&nsens_s_node_band cross=LAST from=$&rst_edge
if nsens_s_node_entry <= rst_edge | nsens_s_node_entry > on_from
  echo "sensor_settle: the node of shd_nsens_s did not settle between RST and the on window"
  quit 1
end

* NSENS_S FLAG
let nsens_s_flag_final = v(ns)[final]
let nsens_s_flag_high = nsens_s_flag_final gt half
let nsens_s_flag_away = abs(v(ns) - nsens_s_flag_high * supply)
if nsens_s_flag_away[final] > band
  echo "sensor_settle: NS ends at $&nsens_s_flag_final V, not within 10 % of a rail"
  quit 1
end
let nsens_s_flag_swing = vecmax(nsens_s_flag_away * after)
let nsens_s_flag_left = nsens_s_flag_swing gt band
let nsens_s_flag_entry = rst_edge
if nsens_s_flag_left
  let nsens_s_flag_entry = -1
  meas tran nsens_s_flag_entry when nsens_s_flag_away=$&band cross=LAST from=$&rst_edge
  if nsens_s_flag_entry <= rst_edge | nsens_s_flag_entry > on_from
    echo "sensor_settle: NS left its band and did not settle between RST and the on window"
    quit 1
  end
end

* NSENS_S CURRENTS
let nsens_s_current = -i(vdd_nsens_s)
meas tran nsens_s_off avg nsens_s_current from=100n to=190n
meas tran nsens_s_on avg nsens_s_current from=1200n to=1400n

* RESULTS
let psens_f_settle_ns = (psens_f_flag_entry - rst_edge) * 1e9
let psens_f_node_settle_ns = (psens_f_node_entry - rst_edge) * 1e9
let psens_f_on_current_ua = psens_f_on * 1e6
let psens_f_off_current_na = psens_f_off * 1e9
echo "psens_f_settle_ns = $&psens_f_settle_ns"
echo "psens_f_flag_left = $&psens_f_flag_left"
echo "psens_f_flag_high = $&psens_f_flag_high"
echo "psens_f_node_settle_ns = $&psens_f_node_settle_ns"
echo "psens_f_node_v = $&psens_f_node_final"
echo "psens_f_on_current_ua = $&psens_f_on_current_ua"
echo "psens_f_off_current_na = $&psens_f_off_current_na"

let psens_s_settle_ns = (psens_s_flag_entry - rst_edge) * 1e9
let psens_s_node_settle_ns = (psens_s_node_entry - rst_edge) * 1e9
let psens_s_on_current_ua = psens_s_on * 1e6
let psens_s_off_current_na = psens_s_off * 1e9
echo "psens_s_settle_ns = $&psens_s_settle_ns"
echo "psens_s_flag_left = $&psens_s_flag_left"
echo "psens_s_flag_high = $&psens_s_flag_high"
echo "psens_s_node_settle_ns = $&psens_s_node_settle_ns"
echo "psens_s_node_v = $&psens_s_node_final"
echo "psens_s_on_current_ua = $&psens_s_on_current_ua"
echo "psens_s_off_current_na = $&psens_s_off_current_na"

let nsens_f_settle_ns = (nsens_f_flag_entry - rst_edge) * 1e9
let nsens_f_node_settle_ns = (nsens_f_node_entry - rst_edge) * 1e9
let nsens_f_on_current_ua = nsens_f_on * 1e6
let nsens_f_off_current_na = nsens_f_off * 1e9
echo "nsens_f_settle_ns = $&nsens_f_settle_ns"
echo "nsens_f_flag_left = $&nsens_f_flag_left"
echo "nsens_f_flag_high = $&nsens_f_flag_high"
echo "nsens_f_node_settle_ns = $&nsens_f_node_settle_ns"
echo "nsens_f_node_v = $&nsens_f_node_final"
echo "nsens_f_on_current_ua = $&nsens_f_on_current_ua"
echo "nsens_f_off_current_na = $&nsens_f_off_current_na"

let nsens_s_settle_ns = (nsens_s_flag_entry - rst_edge) * 1e9
let nsens_s_node_settle_ns = (nsens_s_node_entry - rst_edge) * 1e9
let nsens_s_on_current_ua = nsens_s_on * 1e6
let nsens_s_off_current_na = nsens_s_off * 1e9
echo "nsens_s_settle_ns = $&nsens_s_settle_ns"
echo "nsens_s_flag_left = $&nsens_s_flag_left"
echo "nsens_s_flag_high = $&nsens_s_flag_high"
echo "nsens_s_node_settle_ns = $&nsens_s_node_settle_ns"
echo "nsens_s_node_v = $&nsens_s_node_final"
echo "nsens_s_on_current_ua = $&nsens_s_on_current_ua"
echo "nsens_s_off_current_na = $&nsens_s_off_current_na"
quit
.endc

.end

keeper contention on a released bus bit

* gen/sim.tcl writes the model, corner, temperature and vdd lines above these.
.include sg13g2_stdcell.spice
.param supply = {vdd}
.param bus_load = 0.25p

* WEAK FEEDBACK INVERTER
* Long narrow devices keep each side below a tenth of the sg13g2_ebufn_2 side it
* fights, judged by the current into a bit held at VDD/2.
.subckt weak_feedback out in vdd vss
XN out in vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XP out in vdd vdd sg13_lv_pmos w=0.30u l=2u ng=1
.ends

* CONTROL
* Kit cells stand in for parts not drawn yet. sg13g2_ebufn_2 is the unit leg,
* sg13g2_einvn_2 is shd_tinv and sg13g2_inv_1 is shd_skinv_hi, although it
* switches near VDD/2 and not above 0.62 V.
VHIGH high 0 {supply}
VENABLE enable_n 0 pwl(0 {supply} 1n {supply} 1.05n 0)

* DRIVER ALONE
VALONE supply_alone 0 {supply}
XALONE z_alone high enable_n supply_alone 0 sg13g2_ebufn_2
CALONE z_alone 0 {bus_load}

* KIT KEEPER HOLDING LOW, DRIVER RISING
* sg13g2_inv_1 reads Z and an enabled sg13g2_einvn_2 drives it back.
VKIT supply_kit 0 {supply}
XKIT_DRIVER z_kit high enable_n supply_kit 0 sg13g2_ebufn_2
XKIT_READER read_kit z_kit supply_kit 0 sg13g2_inv_1
XKIT_FEEDBACK z_kit read_kit 0 supply_kit 0 sg13g2_einvn_2
CKIT z_kit 0 {bus_load}

* KIT KEEPER FROZEN LOW
* The feedback input stays high, as it does behind a high-skew reader until Z
* passes its switching point, so this is the level such a reader would see.
VKITFROZEN supply_kit_frozen 0 {supply}
XKITFROZEN_DRIVER z_kit_frozen high enable_n supply_kit_frozen 0 sg13g2_ebufn_2
XKITFROZEN_FEEDBACK z_kit_frozen high 0 supply_kit_frozen 0 sg13g2_einvn_2
CKITFROZEN z_kit_frozen 0 {bus_load}

* KIT KEEPER HOLDING HIGH, DRIVER FALLING
VKITFALL supply_kit_fall 0 {supply}
XKITFALL_DRIVER z_kit_fall 0 enable_n supply_kit_fall 0 sg13g2_ebufn_2
XKITFALL_READER read_kit_fall z_kit_fall supply_kit_fall 0 sg13g2_inv_1
XKITFALL_FEEDBACK z_kit_fall read_kit_fall 0 supply_kit_fall 0 sg13g2_einvn_2
CKITFALL z_kit_fall 0 {bus_load}

* WEAK KEEPER HOLDING LOW, DRIVER RISING
VWEAK supply_weak 0 {supply}
XWEAK_DRIVER z_weak high enable_n supply_weak 0 sg13g2_ebufn_2
XWEAK_READER read_weak z_weak supply_weak 0 sg13g2_inv_1
XWEAK_FEEDBACK z_weak read_weak supply_weak 0 weak_feedback
CWEAK z_weak 0 {bus_load}

* WEAK KEEPER FROZEN LOW
VWEAKFROZEN supply_weak_frozen 0 {supply}
XWEAKFROZEN_DRIVER z_weak_frozen high enable_n supply_weak_frozen 0 sg13g2_ebufn_2
XWEAKFROZEN_FEEDBACK z_weak_frozen high supply_weak_frozen 0 weak_feedback
CWEAKFROZEN z_weak_frozen 0 {bus_load}

* WEAK KEEPER HOLDING HIGH, DRIVER FALLING
VWEAKFALL supply_weak_fall 0 {supply}
XWEAKFALL_DRIVER z_weak_fall 0 enable_n supply_weak_fall 0 sg13g2_ebufn_2
XWEAKFALL_READER read_weak_fall z_weak_fall supply_weak_fall 0 sg13g2_inv_1
XWEAKFALL_FEEDBACK z_weak_fall read_weak_fall supply_weak_fall 0 weak_feedback
CWEAKFALL z_weak_fall 0 {bus_load}

* UNIT LEG PULL-UP AGAINST FROZEN KEEPERS
* The shd_tbuf_leg output PMOS from the leg sizes, switched on at 1 ns as its
* NAND would switch it.
VLEGKIT supply_leg_kit 0 {supply}
XLEGKIT_PULLUP z_leg_kit enable_n supply_leg_kit supply_leg_kit sg13_lv_pmos w=1.5u l=0.13u ng=2
XLEGKIT_FEEDBACK z_leg_kit high 0 supply_leg_kit 0 sg13g2_einvn_2
CLEGKIT z_leg_kit 0 {bus_load}
VLEGWEAK supply_leg_weak 0 {supply}
XLEGWEAK_PULLUP z_leg_weak enable_n supply_leg_weak supply_leg_weak sg13_lv_pmos w=1.5u l=0.13u ng=2
XLEGWEAK_FEEDBACK z_leg_weak high supply_leg_weak 0 weak_feedback
CLEGWEAK z_leg_weak 0 {bus_load}

* RELEASED BIT AGAINST LEAKAGE
* The output stages of two released shd_tbuf3, this stack's and another's, sit
* on the bit with their gates at the rails that turn them off. The keeper's
* rail current is the leakage it absorbs.
VLEAK supply_leak 0 {supply}
XHOLDLOW_LEAKUP z_hold_low high supply_leak supply_leak sg13_lv_pmos w=21u l=0.13u ng=28
XHOLDLOW_LEAKDOWN z_hold_low 0 0 0 sg13_lv_nmos w=10.36u l=0.13u ng=14
XHOLDLOW_READER read_hold_low z_hold_low supply_leak 0 sg13g2_inv_1
XHOLDLOW_FEEDBACK z_hold_low read_hold_low supply_leak sink_hold_low weak_feedback
VHOLDLOW_SINK sink_hold_low 0 0
CHOLDLOW z_hold_low 0 {bus_load}
XHOLDHIGH_LEAKUP z_hold_high high supply_leak supply_leak sg13_lv_pmos w=21u l=0.13u ng=28
XHOLDHIGH_LEAKDOWN z_hold_high 0 0 0 sg13_lv_nmos w=10.36u l=0.13u ng=14
XHOLDHIGH_READER read_hold_high z_hold_high supply_leak 0 sg13g2_inv_1
XHOLDHIGH_FEEDBACK z_hold_high read_hold_high source_hold_high 0 weak_feedback
VHOLDHIGH_SOURCE source_hold_high 0 {supply}
CHOLDHIGH z_hold_high 0 {bus_load}

* DRIVE AT HALF SUPPLY
* Each output is held at VDD/2 by its own source, with its input at the rail
* that turns it on.
XHALF_DRIVER_UP half_driver_up high 0 high 0 sg13g2_ebufn_2
VHALF_DRIVER_UP half_driver_up 0 {supply/2}
XHALF_DRIVER_DOWN half_driver_down 0 0 high 0 sg13g2_ebufn_2
VHALF_DRIVER_DOWN half_driver_down 0 {supply/2}
XHALF_KIT_UP half_kit_up 0 0 high 0 sg13g2_einvn_2
VHALF_KIT_UP half_kit_up 0 {supply/2}
XHALF_KIT_DOWN half_kit_down high 0 high 0 sg13g2_einvn_2
VHALF_KIT_DOWN half_kit_down 0 {supply/2}
XHALF_WEAK_UP half_weak_up 0 high 0 weak_feedback
VHALF_WEAK_UP half_weak_up 0 {supply/2}
XHALF_WEAK_DOWN half_weak_down high high 0 weak_feedback
VHALF_WEAK_DOWN half_weak_down 0 {supply/2}

* UNIT LEG OUTPUT DEVICES
* The shd_tbuf_leg output stage from the leg sizes, gates at the rails its
* predriver gives them.
XHALF_LEG_UP half_leg_up 0 high high sg13_lv_pmos w=1.5u l=0.13u ng=2
VHALF_LEG_UP half_leg_up 0 {supply/2}
XHALF_LEG_DOWN half_leg_down high 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
VHALF_LEG_DOWN half_leg_down 0 {supply/2}

* READER SWITCHING POINT
VREAD read_in 0 0
VREADSUPPLY supply_read 0 {supply}
XREAD read_out read_in supply_read 0 sg13g2_inv_1

.ic v(z_alone)=0
.ic v(z_kit)=0 v(read_kit)={supply}
.ic v(z_kit_frozen)=0
.ic v(z_kit_fall)={supply} v(read_kit_fall)=0
.ic v(z_weak)=0 v(read_weak)={supply}
.ic v(z_weak_frozen)=0
.ic v(z_leg_kit)=0 v(z_leg_weak)=0
.ic v(z_weak_fall)={supply} v(read_weak_fall)=0
.ic v(z_hold_low)=0 v(read_hold_low)={supply}
.ic v(z_hold_high)={supply} v(read_hold_high)=0

.control
set noaskquit
set num_threads=1
tran 10p 60n

* FIGHTS
let fight_current_kit_rise = -i(VKIT)
let fight_current_kit_frozen = -i(VKITFROZEN)
let fight_current_kit_fall = -i(VKITFALL)
let fight_current_weak_rise = -i(VWEAK)
let fight_current_weak_frozen = -i(VWEAKFROZEN)
let fight_current_weak_fall = -i(VWEAKFALL)
let fight_current_leg_kit = -i(VLEGKIT)
let fight_current_leg_weak = -i(VLEGWEAK)
meas tran z_settled_kit_keeper_rise find v(z_kit) at=55n
meas tran fight_current_kit_keeper_rise find fight_current_kit_rise at=55n
meas tran z_settled_kit_keeper_frozen find v(z_kit_frozen) at=55n
meas tran fight_current_kit_keeper_frozen find fight_current_kit_frozen at=55n
meas tran z_settled_kit_keeper_fall find v(z_kit_fall) at=55n
meas tran fight_current_kit_keeper_fall find fight_current_kit_fall at=55n
meas tran z_settled_weak_keeper_rise find v(z_weak) at=55n
meas tran fight_current_weak_keeper_rise find fight_current_weak_rise at=55n
meas tran z_settled_weak_keeper_frozen find v(z_weak_frozen) at=55n
meas tran fight_current_weak_keeper_frozen find fight_current_weak_frozen at=55n
meas tran z_settled_weak_keeper_fall find v(z_weak_fall) at=55n
meas tran fight_current_weak_keeper_fall find fight_current_weak_fall at=55n
meas tran z_settled_leg_kit_keeper_frozen find v(z_leg_kit) at=55n
meas tran fight_current_leg_kit_keeper_frozen find fight_current_leg_kit at=55n
meas tran z_settled_leg_weak_keeper_frozen find v(z_leg_weak) at=55n
meas tran fight_current_leg_weak_keeper_frozen find fight_current_leg_weak at=55n

* TAKEOVER DELAY
* Each delay starts negative, so that an edge that never comes stops the run
* with a non-zero exit in place of printing a number.
let delay_rise_alone = -1
let delay_rise_weak_keeper = -1
let delay_fall_weak_keeper = -1
meas tran delay_rise_alone trig v(enable_n) val=0.6 fall=1 targ v(z_alone) val=0.6 rise=1
meas tran delay_rise_weak_keeper trig v(enable_n) val=0.6 fall=1 targ v(z_weak) val=0.6 rise=1
meas tran delay_fall_weak_keeper trig v(enable_n) val=0.6 fall=1 targ v(z_weak_fall) val=0.6 fall=1
if delay_rise_alone <= 0 | delay_rise_weak_keeper <= 0 | delay_fall_weak_keeper <= 0
  echo "keeper_contention: a driver did not take its bit over"
  quit 1
end

* HOLD
let leakage_low = i(VHOLDLOW_SINK)
let leakage_high = -i(VHOLDHIGH_SOURCE)
meas tran z_hold_low find v(z_hold_low) at=55n
meas tran leakage_absorbed_low find leakage_low at=55n
meas tran z_hold_high find v(z_hold_high) at=55n
meas tran leakage_absorbed_high find leakage_high at=55n

* DRIVE AT HALF SUPPLY
let pull_driver_up = i(VHALF_DRIVER_UP)
let pull_driver_down = -i(VHALF_DRIVER_DOWN)
let pull_kit_up = i(VHALF_KIT_UP)
let pull_kit_down = -i(VHALF_KIT_DOWN)
let pull_weak_up = i(VHALF_WEAK_UP)
let pull_weak_down = -i(VHALF_WEAK_DOWN)
let pull_leg_up = i(VHALF_LEG_UP)
let pull_leg_down = -i(VHALF_LEG_DOWN)
meas tran drive_driver_up find pull_driver_up at=55n
meas tran drive_driver_down find pull_driver_down at=55n
meas tran drive_kit_keeper_up find pull_kit_up at=55n
meas tran drive_kit_keeper_down find pull_kit_down at=55n
meas tran drive_weak_keeper_up find pull_weak_up at=55n
meas tran drive_weak_keeper_down find pull_weak_down at=55n
meas tran drive_leg_up find pull_leg_up at=55n
meas tran drive_leg_down find pull_leg_down at=55n
let kit_keeper_down_over_driver_up = drive_kit_keeper_down / drive_driver_up
let kit_keeper_up_over_driver_down = drive_kit_keeper_up / drive_driver_down
let weak_keeper_down_over_driver_up = drive_weak_keeper_down / drive_driver_up
let weak_keeper_up_over_driver_down = drive_weak_keeper_up / drive_driver_down
let kit_keeper_down_over_leg_up = drive_kit_keeper_down / drive_leg_up
let weak_keeper_down_over_leg_up = drive_weak_keeper_down / drive_leg_up
let weak_keeper_up_over_leg_down = drive_weak_keeper_up / drive_leg_down
echo "kit_keeper_down_over_driver_up = $&kit_keeper_down_over_driver_up"
echo "kit_keeper_up_over_driver_down = $&kit_keeper_up_over_driver_down"
echo "weak_keeper_down_over_driver_up = $&weak_keeper_down_over_driver_up"
echo "weak_keeper_up_over_driver_down = $&weak_keeper_up_over_driver_down"
echo "kit_keeper_down_over_leg_up = $&kit_keeper_down_over_leg_up"
echo "weak_keeper_down_over_leg_up = $&weak_keeper_down_over_leg_up"
echo "weak_keeper_up_over_leg_down = $&weak_keeper_up_over_leg_down"

* READER
dc VREAD 0 1.2 1m
meas dc reader_switch_point when v(read_out)=v(read_in)
.endc
.end

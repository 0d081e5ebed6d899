# The drawing script and the schematic writer both read these widths, in micrometres.
namespace eval sizes {
    variable length 0.13

    # OUTPUT STAGE
    # One NMOS finger and two PMOS fingers per unit of weight. Two 0.75 um fingers
    # match the rise and fall slews of one 0.74 um NMOS at tt and 27 C.
    variable out_n_finger 0.74
    variable out_p_finger 0.75
    variable out_p_per_unit 2

    # PREDRIVER
    # Widths grow with the weight until a device fills its half of the row, which
    # caps the NMOS at 0.74 um and the PMOS at 0.75 um.
    variable unit_widths {
        nand_n 0.37
        nand_p 0.38
        nor_n  0.30
        nor_p  0.38
    }
    variable max_n 0.74
    variable max_p 0.75
    variable inv_n 0.42
    variable inv_p 0.55
}

proc sizes::predriver {weight} {
    variable unit_widths
    variable max_n
    variable max_p
    set widths {}
    dict for {name width} $unit_widths {
        set cap [expr {[string match *_n $name] ? $max_n : $max_p}]
        set scaled [expr {min($cap, $width * $weight)}]
        dict set widths $name [expr {round($scaled * 100) / 100.0}]
    }
    return $widths
}

# One leg of weight k as a device list {name type drain gate source bulk width fingers}.
# Net names are local to the leg, and A, EN, Z, VDD and VSS are its ports.
proc sizes::leg_devices {weight} {
    variable out_n_finger
    variable out_p_finger
    variable out_p_per_unit
    variable inv_n
    variable inv_p
    set w [predriver $weight]
    set n_fingers $weight
    set p_fingers [expr {$out_p_per_unit * $weight}]
    return [list \
        [list MNNA nmos PG A NANDX VSS [dict get $w nand_n] 1] \
        [list MNNE nmos NANDX EN VSS VSS [dict get $w nand_n] 1] \
        [list MPNA pmos PG A VDD VDD [dict get $w nand_p] 1] \
        [list MPNE pmos PG EN VDD VDD [dict get $w nand_p] 1] \
        [list MNIN nmos ENB EN VSS VSS $inv_n 1] \
        [list MPIN pmos ENB EN VDD VDD $inv_p 1] \
        [list MNRA nmos NG A VSS VSS [dict get $w nor_n] 1] \
        [list MNRB nmos NG ENB VSS VSS [dict get $w nor_n] 1] \
        [list MPRA pmos NORX A VDD VDD [dict get $w nor_p] 1] \
        [list MPRB pmos NG ENB NORX VDD [dict get $w nor_p] 1] \
        [list MNOUT nmos Z NG VSS VSS [expr {$out_n_finger * $n_fingers}] $n_fingers] \
        [list MPOUT pmos Z PG VDD VDD [expr {$out_p_finger * $p_fingers}] $p_fingers] \
    ]
}

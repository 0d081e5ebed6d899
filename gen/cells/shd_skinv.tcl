namespace eval shd_skinv {}
namespace eval shd_skinv_hi {}
namespace eval shd_skinv_lo {}

# DEVICES
# One NMOS and one PMOS, sized by the parameter file's skinv_hi or skinv_lo dict.
# The skew is in the sizes alone, so both cells share this device list.
proc shd_skinv::devices {values} {
    set n [list MN nmos ZN A VSS VSS \
        [dict get $values n_width] [dict get $values n_length] [dict get $values n_fingers]]
    set p [list MP pmos ZN A VDD VDD \
        [dict get $values p_width] [dict get $values p_length] [dict get $values p_fingers]]
    return [list {} [list $n $p]]
}

proc shd_skinv_hi::devices {config} {
    return [shd_skinv::devices [dict get $config skinv_hi]]
}

proc shd_skinv_lo::devices {config} {
    return [shd_skinv::devices [dict get $config skinv_lo]]
}

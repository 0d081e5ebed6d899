namespace eval decks {
    # Thresholds, in shares of the swing. They are the kit's, and
    # char::kit_header holds them to its Liberty file.
    variable delay_mark 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # An input ramp runs rail to rail in its slew over the share between the
    # slew thresholds, so a straight ramp lasts slew / 0.6.
    variable ramp_per_slew [expr {1.0 / 0.6}]

    # First edge time, in seconds.
    variable first 0.2e-9

    # Settle time after each edge: 1 ns, the ramp, and 400 ns for each pF of
    # load, ten time constants of a 40 kOhm output. The pull-up of
    # shd_skinv_lo is near that at the slow corner. The reader refuses an
    # output that has not reached its rail by the next edge.
    variable settle_base 1e-9
    variable settle_per_farad 4e5

    # Share of the swing within which a settled output must lie.
    variable settled 0.02

    # A pin capacitance trial gives each edge 20 ns, since the node of
    # shd_psens_f takes about 12 ns to settle after RST rises. The charge
    # that still moves over the second half of a window must stay within
    # this share of the edge's charge.
    variable charge_settle 20e-9
    variable charge_settled 0.01

    # A disabled output is held this share of the swing off its rail by a
    # source, so that the driver it leaves carries a standing current.
    variable hold_share 0.1

    # The disable delay ends when the output current falls through this share
    # of its standing value, for the last time.
    variable release_share 0.1

    # Pull that holds a three-state output at the far rail before an enable
    # edge, in siemens, and how long before the edge it lets go.
    variable pull_siemens 1e-3
    variable pull_lead 0.1e-9
}

proc decks::fail {message} {
    return -code error -level 2 -errorcode {SHARD DECK} $message
}

# NODES
# A port such as EN[0] becomes the node en_0.
proc decks::node {port} {
    return [string tolower [regsub -all {[^A-Za-z0-9_]} [string map {[ _ ] {}} $port] _]]
}

# A vector of one value would be a scalar, which ngspice cannot index, so a
# single load is a plain value.
proc decks::vector {name values} {
    if {[llength $values] == 1} {
        return [list "let $name = [lindex $values 0]"]
    }
    set lines [list "let $name = vector([llength $values])"]
    set at 0
    foreach value $values {
        lappend lines "let $name\[$at\] = $value"
        incr at
    }
    return $lines
}

# NETLIST
# Every input has a PWL source, which a trial alters, and every output a load
# capacitor. A three-state output also has a pull, off unless a trial sets it.
proc decks::netlist {title plan ports supply outputs_held} {
    set lines [list $title ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"]
    lappend lines "vvdd vdd 0 $supply" "vvss vss 0 0"
    foreach pin [dict get $plan inputs] {
        lappend lines "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    set nodes {}
    foreach port $ports {
        lappend nodes [node $port]
    }
    lappend lines "xdut [join $nodes] [dict get $plan name]"
    foreach output [dict get $plan outputs] {
        set name [node [dict get $output name]]
        if {$name in $outputs_held} {
            lappend lines "vhold_$name $name 0 0"
            continue
        }
        lappend lines "cload_$name $name 0 1f"
        if {[dict get $output tristate]} {
            lappend lines "vgate_$name gate_$name 0 pwl(0 0 1 0)" "vfar_$name far_$name 0 0"
            lappend lines "bpull_$name $name 0 i=v(gate_$name)*(v($name)-v(far_$name))"
        }
    }
    return $lines
}

# Levels of every input, flat from time zero.
proc decks::levels {plan levels supply {moving {}}} {
    set lines {}
    foreach pin [dict get $plan inputs] {
        if {$pin eq $moving} {
            continue
        }
        set volts [expr {[dict get $levels $pin] ? $supply : 0}]
        lappend lines "alter @v[node $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
    }
    return $lines
}

# The moving pin's two edges, from its start level.
proc decks::edges {pin start} {
    if {$start} {
        return "alter @v[node $pin]\[pwl\] = \[ 0 \$&supply \$&t1 \$&supply \$&t2 0 \$&t3 0 \$&t4 \$&supply \]"
    }
    return "alter @v[node $pin]\[pwl\] = \[ 0 0 \$&t1 0 \$&t2 \$&supply \$&t3 \$&supply \$&t4 0 \]"
}

proc decks::header {supply slews loads} {
    variable delay_mark
    variable slew_low
    variable slew_high
    set lines [list ".control" "set num_threads=1" "let supply = $supply"]
    lappend lines "let half = [expr {$delay_mark * $supply}]"
    lappend lines "let low_mark = [expr {$slew_low * $supply}]" "let high_mark = [expr {$slew_high * $supply}]"
    lappend lines {*}[vector slews $slews] {*}[vector loads $loads]
    return $lines
}

# Times of one trial at grid point i, j: the pin moves at t1 and back at t3.
# Each half takes its standing current one largest step before it ends, at
# tfirst and tlast. The pin's next ramp starts at t3, and ngspice's time point
# there already carries part of that edge's current.
proc decks::times {{indexed 1}} {
    variable ramp_per_slew
    variable first
    variable settle_base
    variable settle_per_farad
    set load [expr {$indexed ? "loads\[j\]" : "loads"}]
    return [list \
        "let slew = slews\[i\]" \
        "let load = $load" \
        "let ramp = slew * $ramp_per_slew" \
        "let settle = $settle_base + ramp + $settle_per_farad * load" \
        "let t1 = $first" \
        "let t2 = t1 + ramp" \
        "let t3 = t2 + settle" \
        "let t4 = t3 + ramp" \
        "let tend = t4 + settle" \
        "let tmax = settle / 50" \
        "let tfirst = t3 - tmax" \
        "let tlast = tend - tmax"]
}

# The measures of one output edge, after the pin's edge in the given direction.
proc decks::edge_measures {pin output edge moved occurrence} {
    set in [node $pin]
    set out [node $output]
    set lines [list \
        "meas tran delay_$edge trig v($in) val=\$&half $moved=1 targ v($out) val=\$&half $edge=$occurrence"]
    if {$edge eq "rise"} {
        lappend lines "meas tran slew_$edge trig v($out) val=\$&low_mark rise=$occurrence targ v($out) val=\$&high_mark rise=$occurrence"
    } else {
        lappend lines "meas tran slew_$edge trig v($out) val=\$&high_mark fall=$occurrence targ v($out) val=\$&low_mark fall=$occurrence"
    }
    return $lines
}

# The supply energy of the two halves of a trial, each less its standing
# current.
proc decks::supply_halves {} {
    return [list \
        "meas tran charge_first integ i(vvdd) from=\$&t1 to=\$&t3" \
        "meas tran current_first find i(vvdd) at=\$&tfirst" \
        "meas tran charge_second integ i(vvdd) from=\$&t3 to=\$&tend" \
        "meas tran current_second find i(vvdd) at=\$&tlast" \
        "let energy_first = -supply * (charge_first - current_first * (t3 - t1))" \
        "let energy_second = -supply * (charge_second - current_second * (tend - t3))"]
}

# The same with the output's level at the end of each half.
proc decks::halves {output} {
    set out [node $output]
    return [list {*}[supply_halves] \
        "meas tran level_first find v($out) at=\$&t3" \
        "meas tran level_second find v($out) at=\$&tlast"]
}

proc decks::echo {case index_i index_j names} {
    set lines {}
    foreach name $names {
        lappend lines "echo \"char $case $index_i $index_j $name \$&$name\""
    }
    return $lines
}

proc decks::grid {body {loads 1}} {
    set lines [list "let i = 0" "while i < length(slews)"]
    if {$loads} {
        lappend lines "let j = 0" "while j < length(loads)"
    } else {
        lappend lines "let j = 0"
    }
    lappend lines {*}$body "destroy all"
    if {$loads} {
        lappend lines "let j = j + 1" "end"
    }
    lappend lines "let i = i + 1" "end"
    return $lines
}

proc decks::finish {lines} {
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc decks::loads_alter {plan} {
    set lines {}
    foreach output [dict get $plan outputs] {
        lappend lines "alter cload_[node [dict get $output name]] = \$&load"
    }
    return $lines
}

# COMBINATIONAL ARC
# One side state. The pin rises at t1 and falls at t3, and the output makes one
# edge after each.
proc decks::combinational {plan arc ports supply slews loads} {
    set case [lindex [dict get $arc cases] 0]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set first_edge [dict get $case edge]
    set second_edge [expr {$first_edge eq "rise" ? "fall" : "rise"}]
    set lines [netlist "char [dict get $plan name] [dict get $arc pin] to $output [dict get $arc when]" $plan $ports $supply {}]
    lappend lines {*}[header $supply $slews $loads]
    lappend lines {*}[levels $plan [dict get $case start] $supply $pin]

    set body [times]
    lappend body {*}[loads_alter $plan] [edges $pin 0]
    lappend body "tran 1e-12 \$&tend 0 \$&tmax"
    lappend body {*}[edge_measures $pin $output $first_edge rise 1]
    lappend body {*}[edge_measures $pin $output $second_edge fall 1]
    lappend body {*}[halves $output]
    lappend body "let energy_$first_edge = energy_first" "let energy_$second_edge = energy_second"
    lappend body "let level_$first_edge = level_first" "let level_$second_edge = level_second"
    lappend body {*}[echo 0 {$&i} {$&j} {delay_rise slew_rise energy_rise level_rise delay_fall slew_fall energy_fall level_fall}]
    lappend lines {*}[grid $body]
    return [finish $lines]
}

# THREE-STATE ENABLE
# One case an edge. The output is pulled to the far rail and let go before the
# pin enables it at t1. The pin disables it again at t3, which is not measured.
proc decks::enable {plan arc ports supply slews loads} {
    variable pull_siemens
    variable pull_lead
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set out [node $output]
    set lines [netlist "char [dict get $plan name] [dict get $arc pin] enables $output [dict get $arc when]" $plan $ports $supply {}]
    lappend lines {*}[header $supply $slews $loads]
    set at 0
    foreach case [dict get $arc cases] {
        set edge [dict get $case edge]
        set start [dict get [dict get $case start] $pin]
        set moved [expr {$start ? "fall" : "rise"}]
        set far [expr {$edge eq "rise" ? 0 : $supply}]
        lappend lines {*}[levels $plan [dict get $case start] $supply $pin]
        lappend lines "alter @vfar_$out\[dc\] = $far"
        set body [times]
        lappend body {*}[loads_alter $plan] [edges $pin $start]
        lappend body "let release = t1 - $pull_lead"
        lappend body "let released = release + 0.01e-9"
        lappend body "alter @vgate_$out\[pwl\] = \[ 0 $pull_siemens \$&release $pull_siemens \$&released 0 \]"
        lappend body "tran 1e-12 \$&tend 0 \$&tmax"
        lappend body {*}[edge_measures $pin $output $edge $moved 1]
        lappend body {*}[halves $output]
        lappend body "let delay = delay_$edge" "let slew = slew_$edge" "let energy = energy_first" "let level = level_first"
        lappend body {*}[echo $at {$&i} {$&j} {delay slew energy level}]
        lappend lines {*}[grid $body]
        incr at
    }
    return [finish $lines]
}

# THREE-STATE DISABLE
# The output is held a tenth of the swing off the rail it is driven to, so the
# leg carries a standing current. The delay runs from the pin's 50 % point to
# the last time that current falls through a tenth of its standing value. It
# does not depend on the load, so the table runs over slew alone. The run ends
# as the pin turns back, so that no later enable is taken for the release.
proc decks::disable {plan arc ports supply slews} {
    variable hold_share
    variable release_share
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set out [node $output]
    set lines [netlist "char [dict get $plan name] [dict get $arc pin] disables $output [dict get $arc when]" $plan $ports $supply [list $out]]
    lappend lines {*}[header $supply $slews {0}]
    set at 0
    foreach case [dict get $arc cases] {
        set edge [dict get $case edge]
        set start [dict get [dict get $case start] $pin]
        set held [expr {$edge eq "rise" ? $hold_share * $supply : (1 - $hold_share) * $supply}]
        lappend lines {*}[levels $plan [dict get $case start] $supply $pin]
        lappend lines "alter @vhold_$out\[dc\] = $held"
        set body [times 0]
        lappend body [edges $pin $start]
        lappend body "let tend = t3" "let tmax = (tend - t1) / 400"
        lappend body "tran 1e-12 \$&tend 0 \$&tmax"
        lappend body "meas tran standing find i(vhold_$out) at=\$&t1"
        lappend body "let mark = $release_share * standing"
        lappend body "meas tran released when i(vhold_$out)=\$&mark cross=last"
        lappend body "let delay = released - (t1 + ramp / 2)"
        lappend body {*}[echo $at {$&i} 0 {delay standing}]
        lappend lines {*}[grid $body 0]
        incr at
    }
    return [finish $lines]
}

# QUIET INPUT
# Each quiet state of one pin, over the slews: the pin rises and falls and no
# output moves, and the supplies give the input's own energy.
proc decks::quiet {plan pin states ports supply slews loads} {
    set lines [netlist "char [dict get $plan name] $pin quiet" $plan $ports $supply {}]
    lappend lines {*}[header $supply $slews [lrange $loads 0 0]]
    set at 0
    foreach state $states {
        lappend lines {*}[levels $plan $state $supply $pin]
        set body [times 0]
        lappend body {*}[loads_alter $plan] [edges $pin 0]
        lappend body "tran 1e-12 \$&tend 0 \$&tmax"
        lappend body {*}[supply_halves] "let energy_rise = energy_first" "let energy_fall = energy_second"
        lappend body {*}[echo $at {$&i} 0 {energy_rise energy_fall}]
        lappend lines {*}[grid $body 0]
        incr at
    }
    return [finish $lines]
}

# PIN CAPACITANCE
# Charge over swing of each input from every side state, at a quick edge into
# the lightest load, and of each three-state output with every enable off,
# driven by a source in place of its load. Cases are numbered in the order of
# the list returned beside the deck.
proc decks::capacitance {plan ports supply quick light} {
    variable ramp_per_slew
    variable first
    variable charge_settle
    set ramp [expr {$quick * $ramp_per_slew}]
    set t1 $first
    set t2 [expr {$t1 + $ramp}]
    set t3 [expr {$t2 + $charge_settle}]
    set t4 [expr {$t3 + $ramp}]
    set tend [expr {$t4 + $charge_settle}]

    set held {}
    foreach output [dict get $plan outputs] {
        if {[dict get $output tristate]} {
            lappend held [node [dict get $output name]]
        }
    }
    set lines [netlist "char [dict get $plan name] pin capacitance" $plan $ports $supply {}]
    foreach name $held {
        set lines [lmap line $lines {
            if {[string match "cload_$name *" $line]} {
                set line "vdrive_$name $name 0 pwl(0 0 1 0)"
            }
            set line
        }]
    }
    lappend lines ".control" "set num_threads=1" "let supply = $supply"
    foreach output [dict get $plan outputs] {
        set name [node [dict get $output name]]
        if {$name ni $held} {
            lappend lines "alter cload_$name = $light"
        }
    }

    set cases {}
    set at 0
    foreach pin [dict get $plan inputs] {
        set others [lsearch -all -inline -exact -not [dict get $plan inputs] $pin]
        foreach side [plan::vectors $others] {
            set state [dict merge $side [dict create $pin 0]]
            lappend lines {*}[levels $plan $state $supply $pin]
            lappend lines "alter @v[node $pin]\[pwl\] = \[ 0 0 $t1 0 $t2 $supply $t3 $supply $t4 0 \]"
            lappend lines {*}[drive_free $plan $state $held $supply]
            lappend lines {*}[charge_trial v[node $pin] $t1 $t3 $tend]
            lappend lines {*}[echo $at 0 0 {charge_rise charge_fall late_rise late_fall}] "destroy all"
            lappend cases [dict create pin $pin state $state]
            incr at
        }
    }

    # Every enable off, the data input at each level.
    foreach output [dict get $plan outputs] {
        if {![dict get $output tristate]} {
            continue
        }
        set name [node [dict get $output name]]
        foreach state [dict get $plan states] {
            if {[plan::level $output $state] ne "z"} {
                continue
            }
            lappend lines {*}[levels $plan $state $supply]
            lappend lines {*}[drive_free $plan $state $held $supply]
            lappend lines "alter @vdrive_$name\[pwl\] = \[ 0 0 $t1 0 $t2 $supply $t3 $supply $t4 0 \]"
            lappend lines {*}[charge_trial vdrive_$name $t1 $t3 $tend]
            lappend lines {*}[echo $at 0 0 {charge_rise charge_fall late_rise late_fall}] "destroy all"
            lappend cases [dict create pin [dict get $output name] state $state]
            incr at
        }
    }
    return [list [finish $lines] $cases]
}

# A three-state output whose load is a source follows its own level in every
# other trial, so the source does not fight the driver.
proc decks::drive_free {plan state held supply} {
    set lines {}
    foreach output [dict get $plan outputs] {
        set name [node [dict get $output name]]
        if {$name ni $held} {
            continue
        }
        set level [plan::level $output $state]
        if {$level eq "z"} {
            set level 0
        }
        set volts [expr {$level ? $supply : 0}]
        lappend lines "alter @vdrive_$name\[pwl\] = \[ 0 $volts 1 $volts \]"
    }
    return $lines
}

# Each edge's charge over its window less the standing current, which is
# taken a fiftieth of the window before it ends, and the part of that charge
# that moves over the window's second half.
proc decks::charge_trial {source t1 t3 tend} {
    set lines [list "tran 1e-12 $tend 0 [expr {($tend - $t1) / 400}]"]
    foreach {edge start end} [list rise $t1 $t3 fall $t3 $tend] {
        set standing [expr {$end - ($end - $start) / 50}]
        set middle [expr {($start + $end) / 2}]
        lappend lines \
            "meas tran total_$edge integ i($source) from=$start to=$end" \
            "meas tran tail_$edge integ i($source) from=$middle to=$end" \
            "meas tran current_$edge find i($source) at=$standing" \
            "let charge_$edge = -(total_$edge - current_$edge * ([expr {$end - $start}]))" \
            "let late_$edge = -(tail_$edge - current_$edge * ([expr {$end - $middle}]))"
    }
    return $lines
}

# LEAKAGE
# The operating point of every input vector, as power from the supply.
proc decks::leakage {plan ports supply} {
    set lines [netlist "char [dict get $plan name] leakage" $plan $ports $supply {}]
    lappend lines ".control" "set num_threads=1" "let supply = $supply"
    set at 0
    foreach state [dict get $plan states] {
        lappend lines {*}[levels $plan $state $supply]
        lappend lines "op" "let power = -supply * i(vvdd)"
        lappend lines {*}[echo $at 0 0 power]
        lappend lines "destroy all"
        incr at
    }
    return [finish $lines]
}

namespace eval lefview {}

# Magic lists GatPoly in pin ports and under OBS. Kit cells carry metal only there,
# and a router has no use for poly, so those layer blocks are dropped.
proc lefview::drop_layer {text layer} {
    set out {}
    set dropping 0
    set in_macro 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "MACRO"} {
            set in_macro 1
        }
        if {$first eq "LAYER"} {
            if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                error "LEF line cannot be read: '$line'"
            }
            set dropping [expr {[lindex $words 1] eq $layer}]
            if {$dropping} {
                continue
            }
        } elseif {$dropping} {
            if {$first in {RECT POLYGON}} {
                continue
            }
            if {$first ni {END LAYER}} {
                error "LEF line under LAYER $layer cannot be read: '$line'"
            }
            set dropping 0
        }
        lappend out $line
    }
    if {!$in_macro} {
        error "LEF text has no MACRO"
    }
    return [join $out \n]
}

proc lefview::clean_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [drop_layer $text GatPoly]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

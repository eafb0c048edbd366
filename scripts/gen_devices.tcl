# ==============================================================================
# gen_devices.tcl : kit devices from Magic's SKY130 generator
# ==============================================================================

# devices.txt lines: NAME TYPE KEY VALUE ...
set list [open devices.txt]
while {[gets $list line] >= 0} {
    set name [lindex $line 0]
    set type [lindex $line 1]
    load cell_$name
    box 0 0 0 0
    set parameters [sky130::${type}_defaults]
    foreach {key value} [lrange $line 2 end] {
        dict set parameters $key $value
    }
    magic::gencell sky130::$type $name {*}$parameters
    gds write $name.gds
}
close $list
quit -noprompt

# Track-and-hold device cells

# Read the device list and the output folder
if {![info exists ::env(DEVICE_LIST)] || ![info exists ::env(DEVICE_DIR)]} {
    puts stderr "devices.tcl: set DEVICE_LIST (output of emmfit.design --tcl) and DEVICE_DIR"
    exit 1
}
set list_file $::env(DEVICE_LIST)
set out_dir $::env(DEVICE_DIR)
set cell_prefix "track_hold_"
if {[info exists ::env(CELL_PREFIX)]} {set cell_prefix $::env(CELL_PREFIX)}
if {[catch {open $list_file r} handle]} {
    puts stderr "devices.tcl: cannot read $list_file"
    exit 1
}
set lines [split [read $handle] "\n"]
close $handle
file mkdir $out_dir

proc fail {message} {
    puts stderr "devices.tcl: $message"
    exit 1
}

proc is_size {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

# Draw one device into its own cell
proc draw_device {name model width length fingers} {
    set kind [string map {sky130_fd_pr__ ""} $model]
    switch -- $kind {
        nfet_01v8 - pfet_01v8 {
            # Draw one gate contact a finger and metal 1 on the bottom side of the guard ring.
            # The generator still puts contacts at both ends of short multi-finger gates.
            set extra [dict create w $width l $length nf $fingers m 1 guard 1 \
                topc 1 botc 0 viagb 100]
        }
        cap_mim_m3_1 {
            set extra [dict create w $width l $length nx 1 ny 1]
        }
        default {
            fail "$name: no generator for model $model"
        }
    }
    set defaults [sky130::${model}_defaults]
    set parameters [dict merge $defaults $extra]
    box values 0 0 0 0
    sky130::${model}_draw $parameters
}

set count 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {continue}
    if {[llength $line] != 5} {
        fail "line '$line': expected name, model, width, length, fingers"
    }
    lassign $line name model width length fingers
    foreach {label value} [list width $width length $length fingers $fingers] {
        if {![is_size $value]} {
            fail "$name: $label '$value' is missing or not a positive number"
        }
    }
    if {![string is integer -strict $fingers]} {
        fail "$name: fingers '$fingers' is not a whole number"
    }

    # Generate and write the cell
    set cell ${cell_prefix}${name}
    puts "devices.tcl: $name $model w=$width l=$length nf=$fingers"
    load $cell -silent
    draw_device $name $model $width $length $fingers
    gds write [file join $out_dir ${name}.gds]
    incr count
}

if {$count == 0} {
    fail "no devices in $list_file"
}
puts "devices.tcl: wrote $count cells to $out_dir"
quit -noprompt

# Track-and-hold device cells

# Stop with a message; caught below
proc fail {message} {
    return -code error -errorcode {DEVICES FAIL} $message
}

proc is_size {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

# Generator parameters of each model that this flow draws
proc device_parameters {name model width length fingers} {
    switch -exact -- $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__nfet_01v8_lvt - sky130_fd_pr__pfet_01v8 {
            # Draw one gate contact a finger and metal 1 on the bottom side of the guard ring.
            # The generator still puts contacts at both ends of short multi-finger gates.
            return [dict create w $width l $length nf $fingers m 1 guard 1 \
                topc 1 botc 0 viagb 100]
        }
        sky130_fd_pr__cap_mim_m3_1 {
            return [dict create w $width l $length nx 1 ny 1]
        }
        default {
            fail "$name: no generator for model '$model'; the models are\
                sky130_fd_pr__nfet_01v8, sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8\
                and sky130_fd_pr__cap_mim_m3_1"
        }
    }
}

# Read the device list: name, model, width, length, fingers a line
proc read_devices {list_file} {
    if {[catch {open $list_file r} handle]} {
        fail "cannot read the device list $list_file: $handle"
    }
    set text [read $handle]
    close $handle
    set devices {}
    set names {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {continue}
        if {[catch {llength $line} count] || $count != 5} {
            fail "$list_file: line '$line': expected name, model, width, length, fingers"
        }
        lassign $line name model width length fingers
        if {$name in $names} {
            fail "$list_file: $name is listed twice"
        }
        foreach {label value} [list width $width length $length fingers $fingers] {
            if {![is_size $value]} {
                fail "$name: $label '$value' is missing or not a positive number"
            }
        }
        if {![string is integer -strict $fingers]} {
            fail "$name: fingers '$fingers' is not a whole number"
        }
        # Check the model before Magic draws anything
        device_parameters $name $model $width $length $fingers
        lappend names $name
        lappend devices [list $name $model $width $length $fingers]
    }
    if {[llength $devices] == 0} {
        fail "no devices in $list_file"
    }
    return $devices
}

# Draw one device into its own cell and write its GDS
proc write_device {cell path name model width length fingers} {
    set extra [device_parameters $name $model $width $length $fingers]
    set defaults [sky130::${model}_defaults]
    set parameters [dict merge $defaults $extra]
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw $parameters
    gds write $path
}

# A GDS file starts with its HEADER record
proc gds_written {path} {
    if {![file isfile $path]} {return 0}
    set handle [open $path rb]
    set start [read $handle 4]
    close $handle
    return [expr {$start eq "\x00\x06\x00\x02"}]
}

proc main {} {
    if {![info exists ::env(DEVICE_LIST)] || ![info exists ::env(DEVICE_DIR)]} {
        fail "set DEVICE_LIST (output of emmfit.design --tcl) and DEVICE_DIR"
    }
    set list_file $::env(DEVICE_LIST)
    set out_dir $::env(DEVICE_DIR)
    set cell_prefix "track_hold_"
    if {[info exists ::env(CELL_PREFIX)]} {set cell_prefix $::env(CELL_PREFIX)}
    set devices [read_devices $list_file]

    # Remove the old cells first, so that no cell of an earlier run is left to be taken as new
    file mkdir $out_dir
    foreach device $devices {
        file delete -force [file join $out_dir [lindex $device 0].gds]
    }

    # The generators come from the kit's start-up file, which Magic skips without a word when it is missing
    set tech [tech name]
    if {$tech ne "sky130A"} {
        fail "Magic runs technology '$tech', not sky130A: start it with -rcfile\
            \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc (is PDK_ROOT set?)"
    }
    foreach device $devices {
        lassign $device name model width length fingers
        set path [file join $out_dir ${name}.gds]
        puts "devices.tcl: $name $model w=$width l=$length nf=$fingers"
        write_device ${cell_prefix}${name} $path $name $model $width $length $fingers
        # Magic reports some failures without a Tcl error, so read the file back
        if {![gds_written $path]} {
            fail "$name: Magic wrote no GDS cell to $path"
        }
    }
    puts "devices.tcl: wrote [llength $devices] cells to $out_dir"
}

# Run inside one catch and exit 1 on any error, because Magic exits 0 after a
# Tcl error in a script.
if {[catch main message options]} {
    puts stderr "devices.tcl: error: $message"
    if {[dict get $options -errorcode] ne {DEVICES FAIL}} {
        puts stderr $::errorInfo
    }
    exit 1
}
quit -noprompt

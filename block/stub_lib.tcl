# Write a timing-free Liberty view of the Ibrel cells for the block's flow.
# Pins, directions, area and supplies come from each cell's LEF, and the
# register function from the table below. The view has no delay, constraint,
# capacitance or power figure, so the block's timing is not judged with it.

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh block/stub_lib.tcl OUT.lib CELL.lef ..."
    exit 2
}
set out [lindex $argv 0]
set lefs [lrange $argv 1 end]

proc fail {text} {
    puts stderr "stub_lib: $text"
    exit 1
}

# register function of each cell
# ibrel_edfbbp_1 is reset dominant, unlike the kit's dfbbp, so with SET_B and
# RESET_B both low Q is 0 and Q_N is 1.
set functions {
    ibrel_edfrtp_1 {
        ff {
            clocked_on "CLK"
            next_state "(D&DE) | (IQ&!DE)"
            clear "!RESET_B"
        }
        outputs {Q IQ}
    }
    ibrel_edfbbp_1 {
        ff {
            clocked_on "CLK"
            next_state "(D&DE) | (IQ&!DE)"
            clear "!RESET_B"
            preset "!SET_B"
            clear_preset_var1 "L"
            clear_preset_var2 "H"
        }
        outputs {Q IQ Q_N IQ_N}
    }
}

# supply pins as the kit names them
set supplies {
    VPWR {primary_power POWER}
    VGND {primary_ground GROUND}
    VPB {nwell POWER}
    VNB {pwell GROUND}
}

# one MACRO of a LEF: name, size and pins
proc read_lef {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream

    set cell ""
    set pin ""
    set pins [dict create]
    set size {}
    set number {[0-9]+(?:\.[0-9]+)?}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^MACRO\s+(\S+)$} $line - name]} {
            if {$cell ne ""} {
                fail "$path holds more than one MACRO"
            }
            set cell $name
        } elseif {[regexp {^SIZE\s} $line]} {
            if {![regexp "^SIZE\\s+($number)\\s+BY\\s+($number)\\s*;\$" $line - width height]} {
                fail "$path: garbled line '$line'"
            }
            set size [list $width $height]
        } elseif {[regexp {^PIN\s+(\S+)$} $line - name]} {
            set pin $name
            dict set pins $pin {}
        } elseif {$pin ne "" && [regexp {^(DIRECTION|USE)\s} $line]} {
            if {![regexp {^(DIRECTION|USE)\s+(\S+)\s*;$} $line - key value]} {
                fail "$path: garbled line '$line'"
            }
            dict set pins $pin $key $value
        } elseif {$pin ne "" && [regexp "^END\\s+$pin\$" $line]} {
            set pin ""
        }
    }
    if {$cell eq ""} {
        fail "$path has no MACRO"
    }
    if {$size eq ""} {
        fail "$path: $cell has no SIZE"
    }
    if {[dict size $pins] == 0} {
        fail "$path: $cell has no PIN"
    }
    dict for {name values} $pins {
        foreach key {DIRECTION USE} {
            if {![dict exists $values $key]} {
                fail "$path: pin $name of $cell has no $key"
            }
        }
    }
    list $cell $size $pins
}

proc cell_group {cell size pins} {
    global functions supplies
    if {![dict exists $functions $cell]} {
        fail "$cell has no entry in the function table"
    }
    set function [dict get $functions $cell]
    set outputs [dict get $function outputs]
    lassign $size width height
    set lines {}
    lappend lines "  cell (\"$cell\") \{"
    lappend lines [format "    area : %.4f ;" [expr {$width * $height}]]

    # supplies
    dict for {pin values} $pins {
        set use [dict get $values USE]
        if {$use ni {POWER GROUND}} {
            continue
        }
        if {![dict exists $supplies $pin] || [lindex [dict get $supplies $pin] 1] ne $use} {
            fail "$cell: supply pin $pin with USE $use is not one of the kit's"
        }
        lappend lines "    pg_pin (\"$pin\") \{"
        lappend lines "      pg_type : \"[lindex [dict get $supplies $pin] 0]\" ;"
        lappend lines "      voltage_name : \"$pin\" ;"
        lappend lines "    \}"
    }

    # register
    lappend lines "    ff (\"IQ\", \"IQ_N\") \{"
    dict for {key value} [dict get $function ff] {
        lappend lines "      $key : \"$value\" ;"
    }
    lappend lines "    \}"

    # signal pins
    set named [dict create]
    dict for {pin values} $pins {
        set use [dict get $values USE]
        if {$use in {POWER GROUND}} {
            continue
        }
        set direction [string tolower [dict get $values DIRECTION]]
        if {$direction ni {input output}} {
            fail "$cell: pin $pin has direction $direction"
        }
        lappend lines "    pin (\"$pin\") \{"
        lappend lines "      direction : \"$direction\" ;"
        if {$direction eq "output"} {
            if {![dict exists $outputs $pin]} {
                fail "$cell: output $pin has no function in the table"
            }
            lappend lines "      function : \"[dict get $outputs $pin]\" ;"
            dict set named $pin 1
        } elseif {$use eq "CLOCK"} {
            lappend lines "      clock : \"true\" ;"
        }
        lappend lines "      related_power_pin : \"VPWR\" ;"
        lappend lines "      related_ground_pin : \"VGND\" ;"
        lappend lines "    \}"
    }
    foreach pin [dict keys $outputs] {
        if {![dict exists $named $pin]} {
            fail "$cell: output $pin of the table is not an output in the LEF"
        }
    }

    # inputs the register function names
    foreach key {clocked_on next_state clear preset} {
        if {![dict exists $function ff $key]} {
            continue
        }
        foreach name [regexp -all -inline {[A-Za-z_]\w*} [dict get $function ff $key]] {
            if {$name in {IQ IQ_N}} {
                continue
            }
            if {![dict exists $pins $name] || [dict get $pins $name DIRECTION] ne "INPUT"} {
                fail "$cell: $key names $name, which is not an input in the LEF"
            }
        }
    }
    lappend lines "  \}"
    join $lines \n
}

set groups {}
foreach lef $lefs {
    lassign [read_lef $lef] cell size pins
    lappend groups [cell_group $cell $size $pins]
}

set stream [open $out.tmp w]
puts $stream "/* Generated by block/stub_lib.tcl from the cells' LEF: no timing, for the block's flow only. */"
puts $stream [string map [list GROUPS [join $groups \n]] {library ("ibrel_stub") {
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1.0, "pf") ;
  nom_process : 1.0 ;
  nom_temperature : 25.0 ;
  nom_voltage : 1.8 ;
  default_operating_conditions : "tt_025C_1v80" ;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0 ;
    temperature : 25.0 ;
    voltage : 1.8 ;
  }
  voltage_map ("VPWR", 1.8) ;
  voltage_map ("VGND", 0.0) ;
  voltage_map ("VPB", 1.8) ;
  voltage_map ("VNB", 0.0) ;
GROUPS
}}]
close $stream
file rename -force $out.tmp $out

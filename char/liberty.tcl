# Liberty of the characterised cells: one cell group from a cell's parts,
# and the library around the cell groups of one corner. Times are in ns,
# capacitances in pF, energies in pJ and leakage in nW, as in the kit.

namespace eval ::char {}

proc char::lib_number {value} {
    format %.7f $value
}

proc char::lib_list {values scale} {
    join [lmap value $values {lib_number [expr {$value * $scale}]}] ", "
}

# a table group: name, template, indices in seconds or farads, and rows in
# Liberty units
proc char::lib_table {indent name template index_1 index_2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{" "$pad    index_1(\"[lib_list $index_1 1e9]\");"]
    if {$index_2 ne ""} {
        set scale [expr {$template in {del_1_7_7 power_outputs_1} ? 1e12 : 1e9}]
        lappend lines "$pad    index_2(\"[lib_list $index_2 $scale]\");"
    }
    set text [lmap row $rows {format {"%s"} [join [lmap value $row {lib_number $value}] ", "]}]
    lappend lines "$pad    values([join $text ", \\\n$pad        "]);" "$pad\}"
    join $lines \n
}

# rows of one figure of the delay part: 1 delay, 2 transition, 3 energy
proc char::delay_rows {delays arc figure scale facts} {
    set indices [dict get $facts indices]
    set rows {}
    for {set i 1} {$i <= [llength [dict get $indices transitions]]} {incr i} {
        set row {}
        for {set j 1} {$j <= [llength [dict get $indices loads]]} {incr j} {
            if {![dict exists $delays $arc [list $i $j]]} {
                error "no $arc at slew $i load $j"
            }
            lappend row [expr {[lindex [dict get $delays $arc [list $i $j]] [expr {$figure - 1}]] * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

# A stated value must work, at or above the least setting that passed, and
# be disturbed 30% short of itself, at or below the greatest that failed.
proc char::check_value {name entry} {
    set value [dict get $entry value]
    lassign [dict get $entry limit] fail pass
    set short [expr {$value - 0.3 * abs($value)}]
    if {$value < $pass} {
        error "$name: [format %.2f [expr {$value * 1e12}]] ps is below [format %.2f [expr {$pass * 1e12}]] ps,\
            the least setting that works"
    }
    if {$short > $fail} {
        error "$name: 30% short of [format %.2f [expr {$value * 1e12}]] ps is [format %.2f [expr {$short * 1e12}]] ps,\
            above [format %.2f [expr {$fail * 1e12}]] ps, the greatest setting that fails"
    }
}

# The stated values of constraint parts as rows in ns, each value checked,
# the worse of two parts where a pin pulses with CLK low and with CLK high.
proc char::constraint_rows {parts names} {
    set rows {}
    foreach name $names {
        if {![dict exists $parts $name]} {
            error "no constraint part $name"
        }
        set table [lmap row [dict get $parts $name] {
            lmap entry $row {
                check_value $name $entry
                expr {[dict get $entry value] * 1e9}
            }
        }]
        if {$rows eq ""} {
            set rows $table
        } else {
            set rows [lmap mine $rows theirs $table {lmap a $mine b $theirs {expr {max($a, $b)}}}]
        }
    }
    return $rows
}

proc char::lib_function {facts} {
    set lines [list "        ff (\"IQ\",\"IQ_N\") \{" "            clocked_on : \"CLK\";"]
    lappend lines "            next_state : \"[expr {[dict get $facts enable] ? "(D&DE) | (IQ&!DE)" : "D"}]\";"
    set async [dict get $facts async]
    if {"RESET_B" in $async} {lappend lines "            clear : \"!RESET_B\";"}
    if {"SET_B" in $async} {lappend lines "            preset : \"!SET_B\";"}
    if {[llength $async] == 2} {
        # the levels that both pins low leave IQ and IQ_N at
        set q [expr {[dict get $facts dominant] eq "SET_B" ? "H" : "L"}]
        set qn [expr {$q eq "H" ? "L" : "H"}]
        lappend lines "            clear_preset_var1 : \"$q\";" "            clear_preset_var2 : \"$qn\";"
    }
    lappend lines "        \}"
    join $lines \n
}

# the when condition of a leakage state
proc char::lib_when {facts state q} {
    set terms {}
    foreach pin [dict get $facts inputs] {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    lappend terms [expr {$q ? "Q" : "!Q"}]
    if {"Q_N" in [dict get $facts outputs]} {
        lappend terms [expr {$q ? "!Q_N" : "Q_N"}]
    }
    join $terms &
}

# Timing groups of an input pin as {type related {group parts ...}}.
proc char::input_timings {facts pin} {
    set timings {}
    switch -- $pin {
        CLK {
            lappend timings [list min_pulse_width CLK {rise_constraint pulse_CLK_high fall_constraint pulse_CLK_low}]
        }
        D - DE {
            foreach type {setup hold} {
                lappend timings [list ${type}_rising CLK \
                    [list rise_constraint ${type}_${pin}_rise fall_constraint ${type}_${pin}_fall]]
            }
        }
        SET_B - RESET_B {
            foreach type {recovery removal} {
                lappend timings [list ${type}_rising CLK [list rise_constraint ${type}_$pin]]
            }
            lappend timings [list min_pulse_width $pin [list fall_constraint [list pulse_${pin}_clk0 pulse_${pin}_clk1]]]
            if {[llength [dict get $facts async]] == 2} {
                set other [expr {$pin eq "SET_B" ? "RESET_B" : "SET_B"}]
                foreach type {setup hold} {
                    lappend timings [list non_seq_${type}_rising $other [list rise_constraint nonseq_${type}_$pin]]
                }
            }
        }
    }
    return $timings
}

# One cell group from the parts of a cell at a corner.
proc char::lib_cell {facts parts area} {
    set cell [dict get $facts cell]
    set indices [dict get $facts indices]
    set transitions [dict get $indices transitions]
    set loads [dict get $indices loads]
    set constraint [dict get $indices constraint]
    set delays [dict get $parts delays]
    set pins [dict get $parts pins]
    set lines [list "    cell (\"$cell\") \{"]

    # leakage in every state
    set total 0.0
    foreach entry [dict get $parts leakage] {
        lassign $entry state q power
        lappend lines "        leakage_power () \{" "            value : [lib_number [expr {$power * 1e9}]];" \
            "            when : \"[lib_when $facts $state $q]\";" "        \}"
        set total [expr {$total + $power}]
    }
    lappend lines "        area : [lib_number $area];" \
        "        cell_leakage_power : [lib_number [expr {$total / [llength [dict get $parts leakage]] * 1e9}]];"
    lappend lines [lib_function $facts]
    foreach {pin type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : \"device_layer\";"
        } else {
            lappend lines "            related_bias_pin : \"$bias\";"
        }
        lappend lines "            voltage_name : \"$pin\";" "        \}"
    }

    # inputs, their capacitance at the middle slew
    set middle [expr {([llength $transitions] + 1) / 2}]
    foreach pin [dict get $facts inputs] {
        set rise [lindex [dict get $pins [list $pin rise] $middle] 0]
        set fall [lindex [dict get $pins [list $pin fall] $middle] 0]
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [lib_number [expr {($rise + $fall) / 2 * 1e12}]];" \
            "            rise_capacitance : [lib_number [expr {$rise * 1e12}]];" \
            "            fall_capacitance : [lib_number [expr {$fall * 1e12}]];" \
            "            clock : \"[expr {$pin eq "CLK" ? "true" : "false"}]\";" \
            "            direction : \"input\";" \
            "            max_transition : [lib_number [expr {$char::max_transition * 1e9}]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            internal_power () \{"
        foreach sense {rise fall} {
            set row {}
            for {set i 1} {$i <= [llength $transitions]} {incr i} {
                lappend row [expr {[lindex [dict get $pins [list $pin $sense] $i] 1] * 1e12}]
            }
            lappend lines [lib_table 16 ${sense}_power power_inputs_1 $transitions "" [list $row]]
        }
        lappend lines "            \}"
        foreach timing [input_timings $facts $pin] {
            lassign $timing type related tables
            lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                "                timing_type : \"$type\";"
            foreach {group names} $tables {
                set rows [constraint_rows $parts $names]
                if {[llength [lindex $rows 0]] == 1} {
                    lappend lines [lib_table 16 $group constraint_3_0_1 $constraint "" [list [concat {*}$rows]]]
                } else {
                    lappend lines [lib_table 16 $group vio_3_3_1 $constraint $constraint $rows]
                }
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # outputs; each output's internal power is the whole energy of its event,
    # as sign-off measures it for each pin
    foreach output [dict get $facts outputs] {
        lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
            "            function : \"[expr {$output eq "Q" ? "IQ" : "IQ_N"}]\";" \
            "            max_capacitance : [lib_number [expr {[lindex $loads end] * 1e12}]];" \
            "            max_transition : [lib_number [expr {$char::max_transition * 1e9}]];" \
            "            power_down_function : \"(!VPWR + VGND)\";" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        foreach related [concat CLK [dict get $facts async]] {
            set senses {}
            foreach key [dict keys $delays] {
                lassign $key from to sense
                if {$from eq $related && $to eq $output} {
                    lappend senses $sense
                }
            }
            set senses [lsort $senses]
            lappend lines "            internal_power () \{" "                related_pin : \"$related\";"
            foreach sense $senses {
                lappend lines [lib_table 16 ${sense}_power power_outputs_1 $transitions $loads \
                    [delay_rows $delays [list $related $output $sense] 3 1e12 $facts]]
            }
            lappend lines "            \}"
            set type [dict get {CLK rising_edge RESET_B clear SET_B preset} $related]
            set unate [expr {$related eq "CLK" ? "non_unate" : \
                ([lindex $senses 0] eq "fall" ? "positive_unate" : "negative_unate")}]
            lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                "                timing_sense : \"$unate\";" "                timing_type : \"$type\";"
            foreach sense $senses {
                set arc [list $related $output $sense]
                lappend lines [lib_table 16 cell_$sense del_1_7_7 $transitions $loads [delay_rows $delays $arc 1 1e9 $facts]] \
                    [lib_table 16 ${sense}_transition del_1_7_7 $transitions $loads [delay_rows $delays $arc 2 1e9 $facts]]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    join $lines \n
}

# The library of one corner around its cell groups.
proc char::lib_library {corner cells} {
    set c [::sim::corner $corner]
    set vdd [dict get $c vdd]
    set temp [lib_number [dict get $c temp]]
    set lines [list "/* Generated by char/char.tcl merge; edit the characteriser, not this file. */" \
        "library (\"ibrel__$corner\") \{" \
        "    technology(\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit(1.0000000000, \"pf\");" \
        "    default_cell_leakage_power : 0.0000000;" \
        "    default_fanout_load : 1.0000000;" \
        "    default_inout_pin_cap : 0.0000000;" \
        "    default_input_pin_cap : 0.0000000;" \
        "    default_output_pin_cap : 0.0000000;" \
        "    default_max_transition : [lib_number [expr {$char::max_transition * 1e9}]];" \
        "    default_leakage_power_density : 0.0000000;" \
        "    default_operating_conditions : \"$corner\";" \
        "    operating_conditions (\"$corner\") \{" \
        "        voltage : [lib_number $vdd];" \
        "        process : 1.0000000;" \
        "        temperature : $temp;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    nom_process : 1.0000000;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : [lib_number $vdd];" \
        "    input_threshold_pct_fall : 50.0000000;" \
        "    input_threshold_pct_rise : 50.0000000;" \
        "    output_threshold_pct_fall : 50.0000000;" \
        "    output_threshold_pct_rise : 50.0000000;" \
        "    slew_derate_from_library : 1.0000000;" \
        "    slew_lower_threshold_pct_fall : 20.0000000;" \
        "    slew_lower_threshold_pct_rise : 20.0000000;" \
        "    slew_upper_threshold_pct_fall : 80.0000000;" \
        "    slew_upper_threshold_pct_rise : 80.0000000;" \
        "    voltage_map(\"VGND\", 0.0000000);" \
        "    voltage_map(\"VNB\", 0.0000000);" \
        "    voltage_map(\"VPB\", [lib_number $vdd]);" \
        "    voltage_map(\"VPWR\", [lib_number $vdd]);" \
        "    power_lut_template (\"power_inputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"power_outputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    lu_table_template (\"constraint_3_0_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        index_1(\"1, 2, 3\");" \
        "    \}" \
        "    lu_table_template (\"del_1_7_7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    lu_table_template (\"vio_3_3_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1(\"1, 2, 3\");" \
        "        index_2(\"1, 2, 3\");" \
        "    \}"]
    lappend lines {*}$cells "\}"
    return "[join $lines \n]\n"
}

# char/liberty.tcl: writes one corner's Liberty file from the jobs' results (SI units), in the
# kit's style (sky130_fd_sc_hd): ns, pF, V, mA, nW, pJ for internal energy; 50% delays, 20-80%
# slews; a latch group and Q's function; 7x7 delay, slew and energy tables; 3x3 setup and hold;
# min_pulse_width; pin capacitance; leakage per state. A clock mux (kind clkmux) has its
# flip-flops and latches, its 7x7 clock and clear arcs and 3x3 setup, hold, recovery and
# removal. No date: the same results give the same file.

source [file join [file dirname [info script]] jobs.tcl]

namespace eval liberty {
    variable NS 1e9
    variable PF 1e12
    variable PJ 1e12
    variable NW 1e9
}

# A figure as the file gives it; anything but a finite number (NaN, Inf, garbled) stops the writer.
proc liberty::number {value} {
    if {![ch::is_number $value]} {
        error "'$value' is not a number"
    }
    return [format %.10f $value]
}

proc liberty::list_of {values scale} {
    set words {}
    foreach value $values {
        lappend words [number [expr {$value * $scale}]]
    }
    return [join $words ", "]
}

# index_N("...") lines and values(...) of a table; rows are a list of lists (or one list), one
# row for each value of index_1 and one value in a row for each of index_2 (of index_1, with one
# index); a table of another shape stops the writer.
proc liberty::table {indent name template indexes rows scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    set n 0
    set sizes {}
    foreach {values unit} $indexes {
        lappend lines "$pad    index_[incr n](\"[list_of $values $unit]\");"
        lappend sizes [llength $values]
    }
    if {[llength $indexes] == 2} {
        set rows [list $rows]
        set sizes [list 1 {*}$sizes]
    }
    set lengths [lmap row $rows {llength $row}]
    if {[llength $rows] != [lindex $sizes 0] || [lsearch -exact -not $lengths [lindex $sizes 1]] >= 0} {
        error "$name ($template) has rows of [join $lengths {, }] values, not [lindex $sizes 0] of [lindex $sizes 1]"
    }
    set texts {}
    foreach row $rows {
        lappend texts "\"[list_of $row $scale]\""
    }
    lappend lines "$pad    values([join $texts ", \\\n$pad        "]);" "$pad\}"
    return [join $lines \n]
}

# The text of a when or function over the latch's D, GATE, Q: "D&!GATE&Q".
proc liberty::state {cell levels} {
    set words {}
    foreach pin [list [dict get $cell data] [dict get $cell enable] [dict get $cell output]] level $levels {
        lappend words [expr {$level ? $pin : "!$pin"}]
    }
    return [join $words &]
}

proc liberty::pg_pins {} {
    return {        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }}
}

# The cell group of a latch: results is {JOB result ...} of its jobs.
proc liberty::latch {name cell area results} {
    variable NS
    variable PF
    variable PJ
    variable NW
    set d [dict get $cell data]
    set g [dict get $cell enable]
    set q [dict get $cell output]
    set slews $jobs::SLEWS
    set loads $jobs::LOADS
    set vio $jobs::CONSTRAINT_SLEWS
    set lines [list "    cell (\"$name\") \{"]
    set states [lmap entry [dict get $results leakage states] {lindex $entry 0}]
    if {[lsort $states] ne [lsort [jobs::states]]} {
        error "the leakage is of the states {[join $states {, }]}, not the [llength [jobs::states]] of a latch, each once"
    }
    set total {}
    foreach entry [dict get $results leakage states] {
        lassign $entry levels watts
        lappend total $watts
        lappend lines "        leakage_power () \{" "            value : [number [expr {$watts * $NW}]];" \
            "            when : \"[state $cell $levels]\";" "        \}"
    }
    lappend lines "        area : [number $area];" \
        "        cell_footprint : \"[regsub {_[0-9]+$} $name {}]\";" \
        "        cell_leakage_power : [number [expr {[jobs::mean $total] * $NW}]];" \
        "        latch (\"IQ\",\"IQ_N\") \{" "            data_in : \"$d\";" "            enable : \"$g\";" "        \}" \
        [pg_pins]
    set inputs [dict get $results inputs]
    foreach pin [list $d $g] {
        lassign [dict get $inputs capacitance $pin] all rise fall
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [number [expr {$all * $PF}]];" \
            "            clock : \"[expr {$pin eq $g ? {true} : {false}}]\";" \
            "            direction : \"input\";" \
            "            fall_capacitance : [number [expr {$fall * $PF}]];" \
            "            internal_power () \{" \
            [table 16 fall_power power_inputs_1 [list $slews $NS] [dict get $inputs fall_power $pin] $PJ] \
            [table 16 rise_power power_inputs_1 [list $slews $NS] [dict get $inputs rise_power $pin] $PJ] \
            "            \}" \
            "            max_transition : [number 1.5];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [number [expr {$rise * $PF}]];"
        if {$pin eq $d} {
            foreach kind {setup hold} {
                set found [dict get $results ${kind}_$d]
                lappend lines "            timing () \{" \
                    [table 16 fall_constraint vio_3_3_1 [list $vio $NS $vio $NS] [dict get $found fall] $NS] \
                    "                related_pin : \"$g\";" \
                    [table 16 rise_constraint vio_3_3_1 [list $vio $NS $vio $NS] [dict get $found rise] $NS] \
                    "                timing_type : \"${kind}_falling\";" \
                    "            \}"
            }
        } else {
            lappend lines "            timing () \{" \
                "                related_output_pin : \"$q\";" \
                "                related_pin : \"$g\";" \
                [table 16 rise_constraint constraint_3_0_1 [list $vio $NS] [dict get $results pulse_$g high] $NS] \
                "                timing_type : \"min_pulse_width\";" \
                "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "        pin (\"$q\") \{" "            direction : \"output\";" "            function : \"IQ\";"
    lappend lines {*}[output_power [list $g $d] $results $slews $loads]
    foreach pin [list $d $g] sense {positive_unate non_unate} type {combinational rising_edge} {
        set found [dict get $results delay_$pin]
        lappend lines "            timing () \{"
        foreach key {cell_fall cell_rise fall_transition} {
            lappend lines [table 16 $key del_1_7_7 [list $slews $NS $loads $PF] [dict get $found $key] $NS]
        }
        lappend lines "                related_pin : \"$pin\";" \
            [table 16 rise_transition del_1_7_7 [list $slews $NS $loads $PF] [dict get $found rise_transition] $NS] \
            "                timing_sense : \"$sense\";" \
            "                timing_type : \"$type\";" \
            "            \}"
    }
    lappend lines "        \}" "    \}"
    return [join $lines \n]
}

# The lines of an output pin's internal_power groups, one for each pin of related (from the
# results of its job delay_PIN), then its limits and supply pins.
proc liberty::output_power {related results slews loads} {
    variable NS
    variable PF
    variable PJ
    set lines {}
    foreach pin $related {
        set found [dict get $results delay_$pin]
        lappend lines "            internal_power () \{" \
            [table 16 fall_power power_outputs_1 [list $slews $NS $loads $PF] [dict get $found fall_power] $PJ] \
            "                related_pin : \"$pin\";" \
            [table 16 rise_power power_outputs_1 [list $slews $NS $loads $PF] [dict get $found rise_power] $PJ] \
            "            \}"
    }
    lappend lines "            max_capacitance : [number [expr {[lindex $loads end] * $PF}]];" \
        "            max_transition : [number 1.5];" \
        "            power_down_function : \"(!VPWR + VGND)\";" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";"
    return $lines
}

# An input pin's group of a cell: capacitance, clock or not, internal energy; then the lines of
# its timing groups, if any.
proc liberty::input_pin {pin inputs clock timings} {
    variable NS
    variable PF
    variable PJ
    lassign [dict get $inputs capacitance $pin] all rise fall
    set lines [list "        pin (\"$pin\") \{" \
        "            capacitance : [number [expr {$all * $PF}]];" \
        "            clock : \"[expr {$clock ? {true} : {false}}]\";" \
        "            direction : \"input\";" \
        "            fall_capacitance : [number [expr {$fall * $PF}]];" \
        "            internal_power () \{" \
        [table 16 fall_power power_inputs_1 [list $jobs::SLEWS $NS] [dict get $inputs fall_power $pin] $PJ] \
        [table 16 rise_power power_inputs_1 [list $jobs::SLEWS $NS] [dict get $inputs rise_power $pin] $PJ] \
        "            \}" \
        "            max_transition : [number 1.5];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";" \
        "            rise_capacitance : [number [expr {$rise * $PF}]];" {*}$timings "        \}"]
    return [join $lines \n]
}

# The when of a clock mux's leakage state: the level of each input pin.
proc liberty::mux_when {cell levels} {
    set words {}
    foreach pin [jobs::input_pins $cell] {
        lappend words [expr {[dict get $levels $pin] ? $pin : "!$pin"}]
    }
    return [join $words &]
}

# The cell group of a glitch-free clock mux (kind clkmux): results is {JOB result ...} of its
# jobs. Its state is that of the schematic's stored nodes: flip-flops IS0 and IS1 (the
# synchronisers s0 s1), latches IE0 and IE1 (the enables e0 e1) and ISL (the frozen select sl).
proc liberty::clkmux {name cell area results} {
    variable NS
    variable PF
    variable PJ
    variable NW
    lassign [dict get $cell clocks] c0 c1
    set s [dict get $cell select]
    set r [dict get $cell reset]
    set x [dict get $cell output]
    set slews $jobs::SLEWS
    set loads $jobs::LOADS
    set vio $jobs::CONSTRAINT_SLEWS
    set lines [list "    cell (\"$name\") \{"]
    set states [lmap entry [dict get $results leakage states] {lindex $entry 0}]
    set wanted [dict keys [dict get $cell nodes]]
    if {[lsort $states] ne [lsort $wanted]} {
        error "the leakage is of the states {[join $states {, }]}, not {[join $wanted {, }]}, each once"
    }
    set total {}
    foreach entry [dict get $results leakage states] {
        lassign $entry state watts
        lappend total $watts
        lappend lines "        leakage_power () \{" "            value : [number [expr {$watts * $NW}]];" \
            "            when : \"[mux_when $cell [dict get $cell nodes $state]]\";" "        \}"
    }
    lappend lines "        area : [number $area];" \
        "        cell_footprint : \"[regsub {_[0-9]+$} $name {}]\";" \
        "        cell_leakage_power : [number [expr {[jobs::mean $total] * $NW}]];" \
        [pg_pins]
    foreach pin {IS0 IS1 IE0 IE1 ISL} {
        lappend lines "        pin (\"$pin\") \{" "            direction : \"internal\";" \
            "            internal_node : \"$pin\";" "        \}"
    }
    lappend lines \
        "        ff (\"IS0\",\"IS0N\") \{" "            clear : \"!$r\";" "            clocked_on : \"$c0\";" \
        "            next_state : \"!ISL & !IE1 & !IS1\";" "        \}" \
        "        ff (\"IS1\",\"IS1N\") \{" "            clear : \"!$r\";" "            clocked_on : \"$c1\";" \
        "            next_state : \"ISL & !IE0 & !IS0\";" "        \}" \
        "        latch (\"IE0\",\"IE0N\") \{" "            clear : \"!$r\";" "            data_in : \"IS0\";" \
        "            enable : \"!$c0\";" "        \}" \
        "        latch (\"IE1\",\"IE1N\") \{" "            clear : \"!$r\";" "            data_in : \"IS1\";" \
        "            enable : \"!$c1\";" "        \}" \
        "        latch (\"ISL\",\"ISLN\") \{" "            data_in : \"$s\";" \
        "            enable : \"(IS0 & IE0) | (IS1 & IE1) | !$r\";" "        \}"
    set inputs [dict get $results inputs]
    foreach clock [list $c0 $c1] {
        lappend lines [input_pin $clock $inputs 1 {}]
    }
    # The select's and the reset's constraints: against each clock's rising edge, one table, of
    # the edge that the job raced (rise or fall).
    foreach pin [list $s $r] kinds {{setup hold} {recovery removal}} {
        set timings {}
        foreach kind $kinds {
            foreach clock [list $c0 $c1] {
                lassign [dict get $results ${kind}_${pin}_$clock] edge found
                if {$edge ni {rise fall}} {
                    error "${kind}_${pin}_$clock is a table of edge '$edge', not rise or fall"
                }
                lappend timings "            timing () \{" \
                    [table 16 ${edge}_constraint vio_3_3_1 [list $vio $NS $vio $NS] $found $NS] \
                    "                related_pin : \"$clock\";" \
                    "                timing_type : \"${kind}_rising\";" \
                    "            \}"
            }
        }
        lappend lines [input_pin $pin $inputs 0 $timings]
    }
    lappend lines "        pin (\"$x\") \{" "            direction : \"output\";" \
        "            function : \"($c0 & IE0) | ($c1 & IE1)\";"
    lappend lines {*}[output_power [list $c0 $c1] $results $slews $loads]
    foreach clock [list $c0 $c1] {
        set found [dict get $results delay_$clock]
        lappend lines "            timing () \{"
        foreach key {cell_fall cell_rise fall_transition} {
            lappend lines [table 16 $key del_1_7_7 [list $slews $NS $loads $PF] [dict get $found $key] $NS]
        }
        lappend lines "                related_pin : \"$clock\";" \
            [table 16 rise_transition del_1_7_7 [list $slews $NS $loads $PF] [dict get $found rise_transition] $NS] \
            "                timing_sense : \"positive_unate\";" \
            "                timing_type : \"combinational\";" \
            "            \}"
    }
    set found [dict get $results clear_$r]
    lappend lines "            timing () \{" \
        [table 16 cell_fall del_1_7_7 [list $slews $NS $loads $PF] [dict get $found cell_fall] $NS] \
        [table 16 fall_transition del_1_7_7 [list $slews $NS $loads $PF] [dict get $found fall_transition] $NS] \
        "                related_pin : \"$r\";" \
        "                timing_sense : \"positive_unate\";" \
        "                timing_type : \"clear\";" \
        "            \}"
    lappend lines "        \}" "    \}"
    return [join $lines \n]
}

# The library's header, in the kit's order: units, operating conditions, templates, voltages,
# thresholds. Its group stays open (@OPEN@ stands for its brace, which would unbalance the text).
proc liberty::header {library corner} {
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set text [string map [list @OPEN@ "\{" @LIB@ $library @CORNER@ [dict get $corner name] @VDD@ $vdd @TEMP@ $temp] {library ("@LIB@") @OPEN@
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "@CORNER@";
    operating_conditions ("@CORNER@") {
        voltage : @VDD@;
        process : 1.0000000000;
        temperature : @TEMP@;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", @VDD@);
    voltage_map("VPWR", @VDD@);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : @TEMP@;
    nom_voltage : @VDD@;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;}]
    return $text
}

# Lines of the header's comment from a text, each at most 96 characters, indented by three.
proc liberty::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 93} {
            lappend lines "   $line"
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines "   $line"
    }
    return $lines
}

# The whole file: a comment naming its generator and the command, the header, the cells.
# cells is {NAME {description area results} ...}; schematic 1 for cells characterised on their
# schematics (char/char.tcl --schematic).
proc liberty::text {corner cells command {schematic 0}} {
    set library ixsafe__[dict get $corner name]
    set kinds {}
    foreach {name entry} $cells {
        lappend kinds [dict get [lindex $entry 0] kind]
    }
    set lines [list "/* $library: the ixsafeclock cells at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C." \
        "   Generated by char/ (char/char.tcl), with: $command"]
    if {$schematic} {
        lappend lines \
            "   Do not edit: run it again (make schematic-lib). Simulated with ngspice on the schematics" \
            "   cells/FUNC/CELL.cdl (their M lines as X lines), with no layout and no parasitics, and the" \
            "   kit's combined models, section [dict get $corner process]." \
            {*}[wrap "area: $config::AREA_TEXT."]
    } else {
        lappend lines \
            "   Do not edit: run it again (make lib). Simulated with ngspice on the netlists of" \
            "   'signoff extract signoff/ixsafe.toml CELL' and the kit's combined models, section [dict get $corner process]."
    }
    lappend lines "   Input edges are straight ramps (0-100% = slew / 0.6); delays 50% to 50%, slews 20% to 80%."
    if {"latch" in $kinds} {
        lappend lines \
            "   setup_falling: the earliest data edge before the enable falls at which the delay of Q has" \
            "   pushed out by at most 10%; hold_falling: the earliest data edge after it at which Q moves" \
            "   by at most 10% of the swing; min_pulse_width: the shortest enable pulse that writes" \
            "   either level with at most 10% push-out. Each by 8 bisection steps, on the safe side."
    }
    if {"clkmux" in $kinds} {
        lappend lines \
            "   Clock mux: each side enabled by the reset's release and its clock's rising and falling" \
            "   edges, the other clock low. setup_rising and recovery_rising: the latest edge of the select" \
            "   (rising against A0 while settled on A0, falling against A1 while settled on A1) or of the" \
            "   reset's release before the clock rises at which the side's synchroniser (s0, s1) switches" \
            "   at this edge with at most 10% push-out of its clock-to-s delay; hold_rising and" \
            "   removal_rising: the earliest such edge after it at which s moves by at most 10% of the" \
            "   swing. Each by 8 bisection steps, on the safe side. clear: X falling from RESET_B falling" \
            "   while side 0 is enabled and A0 high."
    }
    lappend lines \
        "   internal_power: the supply's energy less 1/2 C V^2 of the load for each output edge;" \
        "   the supply's energy for input edges that switch no output. Leakage at gmin 1e-15. */" \
        [header $library $corner]
    foreach {name entry} $cells {
        lassign $entry cell area results
        if {[dict get $cell kind] ni {latch clkmux}} {
            error "liberty: $name is of kind [dict get $cell kind], which the writer does not know"
        }
        if {[catch {[dict get $cell kind] $name $cell $area $results} group]} {
            error "liberty: $name at [dict get $corner name]: $group"
        }
        lappend lines "" $group
    }
    lappend lines "\}"
    return [join $lines \n]
}

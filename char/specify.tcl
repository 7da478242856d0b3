# char/specify.tcl: fills the specify region of each cell's Verilog model from a Liberty file.
#
#   tclsh char/specify.tcl LIB.lib CELL ...    (no CELL: the [library] cells of signoff/ixsafe.toml)
#   make verilog runs: tclsh char/specify.tcl build/lib/ixsafe__tt_025C_1v80.lib CELL ...
#
# Run from the project's root. For each cell it reads cells/*/CELL.v (exactly one must match),
# replaces the lines between its two marker lines
#     // ---- BEGIN specify (generated) ----
#     // ---- END specify (generated) ----
# (each alone on its line, once) with a block made from the cell's timing groups in LIB, and
# writes the model to build/verilog/CELL.v. Everything outside the markers is copied unchanged,
# so a model that already holds a generated block gets the same file again.
#
# The block, in the style of the kit's sky130_fd_sc_hd__dlxtp_1 model:
#   combinational            ( D => Q ) = ( rise , fall ) from cell_rise and cell_fall, or one
#                            value where the arc has one of them
#   rising_edge/falling_edge ( posedge GATE => ( Q +: D ) ) for an output that is the state of a
#                            latch whose data_in is one pin, ( Q : D ) for its inverse; else the
#                            kit's flip-flop form ( posedge CLK => ( Q : CLK ) )
#   clear, preset            ( negedge RESET_B => ( Q +: RESET_B ) ), as the kit's dfrtp_1: the
#                            edge from the type and timing_sense (clear positive_unate: negedge;
#                            clear negative_unate: posedge; preset positive_unate: posedge; preset
#                            negative_unate: negedge), +: for positive_unate, : for negative_unate
#   setup_*, hold_*          $setuphold ( negedge GATE , posedge D , SETUP , HOLD , notifier ,
#                            awake , awake ): rise_constraint for posedge D, fall_constraint for
#                            negedge D; $setup or $hold alone where the Liberty has only one
#   recovery_*, removal_*    $recrem ( posedge RESET_B , posedge CLK , RECOVERY , REMOVAL ,
#                            notifier , awake , awake ), as the kit's dfrtp_1: rise_constraint for
#                            posedge RESET_B, fall_constraint for negedge; $recovery or $removal
#                            ( posedge RESET_B &&& awake , posedge CLK &&& awake , LIMIT ,
#                            notifier ) alone where the Liberty has only one
#   min_pulse_width          $width ( posedge GATE &&& awake , W , 0 , notifier ) from
#                            rise_constraint, negedge from fall_constraint; also from a pin's
#                            min_pulse_width_high (posedge) and min_pulse_width_low (negedge)
# With any check, the block declares notifier and awake (VPWR is 1) as the kit does.
# Unlike the kit, paths have no +=> or -=> and no -: data source: Yosys 0.69's read_verilog
# (without -specify) stops on them, and the models are read by Yosys (tests/test_dlhr_model.py).
#
# Table entry used: a delay is the entry at the smallest input slew and the second-smallest load
# (the only load of a one-load table); a setup, hold or pulse width the entry at the smallest slew
# of each pin. Where several timing groups (other `when`) give one path or check, the largest
# entry. Values are converted to the model's `timescale unit and written as they are, negative
# limits too; one value each, not min:typ:max. Each is checked to lie within its table's range.
#
# Pin names: a pin or related_pin must be a plain Verilog name ([A-Za-z_][A-Za-z0-9_]*) and a
# port of the model, that is a name in one of its input, output or inout declarations (comments
# left out), compared as a string: a related_pin "GAT." is refused by name, never taken for GATE.
#
# Exits 1, after a line starting "specify.tcl: ERROR" that names the file and the cell, when a
# file is missing, the Liberty cannot be parsed, the cell is not in it, a table cannot be read,
# a timing type or template variable is not one of those above, a clear or preset arc has no
# timing_sense positive_unate or negative_unate, a path comes from a clear or preset arc and
# from an edge arc or from clear or preset arcs of both senses, a pin name is not a plain
# Verilog name or not a port of the model, the model has no `timescale, not exactly one pair of
# markers, or (with checks) no VPWR or a declaration of notifier or awake outside the markers,
# or the cell gives no path delay. Stops at the first such cell; build/verilog/CELL.v of a failed
# cell is removed, never left empty. A usage error (no LIB, a LIB not named *.lib, a CELL that is
# not a name of letters, digits and _) exits 1 after "specify.tcl: ERROR: usage: ..." before
# anything is deleted.

set begin_marker {// ---- BEGIN specify (generated) ----}
set end_marker   {// ---- END specify (generated) ----}
set config       signoff/ixsafe.toml

proc read_text {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# ---- Liberty reader: char/libread.tcl (lib::parse, lib::children, lib::attr).

source [file join [file dirname [file normalize [info script]]] libread.tcl]

# ---- Tables

# Numbers of an index or values attribute: its strings split at commas.
proc numbers {where what strings} {
    set out {}
    foreach s $strings {
        foreach w [split [string map {, " "} $s]] {
            if {$w eq ""} continue
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $w]} {
                error "$where: cannot read $what: '$w' is not a number"
            }
            lappend out [expr {double($w)}]
        }
    }
    if {![llength $out]} { error "$where: cannot read $what: it holds no number" }
    return $out
}

proc position_of_smallest {values} {
    return [lsearch -exact -real $values [tcl::mathfunc::min {*}$values]]
}

# Position of the second-smallest value, or of the only one.
proc position_of_second {values} {
    set order [lsort -real -indices $values]
    return [lindex $order [expr {[llength $order] > 1 ? 1 : 0}]]
}

# The entry of table group TG that the rules at the top pick:
# {value V min LO max HI at {variable index ...}}.
proc table_entry {where tg} {
    global templates
    set type [dict get $tg type]
    set template [lindex [dict get $tg args] 0]
    set where "$where: $type ($template)"
    set vars {}
    set axes {}
    if {$template ne "scalar"} {
        if {![dict exists $templates $template]} { error "$where: no lu_table_template $template in the library" }
        set t [dict get $templates $template]
        foreach i {1 2 3} {
            if {![dict exists $t attrs variable_$i]} break
            if {[dict exists $tg complex index_$i]} {
                set index [dict get $tg complex index_$i]
            } elseif {[dict exists $t complex index_$i]} {
                set index [dict get $t complex index_$i]
            } else {
                error "$where: no index_$i in the table or its template"
            }
            lappend vars [dict get $t attrs variable_$i]
            lappend axes [numbers $where index_$i $index]
        }
        if {![llength $vars]} { error "$where: template $template has no variable_1" }
    }
    if {![dict exists $tg complex values]} { error "$where: no values" }
    set strings [dict get $tg complex values]
    set values [numbers $where values $strings]
    set shape [lmap a $axes { llength $a }]
    set count [expr [join [concat 1 $shape] *]]
    if {[llength $values] != $count} {
        error "$where: cannot read values: [llength $values] numbers for a [join [concat $shape] { by }] table"
    }
    if {[llength $shape] == 2 && [llength $strings] > 1} {
        if {[llength $strings] != [lindex $shape 0]} {
            error "$where: cannot read values: [llength $strings] rows for index_1 of [lindex $shape 0]"
        }
        foreach row $strings {
            if {[llength [numbers $where values [list $row]]] != [lindex $shape 1]} {
                error "$where: cannot read values: a row of other than [lindex $shape 1] numbers"
            }
        }
    }
    set flat 0
    set at {}
    foreach var $vars index $axes {
        switch -- $var {
            input_net_transition - related_pin_transition - constrained_pin_transition {
                set k [position_of_smallest $index]
            }
            total_output_net_capacitance { set k [position_of_second $index] }
            default { error "$where: template variable $var is not one that char/specify.tcl reads" }
        }
        set flat [expr {$flat * [llength $index] + $k}]
        lappend at $var [lindex $index $k]
    }
    return [dict create value [lindex $values $flat] min [tcl::mathfunc::min {*}$values] \
                max [tcl::mathfunc::max {*}$values] at $at]
}

# ---- Units

proc seconds {text} {
    if {![regexp {^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$} $text -> n u]} { return "" }
    return [expr {$n * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $u]}]
}

# ---- One cell

# Adds entry E to the list under KEY in the dict variable VAR.
proc add {var key e} {
    upvar 1 $var d
    dict lappend d $key $e
}

# The largest of the entries, as Verilog text, checked against its own table's range.
proc largest {where entries} {
    global factor
    set best [lindex [lsort -real -decreasing -index 1 $entries] 0]
    set v [dict get $best value]
    if {$factor != 1.0} { set v [expr {$v * $factor}] }
    set lo [expr {[dict get $best min] * $factor}]
    set hi [expr {[dict get $best max] * $factor}]
    if {$v < $lo || $v > $hi} { error "$where: $v lies outside its table's $lo to $hi" }
    return $v
}

proc identifier {where name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "$where: pin '$name' is not a plain Verilog name" }
    return $name
}

proc find_cell {libfile library cell} {
    set found [lmap g [lib::children $library cell] {
        if {[lindex [dict get $g args] 0] ne $cell} continue; set g }]
    if {![llength $found]} { error "$libfile: no cell $cell in the Liberty" }
    return [lindex $found 0]
}

# The lines of the generated block (without indent) for cell CELL of the library.
proc specify_lines {libfile library cell model source unit} {
    set where "$libfile: cell $cell"
    set group [find_cell $libfile $library $cell]
    foreach kind {bus bundle ff_bank latch_bank} {
        if {[llength [lib::children $group $kind]]} { error "$where: has a $kind group, which char/specify.tcl does not read" }
    }

    # A latch's state names and data pin, for the ( Q +: D ) form.
    set latch {}
    set latches [lib::children $group latch]
    if {[llength $latches] == 1 && ![llength [lib::children $group ff]]} {
        set l [lindex $latches 0]
        set data [string trim [lib::attr $l data_in]]
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $data]} { set latch [list [dict get $l args] $data] }
    }

    set paths [dict create]
    set async [dict create]  ;# {related pin edge} of a clear or preset path: its +: or :
    set edged [dict create]  ;# {related pin edge} of a rising_edge or falling_edge path
    set checks [dict create]
    set widths [dict create]
    set pins {}
    foreach pin [lib::children $group pin] {
        foreach name [dict get $pin args] {
            set name [identifier $where $name]
            lappend pins $name
            set pwhere "$where: pin $name"
            foreach {attr edge} {min_pulse_width_high posedge min_pulse_width_low negedge} {
                set w [lib::attr $pin $attr]
                if {$w eq ""} continue
                set v [lindex [numbers $pwhere $attr [list $w]] 0]
                add widths [list $name $edge] [dict create value $v min $v max $v at {}]
            }
            foreach timing [lib::children $pin timing] {
                set type [lib::attr $timing timing_type combinational]
                set related [split [string trim [lib::attr $timing related_pin]]]
                set related [lsearch -all -inline -not -exact $related {}]
                if {![llength $related]} { error "$pwhere: a timing group ($type) has no related_pin" }
                set tables [dict create]
                foreach tg [dict get $timing groups] { dict set tables [dict get $tg type] $tg }
                foreach r $related {
                    set r [identifier $pwhere $r]
                    set twhere "$pwhere: timing (related_pin $r, $type)"
                    switch -- $type {
                        combinational - combinational_rise - combinational_fall -
                        rising_edge - falling_edge {
                            set edge [dict get {combinational "" combinational_rise "" combinational_fall ""
                                                rising_edge posedge falling_edge negedge} $type]
                            set key [list $r $name $edge]
                            set got 0
                            foreach {table side} {cell_rise rise cell_fall fall} {
                                if {![dict exists $tables $table]} continue
                                add paths [list {*}$key $side] [table_entry $twhere [dict get $tables $table]]
                                incr got
                            }
                            if {!$got} { error "$twhere: no cell_rise or cell_fall" }
                            if {$edge ne ""} { dict set edged $key 1 }
                        }
                        clear - preset {
                            set sense [string trim [lib::attr $timing timing_sense]]
                            if {$sense ni {positive_unate negative_unate}} {
                                error "$twhere: timing_sense '$sense': a $type arc needs positive_unate or negative_unate"
                            }
                            set edge [dict get {clear,positive_unate negedge clear,negative_unate posedge
                                                preset,positive_unate posedge preset,negative_unate negedge} $type,$sense]
                            set key [list $r $name $edge]
                            set polarity [expr {$sense eq "positive_unate" ? "+:" : ":"}]
                            if {[dict exists $async $key] && [dict get $async $key] ne $polarity} {
                                error "$twhere: the path from $edge $r to $name has clear or preset arcs of both timing senses"
                            }
                            dict set async $key $polarity
                            set got 0
                            foreach {table side} {cell_rise rise cell_fall fall} {
                                if {![dict exists $tables $table]} continue
                                add paths [list {*}$key $side] [table_entry $twhere [dict get $tables $table]]
                                incr got
                            }
                            if {!$got} { error "$twhere: no cell_rise or cell_fall" }
                        }
                        setup_rising - setup_falling - hold_rising - hold_falling -
                        recovery_rising - recovery_falling - removal_rising - removal_falling {
                            lassign [split $type _] kind clock_edge
                            set clock_edge [dict get {rising posedge falling negedge} $clock_edge]
                            set got 0
                            foreach {table data_edge} {rise_constraint posedge fall_constraint negedge} {
                                if {![dict exists $tables $table]} continue
                                add checks [list $r $clock_edge $name $data_edge $kind] \
                                    [table_entry $twhere [dict get $tables $table]]
                                incr got
                            }
                            if {!$got} { error "$twhere: no rise_constraint or fall_constraint" }
                        }
                        min_pulse_width {
                            set got 0
                            foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
                                if {![dict exists $tables $table]} continue
                                add widths [list $r $edge] [table_entry $twhere [dict get $tables $table]]
                                incr got
                            }
                            if {!$got} { error "$twhere: no rise_constraint or fall_constraint" }
                        }
                        default {
                            error "$twhere: timing_type $type is not one that char/specify.tcl writes"
                        }
                    }
                }
            }
        }
    }

    # Every pin named must be a port of the model: a name in one of its input, output or inout
    # declarations (comments left out), compared as a string, never as a pattern.
    set code [regsub -all {//[^\n]*} [regsub -all {/\*.*?\*/} $source { }] { }]
    set ports {}
    foreach decl [regexp -all -inline {\m(?:input|output|inout)\M[^;]*} $code] {
        foreach w [regexp -all -inline {\m[A-Za-z_][A-Za-z0-9_]*\M} $decl] {
            if {$w ni {input output inout wire reg signed}} { lappend ports $w }
        }
    }
    set used {}
    foreach key [dict keys $paths] { lappend used {*}[lrange $key 0 1] }
    foreach key [dict keys $checks] { lappend used [lindex $key 0] [lindex $key 2] }
    foreach key [dict keys $widths] { lappend used [lindex $key 0] }
    foreach p [lsort -unique $used] {
        if {$p ni $ports} { error "$where: pin $p is not a port of $model" }
    }
    if {![dict size $paths]} { error "$where: no combinational or edge timing group, so no path delay" }

    set lines {}
    set path_lines {}
    set done {}
    dict for {key entries} $paths {
        lassign $key r p edge
        if {[list $r $p $edge] in $done} continue
        lappend done [list $r $p $edge]
        set pwhere "$where: path $r to $p"
        foreach side {rise fall} {
            set $side ""
            if {[dict exists $paths [list $r $p $edge $side]]} {
                set $side [largest "$pwhere, cell_$side" [dict get $paths [list $r $p $edge $side]]]
            }
        }
        if {[dict exists $async [list $r $p $edge]]} {
            if {[dict exists $edged [list $r $p $edge]]} {
                error "$pwhere: $edge $r has a clear or preset arc and a $edge arc"
            }
            set head "( $edge $r => ( $p [dict get $async [list $r $p $edge]] $r ) )"
        } elseif {$edge eq ""} {
            set head "( $r => $p )"
        } else {
            set head "( $edge $r => ( $p : $r ) )"
            if {[llength $latch]} {
                lassign $latch names data
                set function [regsub -all {[ ()]} [lib::attr [lindex [lmap g [lib::children $group pin] {
                    if {$p ni [dict get $g args]} continue; set g }] 0] function] {}]
                if {$function eq [lindex $names 0]} {
                    set head "( $edge $r => ( $p +: $data ) )"
                } elseif {$function ne "" && $function in [list [lindex $names 1] "![lindex $names 0]" "[lindex $names 0]'"]} {
                    set head "( $edge $r => ( $p : $data ) )"
                }
            }
        }
        if {$rise ne "" && $fall ne ""} {
            lappend path_lines "$head = ( $rise , $fall ) ;  // delays are tris , tfall"
        } elseif {$rise ne ""} {
            lappend path_lines "$head = ( $rise ) ;  // delay is tris"
        } else {
            lappend path_lines "$head = ( $fall ) ;  // delay is tfall"
        }
    }
    set check_lines {}
    dict for {key entries} $widths {
        lassign $key p edge
        set w [largest "$where: pulse width of $edge $p" $entries]
        lappend check_lines "\$width ( $edge $p &&& awake , $w , 0 , notifier ) ;"
    }
    # One line for each pin pair and edges: setup with hold, recovery with removal.
    set done {}
    set recrem 0
    dict for {key entries} $checks {
        lassign $key clock clock_edge data data_edge kind
        set pair [list $clock $clock_edge $data $data_edge]
        set kinds [expr {$kind in {setup hold} ? {setup hold} : {recovery removal}}]
        if {[list $pair $kinds] in $done} continue
        lappend done [list $pair $kinds]
        set cwhere "$where: $data_edge $data to $clock_edge $clock"
        set limit [dict create]
        foreach kind $kinds {
            if {[dict exists $checks [list {*}$pair $kind]]} {
                dict set limit $kind [largest "$cwhere, $kind" [dict get $checks [list {*}$pair $kind]]]
            }
        }
        if {[dict exists $limit setup] && [dict exists $limit hold]} {
            lappend check_lines "\$setuphold ( $clock_edge $clock , $data_edge $data , [dict get $limit setup] , [dict get $limit hold] , notifier , awake , awake ) ;"
        } elseif {[dict exists $limit recovery] && [dict exists $limit removal]} {
            # the asynchronous pin first, the clock second, as in the kit's models
            lappend check_lines "\$recrem ( $data_edge $data , $clock_edge $clock , [dict get $limit recovery] , [dict get $limit removal] , notifier , awake , awake ) ;"
        } elseif {[dict exists $limit hold]} {
            lappend check_lines "\$hold ( $clock_edge $clock &&& awake , $data_edge $data &&& awake , [dict get $limit hold] , notifier ) ;"
        } else {
            # $setup, $recovery or $removal alone: the data or asynchronous pin first
            set kind [lindex [dict keys $limit] 0]
            lappend check_lines "\$$kind ( $data_edge $data &&& awake , $clock_edge $clock &&& awake , [dict get $limit $kind] , notifier ) ;"
        }
        if {[lindex $kinds 0] eq "recovery"} { set recrem 1 }
    }

    lappend lines \
        "// Generated by char/specify.tcl (make verilog) from cell $cell of the Liberty file" \
        "//   $libfile. Do not edit between the markers." \
        "// Times in units of $unit (`timescale), one value each. A path delay is its cell_rise (tris)" \
        "// or cell_fall (tfall) entry at the smallest input slew and the second-smallest load; a" \
        "// setup, hold or \$width its rise_constraint (posedge) or fall_constraint (negedge) entry at" \
        "// the smallest slew of each pin; of several timing groups of one path or check, the largest."
    if {$recrem} {
        lappend lines "// A recovery or removal limit likewise: its posedge or negedge is the asynchronous pin's."
    }
    if {[llength $check_lines]} {
        foreach name {awake notifier} {
            if {[regexp "\\m(wire|reg)\\M\[^;\]*\\m$name\\M" $source]} {
                error "$model: cell $cell: declares $name outside the markers, where the block declares it"
            }
        }
        if {![regexp {\mVPWR\M} $source]} { error "$model: cell $cell: has no VPWR, which the block's awake reads" }
        if {![regexp {\mnotifier\M} $source]} {
            lappend lines "// A violated check toggles notifier, which nothing outside this block reads."
        }
        lappend lines \
            "wire awake    ;" \
            "reg  notifier ;" \
            "assign awake = ( VPWR === 1'b1 ) ;"
    }
    lappend lines "specify"
    foreach l [concat $path_lines $check_lines] { lappend lines "    $l" }
    lappend lines "endspecify"
    return $lines
}

# Writes build/verilog/CELL.v: cells/*/CELL.v with its marked region filled.
proc fill_cell {libfile library cell} {
    global begin_marker end_marker factor lib_seconds
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} { error "bad cell name '$cell'" }
    set out build/verilog/$cell.v
    file delete -force $out
    find_cell $libfile $library $cell
    set found [glob -nocomplain -types f cells/*/$cell.v]
    if {[llength $found] != 1} {
        error "cells/*/$cell.v: expected one model for cell $cell in [pwd], found [llength $found]"
    }
    set model [lindex $found 0]
    set source [read_text $model]

    set lines [split $source \n]
    set trimmed [lmap l $lines { string trim $l }]
    set b [lsearch -all -exact $trimmed $begin_marker]
    set e [lsearch -all -exact $trimmed $end_marker]
    if {[llength $b] != 1 || [llength $e] != 1 || $b >= $e} {
        error "$model: cell $cell: expected one line '$begin_marker' and, after it, one line\
               '$end_marker'; found [llength $b] and [llength $e]"
    }
    set outside [join [concat [lrange $lines 0 $b] [lrange $lines $e end]] \n]
    if {![regexp -indices -line {^\s*module\s} $source at]} { error "$model: cell $cell: no module" }
    set head [string range $source 0 [lindex $at 0]]
    set scales [regexp -all -inline {`timescale\s+([0-9]+\s*[munpf]?s)\s*/} $head]
    if {![llength $scales]} { error "$model: cell $cell: no `timescale before its module" }
    set unit_text [string map {" " ""} [lindex $scales end]]
    set unit [seconds $unit_text]
    if {$unit eq ""} { error "$model: cell $cell: cannot read `timescale [lindex $scales end]" }
    set factor [expr {$lib_seconds / $unit}]
    if {abs($factor - 1.0) < 1e-12} { set factor 1.0 }

    set indent [lindex [regexp -inline {^\s*} [lindex $lines $b]] 0]
    set block [lmap l [specify_lines $libfile $library $cell $model $outside $unit_text] {
        expr {$l eq "" ? "" : "$indent$l"} }]
    set text [join [concat [lrange $lines 0 $b] $block [lrange $lines $e end]] \n]
    file mkdir build/verilog
    set fd [open $out w]
    fconfigure $fd -translation lf
    puts -nonewline $fd $text
    close $fd
    puts "specify.tcl: $cell: wrote $out from $model and $libfile"
}

# The [library] cells of the sign-off configuration.
proc configured_cells {} {
    global config
    set in 0
    set body {}
    foreach line [split [read_text $config] \n] {
        if {[regexp {^\s*\[} $line]} { set in [regexp {^\s*\[library\]\s*(#.*)?$} $line]; continue }
        if {$in} { append body [regsub {#.*$} $line {}] \n }
    }
    if {![regexp {(?:^|\n)\s*cells\s*=\s*\[([^\]]*)\]} $body -> list]} {
        error "$config: no cells = \[...\] under \[library\]"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} [string map {\" " "} $list]]
}

proc main {argv} {
    global templates lib_seconds config
    # A usage error stops the script before it deletes anything.
    set usage "usage: tclsh char/specify.tcl LIB.lib \[CELL ...\]"
    if {![llength $argv]} { error "$usage (no LIB given)" }
    set libfile [lindex $argv 0]
    if {![string match *.lib $libfile]} { error "$usage ('$libfile' is not a .lib file)" }
    foreach cell [lrange $argv 1 end] {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} { error "$usage ('$cell' is not a cell name)" }
    }
    set cells [lrange $argv 1 end]
    if {![llength $cells]} { set cells [configured_cells] }
    if {![llength $cells]} { error "no cell named: give cells after LIB or in $config" }
    foreach cell $cells { file delete -force build/verilog/$cell.v }
    if {![file isfile $libfile]} { error "$libfile: no such Liberty file (cells: [join $cells { }])" }
    if {[catch { lib::parse $libfile } library]} { error "$library (cells: [join $cells { }])" }
    set templates [dict create]
    foreach t [lib::children $library lu_table_template] {
        dict set templates [lindex [dict get $t args] 0] $t
    }
    set tu [lib::attr $library time_unit 1ns]
    set lib_seconds [seconds $tu]
    if {$lib_seconds eq ""} { error "$libfile: cannot read time_unit '$tu' (cells: [join $cells { }])" }
    foreach cell $cells { fill_cell $libfile $library $cell }
}

if {[catch { main $argv } msg]} {
    puts stderr "specify.tcl: ERROR: $msg"
    exit 1
}
exit 0

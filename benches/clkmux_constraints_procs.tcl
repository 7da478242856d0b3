# benches/clkmux_constraints_procs.tcl: the pure procedures of the clock mux's constraint bench
# (benches/clkmux_constraints.tcl): the eight constraints and what each races, a constraint's
# entry at the middle of its Liberty table, where its edge goes, and the judging of one trial by
# the definitions of the Liberty (10% push-out, 10% of the supply). No ngspice in here;
# tests/test_clkmux_constraints.py runs it with tclsh.
#
# Units: time in s, voltage in V.

source [file join [file dirname [file normalize [info script]]] .. char libread.tcl]
source [file join [file dirname [file normalize [info script]]] .. char measure.tcl]

namespace eval cc {
    # Each constraint: the constrained pin, its related clock, the timing group's timing_type and
    # table. Kind setup and recovery: the pin's edge comes before the clock's rising edge; hold
    # and removal: after it. Against A0 the select rises while the mux is settled on A0 (s0
    # falls at the edge); against A1 it falls while settled on A1 (s1 falls); the reset's
    # release, S selecting the clock's side, is followed by s rising at the edge.
    variable CONSTRAINTS {
        setup_a0     {pin S       clock A0 type setup_rising    table rise_constraint}
        hold_a0      {pin S       clock A0 type hold_rising     table rise_constraint}
        setup_a1     {pin S       clock A1 type setup_rising    table fall_constraint}
        hold_a1      {pin S       clock A1 type hold_rising     table fall_constraint}
        recovery_a0  {pin RESET_B clock A0 type recovery_rising table rise_constraint}
        removal_a0   {pin RESET_B clock A0 type removal_rising  table rise_constraint}
        recovery_a1  {pin RESET_B clock A1 type recovery_rising table rise_constraint}
        removal_a1   {pin RESET_B clock A1 type removal_rising  table rise_constraint}
    }
    # The definitions: a setup or recovery trial passes with s switched at this edge and a
    # clock-to-s delay at most PUSHOUT longer than with the pin long settled; a hold or removal
    # trial with s moved by at most GLITCH of the supply. A level within RAIL of the supply from
    # a rail has settled there.
    variable PUSHOUT 0.10
    variable GLITCH 0.10
    variable RAIL 0.10
    # The short trial: the edge this share of the constraint's size closer to failing.
    variable SHORT 0.30
}

# The entry of a constraint (a key of CONSTRAINTS).
proc cc::constraint {name} {
    variable CONSTRAINTS
    if {![dict exists $CONSTRAINTS $name]} {
        error "clkmux_constraints: no constraint '$name'"
    }
    return [dict get $CONSTRAINTS $name]
}

# The kind of a constraint: setup, hold, recovery or removal.
proc cc::kind {name} {
    return [lindex [split [dict get [constraint $name] type] _] 0]
}

# What a constraint races: {side select old}: the side (0 for A0, 1 for A1) whose synchroniser
# s<side> is judged, S's level before the race, and s's level before it (s moves to 1 - old at
# the edge). Setup and hold start settled on the side (s = 1), S at the side's level, and S
# moves to the other; recovery and removal start in reset (s = 0), S at the side's level.
proc cc::race {name} {
    set side [expr {[dict get [constraint $name] clock] eq "A1"}]
    set old [expr {[kind $name] in {setup hold} ? 1 : 0}]
    return [list $side $side $old]
}

# The 50% time of the constrained pin's edge for a clock edge at tclock and the constraint's
# value: before the clock by value for setup and recovery, after it by value for hold and removal.
proc cc::pin_time {name tclock value} {
    if {[kind $name] in {setup recovery}} {
        return [expr {$tclock - $value}]
    }
    return [expr {$tclock + $value}]
}

# The value of the short trial: SHORT of the value's size closer to failing, that is nearer the
# clock edge for a positive value (0.7 times it) and further past it for a negative one.
proc cc::short {value} {
    variable SHORT
    return [expr {$value - $SHORT * abs($value)}]
}

# The middle point of a table axis (an odd count of points); what names the axis in a message.
proc cc::middle {points what} {
    set n [llength $points]
    if {$n % 2 == 0} {
        error "clkmux_constraints: $what has [expr {$n ? $n : "no"}] points, no middle one"
    }
    return [expr {($n - 1) / 2}]
}

# The numbers of a table's complex attribute (index_1, index_2, values), split at commas.
proc cc::numbers {table name where} {
    if {![dict exists $table complex $name]} {
        error "clkmux_constraints: $where has no $name"
    }
    set numbers {}
    foreach word [regexp -all -inline {[^\s,]+} [join [dict get $table complex $name] ,]] {
        if {![ch::is_number $word]} {
            error "clkmux_constraints: $where's $name holds '$word', not a number"
        }
        lappend numbers [expr {double($word)}]
    }
    return $numbers
}

# The one child group of group of the given type whose first argument is arg; where names group.
proc cc::child {group type arg where} {
    set found [lmap g [lib::children $group $type] {
        expr {[lindex [dict get $g args] 0] eq $arg ? $g : [continue]}
    }]
    if {[llength $found] != 1} {
        error "clkmux_constraints: $where has [llength $found] $type groups '$arg', not one"
    }
    return [lindex $found 0]
}

# A constraint's entry at the middle point of both axes of its table in library (a parsed
# Liberty library group, lib::parse) for cell: {value clock_slew pin_slew}, in s, with the
# points (0 ...) of index_1 and index_2 taken. The table's template must put the clock's
# (related pin's) transition on index_1 and the pin's on index_2; the library's time_unit must
# be 1ns or 1ps, its slews 20% to 80% (the ramps of ch::pwl). A missing, repeated or misshapen
# group, table or number stops the bench.
proc cc::lib_constraint {library cell name} {
    set c [constraint $name]
    if {![regexp {^1(ns|ps)$} [lib::attr $library time_unit] -> unit]} {
        error "clkmux_constraints: the Liberty's time_unit is '[lib::attr $library time_unit]', not 1ns or 1ps"
    }
    set scale [expr {$unit eq "ns" ? 1e-9 : 1e-12}]
    foreach {attr want} {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
                         slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80} {
        set v [lib::attr $library $attr]
        if {![ch::is_number $v] || $v != $want} {
            error "clkmux_constraints: the Liberty's $attr is '$v', not $want"
        }
    }
    set cellgroup [child $library cell $cell "the Liberty"]
    set pin [child $cellgroup pin [dict get $c pin] "cell $cell"]
    set where "pin [dict get $c pin] of $cell"
    set timings [lmap g [lib::children $pin timing] {
        expr {[string trim [lib::attr $g related_pin]] eq [dict get $c clock]
              && [string trim [lib::attr $g timing_type]] eq [dict get $c type] ? $g : [continue]}
    }]
    if {[llength $timings] != 1} {
        error "clkmux_constraints: $where has [llength $timings] timing groups [dict get $c type] related to [dict get $c clock], not one"
    }
    set where "[dict get $c type] of [dict get $c pin] related to [dict get $c clock] ($cell)"
    set tables [lib::children [lindex $timings 0] [dict get $c table]]
    if {[llength $tables] != 1} {
        error "clkmux_constraints: $where has [llength $tables] tables [dict get $c table], not one"
    }
    set table [lindex $tables 0]
    set where "[dict get $c table] of $where"
    set template [lindex [dict get $table args] 0]
    set tgroup [child $library lu_table_template $template "the Liberty"]
    foreach var {variable_1 variable_2} want {related_pin_transition constrained_pin_transition} {
        if {[string trim [lib::attr $tgroup $var]] ne $want} {
            error "clkmux_constraints: the template $template of $where has $var '[lib::attr $tgroup $var]', not $want"
        }
    }
    set i1 [numbers $table index_1 $where]
    set i2 [numbers $table index_2 $where]
    set values [numbers $table values $where]
    if {[llength $values] != [llength $i1] * [llength $i2]} {
        error "clkmux_constraints: $where has [llength $values] values for [llength $i1] by [llength $i2] index points"
    }
    set i [middle $i1 "index_1 of $where"]
    set j [middle $i2 "index_2 of $where"]
    set value [lindex $values [expr {$i * [llength $i2] + $j}]]
    foreach slew [list [lindex $i1 $i] [lindex $i2 $j]] {
        if {!($slew > 0)} {
            error "clkmux_constraints: $where has a transition of $slew at its middle point"
        }
    }
    return [list [expr {$value * $scale}] [expr {[lindex $i1 $i] * $scale}] [expr {[lindex $i2 $j] * $scale}] $i $j]
}

# A level settled at a rail: 0 or 1 if volts lies within RAIL of the supply of that rail, else
# an error naming what (a node that never settles stops the bench).
proc cc::rail {volts vdd what} {
    variable RAIL
    if {![ch::is_number $volts]} {
        error "clkmux_constraints: $what is '$volts', not a number"
    }
    if {$volts <= $RAIL * $vdd} {
        return 0
    }
    if {$volts >= (1 - $RAIL) * $vdd} {
        return 1
    }
    error "clkmux_constraints: $what is [format %.4g $volts] V, not within [expr {round($RAIL * 100)}]% of a rail (it has not settled)"
}

# The judging of one trial of constraint name: s's level before the race (start) and at the run's
# end (end), its furthest excursion towards the other rail (extreme: its minimum when old is 1),
# its clock-to-s delay ("" when s did not switch) and the undisturbed delay, at supply vdd.
# Returns {passes moved}: passes 1 or 0; moved, s's excursion as a share of the supply. s not at
# its old level before the race, or at no rail at the end, stops the bench, as does a garbled or
# missing value or a delay where s did not switch (or none where it did).
proc cc::judge {name start end extreme delay undisturbed vdd} {
    variable PUSHOUT
    variable GLITCH
    lassign [race $name] side select old
    if {![ch::is_number $vdd] || !($vdd > 0)} {
        error "clkmux_constraints: the supply '$vdd' is not a number above 0"
    }
    if {[rail $start $vdd "s$side before the race of $name"] != $old} {
        error "clkmux_constraints: s$side is [format %.4g $start] V before the race of $name, not at $old"
    }
    set switched [expr {[rail $end $vdd "s$side at the end of the race of $name"] != $old}]
    if {![ch::is_number $extreme]} {
        error "clkmux_constraints: the excursion of s$side in $name is '$extreme', not a number"
    }
    set moved [expr {($old ? $vdd - $extreme : $extreme) / $vdd}]
    if {$switched != ($delay ne "")} {
        error "clkmux_constraints: $name gives [expr {$switched ? "no delay" : "a delay"}] where s$side [expr {$switched ? "switched" : "did not switch"}]"
    }
    if {[kind $name] in {setup recovery}} {
        if {!$switched} {
            return [list 0 $moved]
        }
        foreach {what v} [list delay $delay "undisturbed delay" $undisturbed] {
            if {![ch::is_number $v] || !($v > 0)} {
                error "clkmux_constraints: the $what of $name is '$v', not a number above 0"
            }
        }
        return [list [expr {$delay <= (1.0 + $PUSHOUT) * $undisturbed}] $moved]
    }
    return [list [expr {!$switched && $moved <= $GLITCH}] $moved]
}

# The count of constraints that do not hold at their Liberty value, from {name holds ...}; every
# one of the eight must be there once, each 0 or 1.
proc cc::failed {results} {
    variable CONSTRAINTS
    if {[llength $results] % 2} {
        error "clkmux_constraints: the results '$results' are not pairs"
    }
    set count 0
    set seen {}
    foreach {name holds} $results {
        constraint $name
        if {$name in $seen} {
            error "clkmux_constraints: $name is judged twice"
        }
        lappend seen $name
        if {$holds ni {0 1}} {
            error "clkmux_constraints: $name holds '$holds', not 0 or 1"
        }
        incr count [expr {1 - $holds}]
    }
    foreach name [dict keys $CONSTRAINTS] {
        if {$name ni $seen} {
            error "clkmux_constraints: $name was not judged"
        }
    }
    return $count
}

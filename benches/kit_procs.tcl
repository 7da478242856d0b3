# benches/kit_procs.tcl: the procedures of benches/kit.tcl, which compares the library's cells
# with the kit's on the same input ramps and load: a comparison's deck (its designs side by side,
# one supply each), the timeline of a kind of cell (its input edges, one a step, and the output
# level after each; a clocked kind's edges at their own times), the measures of a design and the
# reading of them (delays with their edge's sense, held levels, energies), the hold runs for
# leakage, the greater of two, ratios, and a reader of the kit's Liberty tables (on
# char/libread.tcl). tests/test_kit_procs.py runs them with tclsh (and a tiny ngspice run).

source [file join [file dirname [file normalize [info script]]] .. char session.tcl]
source [file join [file dirname [file normalize [info script]]] .. char libread.tcl]

namespace eval kit {
    # The kit's Liberty files read so far: {path library-group ...} (kit::lib_library).
    variable LIBRARIES {}
    # An output level is right when within BAND of the swing of its rail (before and after an
    # edge, and all through a step that holds it).
    variable BAND 0.1
    # Leakage: a hold run of HOLD s (its input edges at HOLD_EDGE, 2 HOLD_EDGE ...), the
    # supply's mean current over its last half, whose two quarters must agree within SETTLED
    # (share) or SETTLED_A (A), or the state had not settled. The tail of a node that creeps to
    # its rail through an off device falls as 1/t: in a one-off run on the extracted dlxtp_1 at
    # tt (2026-12-20) 3.4 nA 4 to 6 ns after GATE fell, 5.5 pA after 1 ms; hence a long hold,
    # not the end of a 10 ns step. GMIN (S) for these runs, as in char/jobs.tcl's leakage: the
    # default 1e-12 S across each junction adds pA.
    variable HOLD 1e-3
    variable HOLD_EDGE 1e-9
    variable SETTLED 0.05
    variable SETTLED_A 0.05e-12
    variable GMIN 1e-15
    # The options of every deck (as char/jobs.tcl's) and the longest time step.
    variable OPTIONS ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable TMAX 50e-12
    # Kinds of cell: the input pins (driven by straight ramps), the output pin, the levels at
    # time 0, and the steps, in order. Each step turns one input (in) to a level (to); q is the
    # output's level at the step's end; delay names the output's edge (the step must switch it,
    # any other step must hold it); a step with no q is not judged. A step k is slot long and
    # its edge at k slots, or, with at, its edge at that time (s), and then the kind's end is
    # where the step after the last would have its edge (kit::timeline). energy: windows of
    # whole steps {first last} (kit::energy); hold: leakage figures, each a hold run from levels
    # start through edges {pin level ...} to a state that holds the output at q; greater:
    # figures that are the greater of two (kit::greater). A clocked kind (with edges, written
    # in ns) is made into steps by kit::clocked when it is asked for (kit::kind).
    #
    # clkmux (a two-clock mux, X from A0 while S = 0, from A1 while S = 1): edges {PIN TIMES},
    # TIMES a list or {clock PERIOD FIRST LAST} (rising at FIRST, FIRST + PERIOD ..., each
    # falling half a period later, none after LAST). Reset released at 5 ns with S = 0; A0 runs
    # (period 10 ns, rising at 10, 20 ... ns), A1 is low; S rises at 62.5 ns and A1 starts
    # (period 10 ns, rising 2.5 ns after A0); A0 runs until both designs have switched (the kit
    # mux last, at A1's fall at 107.5 ns) and is low from 115 ns on, while A1 runs. judge
    # (PIN@NS): X low through reset's release and A0's first cycle, then the delays of a steady
    # A0 cycle (the fifth) and a steady A1 cycle (the fourth after the switch, the third in which
    # the kit mux passes A1); start-up and switch are not judged. cycles: the energy of one whole
    # cycle of a clock, from the edge named to its next edge of the same sense (no other input
    # may move in it). hold: settled on A0 (S = 0) or on A1 (S = 1), the clock low (X = 0) or
    # high (X = 1): reset released, two whole cycles of the selected clock (both designs then
    # pass it), then low or high.
    variable KINDS {
        latch {
            inputs {D GATE}
            output Q
            start {D 0 GATE 1 Q 0}
            steps {
                {in GATE to 0 q 0}
                {in D to 1 q 0}
                {in GATE to 1 q 1 delay gate_q_rise}
                {in GATE to 0 q 1}
                {in GATE to 1 q 1}
                {in GATE to 0 q 1}
                {in D to 0 q 1}
                {in GATE to 1 q 0 delay gate_q_fall}
                {in GATE to 0 q 0}
                {in GATE to 1 q 0}
                {in GATE to 0 q 0}
                {in GATE to 1 q 0}
                {in D to 1 q 1 delay d_q_rise}
                {in D to 0 q 0 delay d_q_fall}
            }
            energy {
                write_rise {3 4}
                write_fall {8 9}
                write_rise_with_d {2 4}
                write_fall_with_d {7 9}
                gate_pulse_q1 {5 6}
                gate_pulse_q0 {10 11}
            }
            hold {
                leakage_q0 {start {D 0 GATE 1} edges {GATE 0} q 0}
                leakage_q1 {start {D 1 GATE 1} edges {GATE 0} q 1}
            }
            greater {
                write_energy {write_rise write_fall}
                write_energy_with_d {write_rise_with_d write_fall_with_d}
                gate_pulse_energy {gate_pulse_q0 gate_pulse_q1}
                leakage {leakage_q0 leakage_q1}
            }
        }
        clkmux {
            inputs {A0 A1 S RESET_B}
            output X
            start {A0 0 A1 0 S 0 RESET_B 0 X 0}
            edges {
                RESET_B {5}
                A0 {clock 10 10 115}
                S {62.5}
                A1 {clock 10 72.5 142.5}
            }
            end 147.5
            judge {
                RESET_B@5 {q 0}
                A0@10 {q 0}
                A0@15 {q 0}
                A0@50 {q 1 delay a0_x_rise}
                A0@55 {q 0 delay a0_x_fall}
                A1@132.5 {q 1 delay a1_x_rise}
                A1@137.5 {q 0 delay a1_x_fall}
            }
            cycles {
                a0_cycle_energy A0@50
                a1_cycle_energy A1@132.5
            }
            hold {
                leakage_a0_low {start {A0 0 A1 0 S 0 RESET_B 0} edges {RESET_B 1 A0 1 A0 0 A0 1 A0 0} q 0}
                leakage_a0_high {start {A0 0 A1 0 S 0 RESET_B 0} edges {RESET_B 1 A0 1 A0 0 A0 1 A0 0 A0 1} q 1}
                leakage_a1_low {start {A0 0 A1 0 S 1 RESET_B 0} edges {RESET_B 1 A1 1 A1 0 A1 1 A1 0} q 0}
                leakage_a1_high {start {A0 0 A1 0 S 1 RESET_B 0} edges {RESET_B 1 A1 1 A1 0 A1 1 A1 0 A1 1} q 1}
            }
            greater {}
        }
    }
}

proc kit::fmt {values} {
    return [join [lmap v $values {format %.12g $v}]]
}

proc kit::kind {name} {
    variable KINDS
    if {![dict exists $KINDS $name]} {
        error "kit: no kind of cell '$name'"
    }
    set spec [dict get $KINDS $name]
    if {[dict exists $spec edges]} {
        return [clocked $name $spec]
    }
    return $spec
}

# The 50% times (ns) of the edges of an input: a list of times, or {clock PERIOD FIRST LAST}
# (rising at FIRST + n PERIOD, falling half a period later, none after LAST).
proc kit::edge_times {what} {
    if {[lindex $what 0] ne "clock"} {
        return $what
    }
    lassign $what - period first last
    if {[llength $what] != 4 || ![string is double -strict $period] || ![string is double -strict $first]
        || ![string is double -strict $last] || !($period > 0) || $first > $last} {
        error "kit: a clock '$what', not {clock PERIOD FIRST LAST}"
    }
    set times {}
    for {set n 0} {$first + $n * $period <= $last + 1e-9} {incr n} {
        foreach t [list [expr {$first + $n * $period}] [expr {$first + ($n + 0.5) * $period}]] {
            if {$t <= $last + 1e-9} {
                lappend times $t
            }
        }
    }
    return $times
}

# A clocked kind (edges, end, judge and cycles in ns) as steps at their times: every edge a step
# (each turns its input over), in time order; q and delay where judge names the edge (PIN@NS),
# none elsewhere; energy {first last} for each of cycles: the steps from the edge named to the
# one before that input's next edge of the same sense, in which no other input may move.
proc kit::clocked {name spec} {
    set edges {}
    dict for {pin what} [dict get $spec edges] {
        if {$pin ni [dict get $spec inputs]} {
            error "kit: kind $name has edges of $pin, which is no input of it"
        }
        set level [dict get $spec start $pin]
        foreach t [edge_times $what] {
            if {![string is double -strict $t] || $t <= 0} {
                error "kit: kind $name has an edge of $pin at '$t' ns"
            }
            set level [expr {1 - $level}]
            lappend edges [list [expr {double($t)}] $pin $level]
        }
    }
    set edges [lsort -real -index 0 $edges]
    set last 0.0
    foreach edge $edges {
        if {[lindex $edge 0] - $last < 1e-6} {
            error "kit: kind $name has two edges at [lindex $edge 0] ns"
        }
        set last [lindex $edge 0]
    }
    if {!([dict get $spec end] > $last)} {
        error "kit: kind $name ends at [dict get $spec end] ns, not after its last edge ([format %g $last] ns)"
    }
    set steps [lmap edge $edges {
        lassign $edge t pin level
        dict create in $pin to $level at [expr {$t * 1e-9}]
    }]
    dict for {mark judged} [dict get $spec judge] {
        set k [edge_step $name $edges $mark]
        lset steps $k [dict merge [lindex $steps $k] $judged]
    }
    set energy {}
    dict for {figure mark} [dict get $spec cycles] {
        set first [edge_step $name $edges $mark]
        lassign [lindex $edges $first] t pin level
        set k $first
        while {1} {
            incr k
            if {$k >= [llength $edges]} {
                error "kit: the cycle of $pin from $t ns (kind $name) has no end: no later edge of $pin of that sense"
            }
            lassign [lindex $edges $k] tk pk lk
            if {$pk ne $pin} {
                error "kit: the cycle of $pin from $t ns (kind $name) has an edge of $pk in it, at $tk ns"
            }
            if {$lk == $level} {
                break
            }
        }
        # steps count from 1: the window is steps first+1 .. k (the one before edge k, from 0)
        dict set energy $figure [list [expr {$first + 1}] $k]
    }
    set result [dict filter $spec key inputs output start hold greater]
    dict set result steps $steps
    dict set result end [expr {[dict get $spec end] * 1e-9}]
    dict set result energy $energy
    return $result
}

# The index (from 0) of the edge PIN@NS among a clocked kind's edges ({t pin level} ...).
proc kit::edge_step {name edges mark} {
    if {![regexp {^(\w+)@(.+)$} $mark -> pin t] || ![string is double -strict $t]} {
        error "kit: kind $name names the edge '$mark', not PIN@NS"
    }
    set k 0
    foreach edge $edges {
        if {[lindex $edge 1] eq $pin && abs([lindex $edge 0] - $t) < 1e-6} {
            return $k
        }
        incr k
    }
    error "kit: kind $name names the edge $mark, which is none of its edges"
}

# ---- netlists ----------------------------------------------------------------------------------

# The ports of cell's .subckt line in the netlist file must be these (spice::check_ports).
proc kit::check_ports {netlist cell ports} {
    spice::check_ports kit $netlist $cell $ports
}

# ---- the timeline ------------------------------------------------------------------------------

# The timeline of kind (its steps each slot s long, or at their own times) with input edges of
# 20-80% time slew: a dict of t50 (the 50% time of step k's edge, k = 1 ..), from (where step
# k's ramp starts, and step k with it; from of the last step + 1 is the end of the run), end,
# ramp (0-100% time). Every step must be longer than two ramps.
proc kit::timeline {kind slot slew} {
    set spec [kit::kind $kind]
    set steps [dict get $spec steps]
    set ramp [ch::ramp $slew]
    set t50 {}
    if {[dict exists $spec end]} {
        foreach step $steps {
            lappend t50 [dict get $step at]
        }
        lappend t50 [dict get $spec end]
        for {set k 1} {$k <= [llength $steps]} {incr k} {
            set long [expr {[lindex $t50 $k] - [lindex $t50 [expr {$k - 1}]]}]
            if {!($long > 2 * $ramp)} {
                error "kit: step $k of kind $kind is [format %.4g $long] s long, too short for ramps of [format %.4g $ramp] s"
            }
        }
    } else {
        if {!($slot > 2 * $ramp)} {
            error "kit: a slot of $slot s is too short for ramps of [format %.4g $ramp] s"
        }
        for {set k 1} {$k <= [llength $steps] + 1} {incr k} {
            lappend t50 [expr {$k * $slot}]
        }
    }
    set from [lmap t $t50 {expr {$t - $ramp / 2.0}}]
    return [dict create t50 [lrange $t50 0 end-1] from $from end [lindex $from end] ramp $ramp slot $slot]
}

# The PWL points of each input of kind: {pin {t v ...} ...} at supply vdd.
proc kit::sources {kind tl vdd slew} {
    set spec [kit::kind $kind]
    set result {}
    foreach pin [dict get $spec inputs] {
        set level [dict get $spec start $pin]
        set edges {}
        set k 0
        foreach step [dict get $spec steps] {
            if {[dict get $step in] eq $pin} {
                if {[dict get $step to] == $level} {
                    error "kit: step [expr {$k + 1}] of kind $kind turns $pin to the level it holds"
                }
                set level [dict get $step to]
                lappend edges [list [lindex [dict get $tl t50] $k] $slew]
            }
            incr k
        }
        dict set result $pin [ch::pwl [dict get $spec start $pin] $vdd $edges]
    }
    return $result
}

# ---- the deck ----------------------------------------------------------------------------------

# The deck of a comparison (a dict: kind, designs {name {lines {...} load {...}} ...}): every
# design side by side on the same input nodes, each from its own supply vpwr_NAME (with a sense
# integrator s_NAME of its current, as in char/jobs.tcl), its output q_NAME loaded by its load:
# {inv CELL COUNT} (COUNT inputs of CELL, ports A VGND VNB VPB VPWR Y, fed from their own supply
# vload, outputs open) or {cap F}. A design's lines are instances with %IN% for each input pin
# (upper case, as %D%, %GATE%), %OUT% for the output, %VPWR% for its supply and %N% for its name
# (for its inner nodes).
proc kit::deck {title header netlist comparison vdd sources} {
    variable OPTIONS
    set spec [kit::kind [dict get $comparison kind]]
    set lines [list "* $title (written by benches/kit.tcl)" ".include \"$header\"" ".include \"$netlist\"" $OPTIONS]
    foreach pin [dict get $spec inputs] {
        lappend lines "v_[string tolower $pin] [string tolower $pin] 0 pwl([fmt [dict get $sources $pin]])"
    }
    lappend lines "vload vload 0 $vdd"
    dict for {name design} [dict get $comparison designs] {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "kit: a design's name must be lower case letters, digits and _, not '$name'"
        }
        set map [list %OUT% q_$name %VPWR% vpwr_$name %N% $name]
        foreach pin [dict get $spec inputs] {
            lappend map %[string toupper $pin]% [string tolower $pin]
        }
        lappend lines "vpwr_$name vpwr_$name 0 $vdd" "fs_$name 0 s_$name vpwr_$name 1" "cs_$name s_$name 0 1" "rs_$name s_$name 0 1"
        foreach line [dict get $design lines] {
            lappend lines [string map $map $line]
        }
        set load [dict get $design load]
        switch -- [lindex $load 0] {
            inv {
                lassign $load - cell count
                for {set k 1} {$k <= $count} {incr k} {
                    lappend lines "xload_${name}_$k q_$name 0 0 vload vload lo_${name}_$k $cell"
                }
            }
            cap {
                lappend lines "cload_$name q_$name 0 [format %.9g [lindex $load 1]]"
            }
            default {
                error "kit: design $name has the load '$load', neither {inv CELL COUNT} nor {cap F}"
            }
        }
    }
    lappend lines ".end"
    return [join $lines \n]
}

# ---- measures ----------------------------------------------------------------------------------

# The meas arguments of design name's run, their names prefixed p (ngspice prints a name of 20
# characters or more with no space before its "=", which spice::measures does not read):
# {name text ...}. For every step k (1 ..): the sense integrator where it starts (P_bK); for a
# step that switches the output, from the input's 50% to the output's first crossing of the
# middle after the step starts, in either sense (P_dK_x) and in the wanted one (P_dK_m), the
# output's 20%-80% time (P_dK_s) and the output where the step starts and ends (P_dK_b,
# P_dK_e); for any other judged step the least and greatest output over it (P_hK_min,
# P_hK_max); a step with no q has no more. The end of the run: P_bN+1.
proc kit::measures {kind name p tl vdd} {
    set spec [kit::kind $kind]
    set out "v(q_$name)"
    set from [dict get $tl from]
    set level [dict get $spec start [dict get $spec output]]
    set list {}
    set k 0
    foreach step [dict get $spec steps] {
        set a [lindex $from $k]
        set b [lindex $from [expr {$k + 1}]]
        incr k
        lappend list ${p}_b$k "FIND v(s_$name) AT=[fmt $a]"
        if {![dict exists $step q]} {
            if {[dict exists $step delay]} {
                error "kit: step $k of kind $kind names the delay [dict get $step delay] but no output level"
            }
            set level ""
            continue
        }
        set q [dict get $step q]
        if {[dict exists $step delay]} {
            if {$level ne "" && $q == $level} {
                error "kit: step $k of kind $kind names the delay [dict get $step delay] but holds the output"
            }
            set sense [expr {$q ? "RISE" : "FALL"}]
            set trig "TRIG v([string tolower [dict get $step in]]) VAL=[fmt [expr {$vdd / 2}]]\
                [expr {[dict get $step to] ? "RISE" : "FALL"}]=1 TD=[fmt $a]"
            set lo [fmt [expr {($q ? 0.2 : 0.8) * $vdd}]]
            set hi [fmt [expr {($q ? 0.8 : 0.2) * $vdd}]]
            lappend list ${p}_d${k}_x "$trig TARG $out VAL=[fmt [expr {$vdd / 2}]] CROSS=1 TD=[fmt $a]" \
                ${p}_d${k}_m "$trig TARG $out VAL=[fmt [expr {$vdd / 2}]] $sense=1 TD=[fmt $a]" \
                ${p}_d${k}_s "TRIG $out VAL=$lo $sense=1 TD=[fmt $a] TARG $out VAL=$hi $sense=1 TD=[fmt $a]" \
                ${p}_d${k}_b "FIND $out AT=[fmt $a]" \
                ${p}_d${k}_e "FIND $out AT=[fmt $b]"
        } else {
            if {$level ne "" && $q != $level} {
                error "kit: step $k of kind $kind switches the output but names no delay"
            }
            lappend list ${p}_h${k}_min "MIN $out FROM=[fmt $a] TO=[fmt $b]" \
                ${p}_h${k}_max "MAX $out FROM=[fmt $a] TO=[fmt $b]"
        }
        set level $q
    }
    lappend list ${p}_b[expr {$k + 1}] "FIND v(s_$name) AT=[fmt [lindex $from $k]]"
    return $list
}

# The measures' prefix of each design of a comparison: {name p ...}, p = m1, m2 ... in order.
proc kit::prefixes {comparison} {
    set k 0
    set result {}
    foreach name [dict keys [dict get $comparison designs]] {
        dict set result $name m[incr k]
    }
    return $result
}

# The commands of a comparison's run: the transient, then every design's measures. Returns
# {lines names}.
proc kit::run_lines {comparison tl vdd} {
    variable TMAX
    set lines [list "tran [fmt [list 1e-12 [expr {[dict get $tl end] + 10e-12}] 0 $TMAX]]"]
    set names {}
    dict for {name p} [prefixes $comparison] {
        foreach {m text} [measures [dict get $comparison kind] $name $p $tl $vdd] {
            lappend lines "meas tran $m $text"
            lappend names $m
        }
    }
    return [list $lines $names]
}

# The commands of hold run j (1 ..) of a comparison (state: a dict of kit::KINDS hold), at supply
# vdd: the inputs' sources altered, the transient, and for each design (measures' prefix p) the
# mean current over the third and the fourth quarter of the run (P_lJ_i1, P_lJ_i2) and the output
# at its end (P_lJ_q). Returns {lines names}.
proc kit::hold_lines {comparison j state vdd slew} {
    variable HOLD
    variable HOLD_EDGE
    variable GMIN
    set spec [kit::kind [dict get $comparison kind]]
    set edges {}
    set levels [dict get $state start]
    set k 0
    foreach {pin level} [dict get $state edges] {
        if {![dict exists $levels $pin] || [dict get $levels $pin] == $level} {
            error "kit: hold run $j turns $pin to the level it holds, or has no start level for it"
        }
        dict set levels $pin $level
        dict lappend edges $pin [list [expr {[incr k] * $HOLD_EDGE}] $slew]
    }
    set lines [list "option gmin=[fmt $GMIN]"]
    foreach pin [dict get $spec inputs] {
        set points [ch::pwl [dict get $state start $pin] $vdd [expr {[dict exists $edges $pin] ? [dict get $edges $pin] : {}}]]
        lappend lines "alter @v_[string tolower $pin]\[pwl\] = \[ [fmt $points] \]"
    }
    lappend lines "tran [fmt [list [expr {$HOLD / 100}] $HOLD 0 [expr {$HOLD / 100}]]]"
    set names {}
    dict for {name p} [prefixes $comparison] {
        set p ${p}_l$j
        lappend lines "meas tran ${p}_i1 AVG i(vpwr_$name) FROM=[fmt [expr {$HOLD / 2}]] TO=[fmt [expr {0.75 * $HOLD}]]" \
            "meas tran ${p}_i2 AVG i(vpwr_$name) FROM=[fmt [expr {0.75 * $HOLD}]] TO=[fmt $HOLD]" \
            "meas tran ${p}_q FIND v(q_$name) AT=[fmt $HOLD]"
        lappend names ${p}_i1 ${p}_i2 ${p}_q
    }
    return [list $lines $names]
}

# ---- reading the measures ----------------------------------------------------------------------

proc kit::value {values name} {
    if {![dict exists $values $name]} {
        error "kit: no value for measure $name"
    }
    set v [dict get $values $name]
    if {![ch::is_number $v]} {
        error "kit: measure $name is '$v', not a number"
    }
    return $v
}

# The delay of the output edge that step k of a design (measures' prefix p) makes, the output's
# level after it q (1 rising, 0 falling). The output must start within BAND of the other rail
# and end within BAND of its own; its first crossing of the middle in the step must be the
# wanted edge (else the first edge had the wrong sense). Returns a dict of delay (s, 50% to 50%)
# and slew (s, 20% to 80% of the output).
proc kit::delay {values p k q vdd} {
    variable BAND
    set where "kit: $p, step $k ([expr {$q ? "rising" : "falling"}] output)"
    set p ${p}_d$k
    set before [value $values ${p}_b]
    set after [value $values ${p}_e]
    if {abs($before - (1 - $q) * $vdd) > $BAND * $vdd} {
        error "$where: the output stood at [format %.4g $before] V before the edge, not at the other rail"
    }
    if {abs($after - $q * $vdd) > $BAND * $vdd} {
        error "$where: the output did not switch (it ended at [format %.4g $after] V)"
    }
    set first [value $values ${p}_x]
    set wanted [value $values ${p}_m]
    if {abs($first - $wanted) > 1e-15} {
        error "$where: the output's first edge was the wrong one (it crossed the middle [format %.6g $first] s after the input, the wanted edge [format %.6g $wanted] s after it)"
    }
    set slew [value $values ${p}_s]
    if {!($slew > 0)} {
        error "$where: the output's 20%-80% time came out as $slew s"
    }
    return [dict create delay $wanted slew $slew]
}

# Whether a design's output (measures' prefix p) held level q all through step k (within BAND
# of its rail).
proc kit::held {values p k q vdd} {
    variable BAND
    set low [value $values ${p}_h${k}_min]
    set high [value $values ${p}_h${k}_max]
    set far [expr {$q ? $vdd - $low : $high}]
    if {$far > $BAND * $vdd} {
        error "kit: $p, step $k: the output should hold $q but went [format %.4g $far] V from its rail"
    }
}

# The standing current of measures p_i1 and p_i2 (A, as ngspice gives a source's branch current:
# negative when it delivers): their mean, if they agree (kit::SETTLED).
proc kit::standing {values p} {
    variable SETTLED
    variable SETTLED_A
    set one [value $values ${p}_i1]
    set two [value $values ${p}_i2]
    if {abs($one - $two) > max($SETTLED * max(abs($one), abs($two)), $SETTLED_A)} {
        error "kit: $p: the supply's current had not settled ([format %.4g $one] A, then [format %.4g $two] A)"
    }
    return [expr {($one + $two) / 2.0}]
}

# Leakage power (W) of a design (measures' prefix p) in hold run j: vdd times the standing
# current that its supply delivers, with the output held within BAND of level q.
proc kit::leakage {values p j q vdd} {
    variable BAND
    set p ${p}_l$j
    set out [value $values ${p}_q]
    if {abs($out - $q * $vdd) > $BAND * $vdd} {
        error "kit: $p: the output should hold $q but ended at [format %.4g $out] V"
    }
    set power [expr {-$vdd * [standing $values $p]}]
    if {$power < 0} {
        error "kit: $p: the supply takes in [format %.4g [expr {-$power}]] W while standing"
    }
    return $power
}

# Energy (J) from a design's supply (measures' prefix p) over steps first .. last (from where the first's ramp
# starts to where the next step's would): vdd times the charge delivered, less leakage power
# leak (W) over the window.
proc kit::energy {values p first last tl vdd leak} {
    set from [dict get $tl from]
    if {$first < 1 || $last < $first || $last >= [llength $from]} {
        error "kit: an energy window of steps $first to $last"
    }
    set t1 [lindex $from [expr {$first - 1}]]
    set t2 [lindex $from $last]
    return [ch::delivered $vdd [value $values ${p}_b$first] [value $values ${p}_b[expr {$last + 1}]] \
        [expr {-$leak / double($vdd)}] $t1 $t2]
}

# Every figure of a design (measures' prefix p) from the values of a comparison's run and of its hold runs:
# {figure value ...} in SI units (delays and slews in s, energies in J, leakage in W), checked
# on the way. An energy is less the mean of the hold runs' leakage over its window.
proc kit::figures {kind p values holds tl vdd} {
    set spec [kit::kind $kind]
    set figures {}
    set k 0
    foreach step [dict get $spec steps] {
        incr k
        if {![dict exists $step q]} {
            continue
        }
        set q [dict get $step q]
        if {[dict exists $step delay]} {
            set d [delay $values $p $k $q $vdd]
            dict set figures [dict get $step delay] [dict get $d delay]
            dict set figures [dict get $step delay]_slew [dict get $d slew]
        } else {
            held $values $p $k $q $vdd
        }
    }
    set leaks {}
    if {![dict size [dict get $spec hold]]} {
        error "kit: kind $kind has no hold run, so its energies have no leakage to subtract"
    }
    set j 0
    dict for {figure state} [dict get $spec hold] {
        dict set figures $figure [leakage $holds $p [incr j] [dict get $state q] $vdd]
        lappend leaks [dict get $figures $figure]
    }
    set leak [expr {[tcl::mathop::+ {*}$leaks] / double([llength $leaks])}]
    dict for {figure window} [dict get $spec energy] {
        dict set figures $figure [energy $values $p {*}$window $tl $vdd $leak]
    }
    dict for {figure pair} [dict get $spec greater] {
        dict set figures $figure [lindex [greater [dict get $figures [lindex $pair 0]] [dict get $figures [lindex $pair 1]]] 0]
    }
    return $figures
}

# The greater of two values and which it is (0 the first, 1 the second): {value which}.
proc kit::greater {a b} {
    foreach v [list $a $b] {
        if {![ch::is_number $v]} {
            error "kit: '$v' is not a number"
        }
    }
    return [expr {$b > $a ? [list $b 1] : [list $a 0]}]
}

# a over b, both positive.
proc kit::ratio {a b what} {
    if {!($a > 0) || !($b > 0)} {
        error "kit: the ratio $what has a value that is not positive ($a over $b)"
    }
    return [expr {double($a) / $b}]
}

# ---- the kit's Liberty (read by char/libread.tcl) -----------------------------------------------

# The library group of a Liberty file, parsed once a file.
proc kit::lib_library {path} {
    variable LIBRARIES
    if {![file exists $path]} {
        error "kit: there is no Liberty file $path"
    }
    if {![dict exists $LIBRARIES $path]} {
        dict set LIBRARIES $path [lib::parse $path]
    }
    return [dict get $LIBRARIES $path]
}

# The group of cell in a Liberty file.
proc kit::lib_cell {path cell} {
    set found [lmap g [lib::children [lib_library $path] cell] {
        expr {[lindex [dict get $g args] 0] eq $cell ? $g : [continue]}
    }]
    if {[llength $found] != 1} {
        error "kit: $path has [expr {[llength $found] ? "[llength $found] cells" : "no cell"}] $cell"
    }
    return [lindex $found 0]
}

# The library's units: {time s cap F power W}, from time_unit ("1ns", "1ps"),
# capacitive_load_unit (1, pf or ff) and leakage_power_unit (1nW, 1pW).
proc kit::lib_units {path} {
    set library [lib_library $path]
    if {![regexp {^1(ns|ps)$} [lib::attr $library time_unit] -> time]} {
        error "kit: $path has no time_unit of 1ns or 1ps"
    }
    set load [expr {[dict exists $library complex capacitive_load_unit] ? [dict get $library complex capacitive_load_unit] : ""}]
    if {[llength $load] != 2 || ![ch::is_number [lindex $load 0]] || [lindex $load 0] != 1
        || [string tolower [lindex $load 1]] ni {pf ff}} {
        error "kit: $path has no capacitive_load_unit of 1 pf or 1 ff"
    }
    if {![regexp {^1(nW|pW)$} [lib::attr $library leakage_power_unit] -> power]} {
        error "kit: $path has no leakage_power_unit of 1nW or 1pW"
    }
    return [dict create time [expr {$time eq "ns" ? 1e-9 : 1e-12}] \
        cap [expr {[string tolower [lindex $load 1]] eq "pf" ? 1e-12 : 1e-15}] \
        power [expr {$power eq "nW" ? 1e-9 : 1e-12}]]
}

# The numbers of a table's complex attribute (index_1, values ...): each argument split at
# its commas.
proc kit::lib_numbers {table name} {
    if {![dict exists $table complex $name]} {
        error "kit: a Liberty table has no $name"
    }
    set numbers {}
    foreach word [regexp -all -inline {[^\s,]+} [join [dict get $table complex $name] ,]] {
        if {![ch::is_number $word]} {
            error "kit: the Liberty table's $name holds '$word', not a number"
        }
        lappend numbers [expr {double($word)}]
    }
    if {![llength $numbers]} {
        error "kit: the Liberty table's $name holds no number"
    }
    return $numbers
}

# A delay or transition table of a cell group (kit::lib_cell): pin's timing group whose
# related_pin is related, table type (cell_rise, cell_fall, rise_transition, fall_transition).
# Returns {index_1 {...} index_2 {...} values {...}} with values in rows of index_1. Exactly one
# timing group of pin may relate to that pin.
proc kit::lib_table {cell pin related type} {
    set pins [lmap g [lib::children $cell pin] {expr {[lindex [dict get $g args] 0] eq $pin ? $g : [continue]}}]
    if {[llength $pins] != 1} {
        error "kit: the Liberty cell has [llength $pins] pins $pin"
    }
    set found [lmap g [lib::children [lindex $pins 0] timing] {
        expr {[string trim [lib::attr $g related_pin]] eq $related ? $g : [continue]}
    }]
    if {[llength $found] != 1} {
        error "kit: pin $pin of the Liberty cell has [llength $found] timing groups related to $related"
    }
    set tables [lib::children [lindex $found 0] $type]
    if {[llength $tables] != 1} {
        error "kit: the timing group of $pin related to $related has [llength $tables] tables $type"
    }
    set table [lindex $tables 0]
    set i1 [lib_numbers $table index_1]
    set i2 [lib_numbers $table index_2]
    set values [lib_numbers $table values]
    if {[llength $values] != [llength $i1] * [llength $i2]} {
        error "kit: $type of $pin related to $related has [llength $values] values for [llength $i1] by [llength $i2] indices"
    }
    return [dict create index_1 $i1 index_2 $i2 values $values]
}

# Point k (1 ..) of a table's index axis (index_1 or index_2).
proc kit::lib_index {table axis k} {
    set points [dict get $table $axis]
    if {$k < 1 || $k > [llength $points]} {
        error "kit: the table's $axis has no point $k ([llength $points] points)"
    }
    return [lindex $points [expr {$k - 1}]]
}

# The entry of a table at index_1 = x and index_2 = y, each equal to a point of its index
# (within 1e-4 of it): no interpolation.
proc kit::lib_point {table x y} {
    set at {}
    foreach axis {index_1 index_2} want [list $x $y] {
        set found -1
        set k 0
        foreach point [dict get $table $axis] {
            if {abs($point - $want) <= 1e-4 * abs($want)} {
                set found $k
            }
            incr k
        }
        if {$found < 0} {
            error "kit: [format %.6g $want] is not a point of the table's $axis ([dict get $table $axis])"
        }
        lappend at $found
    }
    lassign $at i j
    return [lindex [dict get $table values] [expr {$i * [llength [dict get $table index_2]] + $j}]]
}

# The leakage_power value of a cell group (kit::lib_cell) whose when is the condition given (as
# the Liberty writes it, spaces aside); exactly one must match.
proc kit::lib_leakage {cell when} {
    set found {}
    foreach g [lib::children $cell leakage_power] {
        if {[string map {" " ""} [lib::attr $g when]] eq [string map {" " ""} $when]} {
            set value [lib::attr $g value]
            if {![ch::is_number $value]} {
                error "kit: the Liberty cell's leakage_power when \"$when\" has no number for its value"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "kit: the Liberty cell has [llength $found] leakage_power groups when \"$when\""
    }
    return [lindex $found 0]
}

# char/clkmux.tcl: the jobs of a glitch-free clock mux (kind clkmux in char/config.tcl), each one
# ngspice session of one cell at one corner, on the procedures of char/jobs.tcl:
#   delay_CLOCK        X's cell_rise/fall, rise/fall_transition and internal energy from one
#                      clock, 7x7, with that side enabled and the other clock low
#   clear_RESET        X falling from the reset falling, while side 0 is enabled and A0 high, 7x7
#   setup_SELECT_CLOCK, hold_SELECT_CLOCK          the select against a clock's rising edge, 3x3
#   recovery_RESET_CLOCK, removal_RESET_CLOCK      the reset's release against it, 3x3
#   inputs             capacitance and internal energy of each input pin
#   leakage            DC power in each state of the cell's nodes (settled on each side, in reset)
# Each run starts with the reset low (every stored node cleared) and the select at its level; the
# side that S selects is enabled by the reset's release and its clock's rising and falling edges.
# The constraints are judged on the side's synchroniser v(xdut.s0) or v(xdut.s1): against clock 0
# the select rises while the mux is settled on side 0 (s0 falls at the edge), against clock 1 it
# falls while settled on side 1 (s1 falls); the reset's release is followed by s rising at the
# selected side's edge. Setup and recovery: the latest edge before the clock at which s switches
# at this edge with at most ch::PUSHOUT push-out of its clock-to-s delay; hold and removal: the
# earliest edge after it at which s moves by at most ch::GLITCH of the swing.

namespace eval mux {
    # Time after an edge that leads up to a measurement, for the stored nodes to settle.
    variable SETTLE 2e-9
}

# The side (0 or 1) of a clock pin.
proc mux::side {cell clock} {
    set side [lsearch -exact [dict get $cell clocks] $clock]
    if {$side < 0} {
        error "$clock is not a clock of the cell (clocks [dict get $cell clocks])"
    }
    return $side
}

# The tran's inputs {pin {v0 edges} ...} of every input pin, from start levels and edges.
proc mux::drive {cell levels edges} {
    set inputs {}
    foreach pin [jobs::input_pins $cell] {
        set list [expr {[dict exists $edges $pin] ? [dict get $edges $pin] : {}}]
        lappend inputs $pin [list [dict get $levels $pin] $list]
    }
    return $inputs
}

# The start of a run that enables a side: the reset low and the select at the side's level from
# time 0, the clocks low; the reset rises, then the side's clock rises (s) and falls (e), each at
# the quick slew. Returns {levels edges t}, t the time the next edge may start.
proc mux::preamble {cell side} {
    variable SETTLE
    set clock [lindex [dict get $cell clocks] $side]
    set levels [dict create]
    foreach pin [jobs::input_pins $cell] {
        dict set levels $pin 0
    }
    dict set levels [dict get $cell select] $side
    set edges [dict create]
    set t 0.2e-9
    set r [ch::ramp $jobs::QUICK]
    foreach pin [list [dict get $cell reset] $clock $clock] {
        dict lappend edges $pin [list [expr {$t + $r / 2}] $jobs::QUICK]
        set t [expr {$t + $r + $SETTLE}]
    }
    return [list $levels $edges $t]
}


# delay_CLOCK: X's rise and fall from the clock of a side, that side enabled, the other clock
# low, at each slew and load: one tran a table point, X rising then falling.
proc mux::delay {job dir clock} {
    set cell [dict get $job description]
    set side [side $cell $clock]
    set session [spice::start [dict get $job name] $dir [jobs::deck $job]]
    set tables {}
    foreach slew $jobs::SLEWS {
        set r [ch::ramp $slew]
        set rows {}
        foreach load $jobs::LOADS {
            lassign [preamble $cell $side] levels edges t
            set wait [jobs::settle $slew $load]
            set t1 [expr {$t + $r / 2}]
            set t2 [expr {$t1 + $wait}]
            set until [expr {$t2 + $wait}]
            dict lappend edges $clock [list $t1 $slew] [list $t2 $slew]
            set start1 [expr {$t1 - $r / 2 - 1e-12}]
            set start2 [expr {$t2 - $r / 2 - 1e-12}]
            set values [jobs::tran $session $job [drive $cell $levels $edges] $load $until \
                [concat [jobs::edge_measures $job r 1 $start1 $start2] [jobs::edge_measures $job f 0 $start2 $until]]]
            set where "[dict get $job name], slew [format %.4g $slew] s, load [format %.4g $load] F"
            lappend rows [list [jobs::edge_figures $job $values r 1 $t1 $start1 $start2 $load "$where, X rising" arc_delay] \
                               [jobs::edge_figures $job $values f 0 $t2 $start2 $until $load "$where, X falling" arc_delay]]
        }
        lappend tables $rows
    }
    spice::stop $session
    return [jobs::tables $tables {cell_rise 0 0 rise_transition 0 1 rise_power 0 2 cell_fall 1 0 fall_transition 1 1 fall_power 1 2}]
}

# clear_RESET: X's fall from the reset falling while side 0 is enabled and its clock high, at
# each slew of the reset and load.
proc mux::clear {job dir} {
    variable SETTLE
    set cell [dict get $job description]
    set clock [lindex [dict get $cell clocks] 0]
    set reset [dict get $cell reset]
    set session [spice::start [dict get $job name] $dir [jobs::deck $job]]
    set tables {}
    foreach slew $jobs::SLEWS {
        set r [ch::ramp $slew]
        set rows {}
        foreach load $jobs::LOADS {
            lassign [preamble $cell 0] levels edges t
            set q [ch::ramp $jobs::QUICK]
            dict lappend edges $clock [list [expr {$t + $q / 2}] $jobs::QUICK]
            set t1 [expr {$t + [jobs::settle $jobs::QUICK $load] + $r / 2}]
            set until [expr {$t1 + [jobs::settle $slew $load]}]
            dict lappend edges $reset [list $t1 $slew]
            set start [expr {$t1 - $r / 2 - 1e-12}]
            set values [jobs::tran $session $job [drive $cell $levels $edges] $load $until \
                [jobs::edge_measures $job f 0 $start $until]]
            set where "[dict get $job name], slew [format %.4g $slew] s, load [format %.4g $load] F, X falling"
            lappend rows [list [jobs::edge_figures $job $values f 0 $t1 $start $until $load $where arc_delay]]
        }
        lappend tables $rows
    }
    spice::stop $session
    return [jobs::tables $tables {cell_fall 0 0 fall_transition 0 1}]
}

# The node of a side's synchroniser in the deck.
proc mux::sync {side} {
    return "v(xdut.s$side)"
}

# meas arguments: the time node crosses fraction share of vdd on edge e (1 rise), which-th time.
proc mux::crossing {job node share e which} {
    set volts [expr {$share * [dict get $job corner vdd]}]
    return "WHEN $node=[format %.6g $volts] [expr {$e ? {RISE} : {FALL}}]=$which"
}

# What a constraint job races: {constrained pin, its edge, the side enabled before (or -1: the
# run starts in reset), the select's level from time 0, the edge of s at the clock}.
proc mux::race_of {cell kind pin clock} {
    set side [side $cell $clock]
    if {$kind in {setup hold}} {
        if {$pin ne [dict get $cell select]} {
            error "$kind is of the select [dict get $cell select], not of $pin"
        }
        # Against clock 0 the select rises while settled on side 0; against clock 1 it falls.
        return [list [expr {1 - $side}] $side $side 0]
    }
    if {$kind in {recovery removal}} {
        if {$pin ne [dict get $cell reset]} {
            error "$kind is of the reset [dict get $cell reset], not of $pin"
        }
        return [list 1 -1 $side 1]
    }
    error "no constraint of kind $kind"
}

# One constraint trial: the constrained pin's edge and the clock's rising edge gap apart (the pin
# first for setup and recovery, the clock first for hold and removal); with gap "" the pin's edge
# comes well before the clock and it returns s's undisturbed delay from the clock. Else whether
# the cell passes: setup and recovery, s switches within PUSHOUT of the undisturbed delay; hold
# and removal, s keeps its level within GLITCH of the swing.
proc mux::trial {session job kind pin clock clock_slew pin_slew undisturbed gap {room 0}} {
    variable SETTLE
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    set side [side $cell $clock]
    lassign [race_of $cell $kind $pin $clock] e enabled select s_edge
    if {$enabled >= 0} {
        lassign [preamble $cell $enabled] levels edges t
    } else {
        set levels [dict create]
        foreach name [jobs::input_pins $cell] {
            dict set levels $name 0
        }
        dict set levels [dict get $cell select] $select
        set edges [dict create]
        set t 0.2e-9
    }
    set rc [ch::ramp $clock_slew]
    set rp [ch::ramp $pin_slew]
    set lead [expr {$undisturbed eq "" ? 0 : max(2 * $undisturbed, $room)}]
    set t0 [expr {$t + $lead + 1.5 * ($rc + $rp) + 0.2e-9}]
    if {$gap eq ""} {
        set tpin $t0
        set tclock [expr {$t0 + $rp + $SETTLE + $rc}]
    } elseif {$kind in {setup recovery}} {
        set tpin $t0
        set tclock [expr {$t0 + $gap}]
    } else {
        set tclock $t0
        set tpin [expr {$t0 + $gap}]
    }
    set d [expr {$undisturbed eq "" ? 1e-9 : $undisturbed}]
    set until [expr {max($tpin, $tclock) + max($rc, $rp) + 3 * $d + 2e-9}]
    dict lappend edges $pin [list $tpin $pin_slew]
    dict lappend edges $clock [list $tclock $clock_slew]
    set node [sync $side]
    # s before the race and after it, if it switches at the clock
    set new $s_edge
    set old [expr {1 - $new}]
    set from [jobs::f [expr {min($tclock - $rc / 2, $tpin - $rp / 2) - 1e-12}]]
    set values [jobs::tran $session $job [drive $cell $levels $edges] $jobs::LIGHT $until \
        [list send "FIND $node AT=[jobs::f $until]" sold "FIND $node AT=$from" \
              sx "[expr {$new ? {MAX} : {MIN}}] $node FROM=$from TO=[jobs::f $until]"]]
    set where "[dict get $job name]: the undisturbed delay at clock slew [format %.4g $clock_slew] s"
    if {![ch::ends_right [dict get $values sold] $old $vdd]} {
        error "[dict get $job name]: s$side is [dict get $values sold] V before the race, not at $old"
    }
    set delay ""
    if {($gap eq "" || $kind in {setup recovery}) && [ch::ends_right [dict get $values send] $new $vdd]} {
        set values [dict merge $values [spice::run $session [list "meas tran sl [crossing $job $node 0.5 $new LAST]"] sl]]
        set delay [expr {[dict get $values sl] - $tclock}]
    }
    if {$gap eq ""} {
        if {$delay eq ""} {
            error "$where: s$side does not switch at the clock"
        }
        return [ch::sane delay $delay $where]
    }
    return [passes $kind $old [dict get $values send] [dict get $values sx] $delay $undisturbed $vdd]
}

# Whether a constraint trial passes, from s's level before the race (old), at its end and at its
# furthest excursion towards the other rail, and its delay from the clock ("" if it did not
# switch): setup and recovery, s ends switched within PUSHOUT of the undisturbed delay; hold
# and removal, s ends at old and moved by at most GLITCH of the swing.
proc mux::passes {kind old end extreme delay undisturbed vdd} {
    switch -- $kind {
        setup - recovery {
            return [expr {[ch::ends_right $end [expr {1 - $old}] $vdd] && $delay ne ""
                          && [ch::in_time $delay $undisturbed]}]
        }
        hold - removal {
            return [expr {[ch::ends_right $end $old $vdd] && [ch::held $extreme $old $vdd]}]
        }
    }
    error "no constraint of kind $kind"
}

# setup, hold, recovery or removal of pin against clock's rising edge: a 3x3 table, rows by the
# clock's slew, columns by the pin's, each point by bisection as the latch's (jobs::constraint).
proc mux::constraint {job dir kind pin clock} {
    set session [spice::start [dict get $job name] $dir [jobs::deck $job]]
    set undisturbed {}
    foreach slew $jobs::CONSTRAINT_SLEWS {
        dict set undisturbed $slew [trial $session $job $kind $pin $clock $slew $jobs::QUICK "" ""]
    }
    set table {}
    foreach clock_slew $jobs::CONSTRAINT_SLEWS {
        set d0 [dict get $undisturbed $clock_slew]
        set row {}
        foreach pin_slew $jobs::CONSTRAINT_SLEWS {
            set reach [expr {2 * $d0 + [ch::ramp $clock_slew] + [ch::ramp $pin_slew]}]
            set where "[dict get $job name], clock slew [format %.4g $clock_slew] s, $pin slew [format %.4g $pin_slew] s"
            set race [list mux::trial $session $job $kind $pin $clock $clock_slew $pin_slew $d0]
            if {[catch {ch::widen $reach $jobs::WIDEN $race} reach]} {
                error "$where: $reach"
            }
            if {[catch {ch::bisect $reach [expr {-$reach}] $ch::STEPS \
                    [list apply {{race room gap} {{*}$race $gap $room}} $race $reach] 1} found]} {
                error "$where: $found"
            }
            lappend row [ch::sane constraint [lindex $found 0] $where]
        }
        lappend table $row
    }
    spice::stop $session
    return [list [expr {[lindex [race_of [dict get $job description] $kind $pin $clock] 0] ? {rise} : {fall}}] $table]
}

# The edges of the inputs job, from every pin low (in reset): {pin measured after}, after being
# X's level once the edge has settled. The reset toggles while every node is cleared; the mux is
# settled on side 0; clock 1 (the idle side) toggles; the select toggles, clocks low (sl follows);
# the mux switches to side 1 (X pulses once with clock 0); clock 0 (now idle) toggles.
proc mux::input_steps {cell} {
    lassign [dict get $cell clocks] c0 c1
    set s [dict get $cell select]
    set rb [dict get $cell reset]
    return [list \
        [list $rb 1 0] [list $rb 1 0] [list $rb 1 0] [list $rb 1 0] [list $rb 0 0] \
        [list $c0 0 0] [list $c0 0 0] \
        [list $c1 1 0] [list $c1 1 0] [list $c1 1 0] [list $c1 1 0] \
        [list $s 1 0] [list $s 1 0] [list $s 1 0] [list $s 1 0] \
        [list $s 0 0] [list $c0 0 1] [list $c0 0 0] [list $c1 0 0] [list $c1 0 0] \
        [list $c0 1 0] [list $c0 1 0] [list $c0 1 0] [list $c0 1 0]]
}

# Runs the input steps with measured edges at the given slew (the others at the quick slew) and
# returns, for each measured edge, {pin edge capacitance energy}, as jobs::input_run.
proc mux::input_run {session job slew where} {
    variable SETTLE
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    set levels [dict create]
    foreach pin [jobs::input_pins $cell] {
        dict set levels $pin 0
    }
    set now $levels
    set edges [dict create]
    set t 0.2e-9
    set marks {}
    foreach step [input_steps $cell] {
        lassign $step pin measured after
        set edge_slew [expr {$measured ? $slew : $jobs::QUICK}]
        set r [ch::ramp $edge_slew]
        dict lappend edges $pin [list [expr {$t + $r / 2}] $edge_slew]
        dict set now $pin [expr {1 - [dict get $now $pin]}]
        lappend marks [list $pin [dict get $now $pin] $t $after $measured]
        set t [expr {$t + $r + $SETTLE + 6e4 * $jobs::LIGHT}]
    }
    set windows {}
    set measures {}
    set k 0
    foreach mark $marks next [lrange $marks 1 end] {
        lassign $mark pin edge t1 after measured
        set t2 [expr {$next eq "" ? $t : [lindex $next 2] - 1e-12}]
        if {$measured} {
            lappend windows [list $pin $edge [expr {$t1 - 1e-12}] $t2 $after]
            lappend measures {*}[jobs::input_measures $cell $pin w[incr k] [expr {$t1 - 1e-12}] $t2]
        }
    }
    set values [jobs::tran $session $job [drive $cell $levels $edges] $jobs::LIGHT $t $measures]
    return [jobs::input_figures $values $windows $vdd $where X]
}

# inputs: each input pin's capacitance (charge over swing, at the quick slew) and internal energy
# (the supply's, at each slew of the table), from edges that switch no output.
proc mux::inputs {job dir} {
    set cell [dict get $job description]
    set pins [jobs::input_pins $cell]
    set session [spice::start [dict get $job name] $dir [jobs::deck $job]]
    set result {}
    set farads {}
    foreach found [input_run $session $job $jobs::QUICK "[dict get $job name], capacitance"] {
        lassign $found pin edge capacitance
        dict lappend farads $pin,$edge $capacitance
        dict lappend farads $pin $capacitance
    }
    foreach pin $pins {
        dict set result capacitance $pin [list [jobs::mean [dict get $farads $pin]] \
            [jobs::mean [dict get $farads $pin,1]] [jobs::mean [dict get $farads $pin,0]]]
    }
    foreach slew $jobs::SLEWS {
        set energies {}
        foreach found [input_run $session $job $slew "[dict get $job name], energy at slew [format %.4g $slew] s"] {
            lassign $found pin edge capacitance energy
            dict lappend energies $pin,$edge $energy
        }
        foreach pin $pins {
            lappend rise($pin) [jobs::mean [dict get $energies $pin,1]]
            lappend fall($pin) [jobs::mean [dict get $energies $pin,0]]
        }
    }
    spice::stop $session
    foreach pin $pins {
        dict set result rise_power $pin $rise($pin)
        dict set result fall_power $pin $fall($pin)
    }
    return $result
}

# leakage: the DC power that the supply delivers in each state of the cell's nodes (config.tcl),
# from one operating point of one copy of the cell for each, its stored nodes set to the state
# (.nodeset), at gmin 1e-15; each stored node and X are read back and must hold the state.
proc mux::leakage {job dir} {
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    set output [dict get $cell output]
    set lines [jobs::header $job]
    set names {}
    set prints {}
    set k 0
    set states [dict get $cell nodes]
    foreach {state levels} $states {
        set nodes {}
        foreach port [dict get $job ports] {
            set n [jobs::node $cell $port]
            lappend nodes [expr {$n eq "0" ? "0" : "${n}$k"}]
        }
        lappend lines "xs$k $nodes [dict get $job cell]" "vvdd$k vdd$k 0 $vdd"
        foreach pin [jobs::input_pins $cell] {
            lappend lines "v[jobs::node $cell $pin]$k [jobs::node $cell $pin]$k 0 [expr {[dict get $levels $pin] * $vdd}]"
        }
        lappend lines ".nodeset v(q$k)=[expr {[dict get $levels $output] * $vdd}]"
        lappend prints "let lk$k = i(vvdd$k)" "print lk$k" "let lq$k = v(q$k)" "print lq$k"
        lappend names lk$k lq$k
        foreach {inner level} $levels {
            if {$inner in [jobs::input_pins $cell] || $inner eq $output} continue
            set name [string tolower ln${k}_[string map {. _} $inner]]
            lappend lines ".nodeset v(xs$k.$inner)=[expr {$level * $vdd}]"
            lappend prints "let $name = v(xs$k.$inner)" "print $name"
            lappend names $name
        }
        incr k
    }
    lappend lines ".option noinit klu" ".end"
    set session [spice::start [dict get $job name] $dir [join $lines \n]]
    set values [spice::run $session [concat {{option gmin=1e-15} op} $prints] $names]
    spice::stop $session
    set result {}
    set k 0
    foreach {state levels} $states {
        set where "[dict get $job name], state $state"
        if {![ch::ends_right [dict get $values lq$k] [dict get $levels $output] $vdd]} {
            error "$where: the operating point lost the state ($output at [dict get $values lq$k] V)"
        }
        foreach {inner level} $levels {
            if {$inner in [jobs::input_pins $cell] || $inner eq $output} continue
            set volts [dict get $values [string tolower ln${k}_[string map {. _} $inner]]]
            if {![ch::ends_right $volts $level $vdd]} {
                error "$where: the operating point lost the state ($inner at $volts V)"
            }
        }
        lappend result [list $state [ch::sane leakage [expr {-$vdd * [dict get $values lk$k]}] $where]]
        incr k
    }
    return [list states $result]
}

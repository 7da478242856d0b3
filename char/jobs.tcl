# char/jobs.tcl: the jobs of a latch (kind latch in char/config.tcl), each one ngspice session of
# one cell at one corner, and what each measures:
#   delay_DATA, delay_ENABLE  cell_rise/fall, rise/fall_transition and Q's internal energy, 7x7
#   setup_DATA, hold_DATA     setup_falling and hold_falling of the data pin, 3x3, by bisection
#   pulse_ENABLE              min_pulse_width of the enable pin high, by bisection
#   inputs                    capacitance and internal energy of each input pin
#   leakage                   DC power in each state
# Every input edge is a straight ramp whose 20-80% time is the slew (0-100% = slew/0.6), timed
# at its 50% point; delays are 50% to 50%, slews 20% to 80% of the output, as in the kit.
# Each job proc takes the job's dict and its folder and returns its results in SI units.
# The jobs of a clock mux are in char/clkmux.tcl.

source [file join [file dirname [info script]] session.tcl]
# The jobs of a clock mux (kind clkmux), on the procedures below.
source [file join [file dirname [info script]] clkmux.tcl]

namespace eval jobs {
    # The kit's index points (sky130_fd_sc_hd, templates del_1_7_7 and vio_3_3_1), in s and F.
    variable SLEWS {0.01e-9 0.0230506e-9 0.0531329e-9 0.122474e-9 0.282311e-9 0.650743e-9 1.5e-9}
    variable LOADS {0.0005e-12 0.00130797e-12 0.00342157e-12 0.00895062e-12 0.0234143e-12 0.0612504e-12 0.160227e-12}
    variable CONSTRAINT_SLEWS {0.01e-9 0.5e-9 1.5e-9}
    # Doublings of a setup or hold bracket's reach that ch::widen may try
    variable WIDEN 3
    # Slew of the edges that only lead up to a measurement (signoff's quick edge).
    variable QUICK 0.05e-9
    # Load on the output while constraints, capacitance and input energy are measured: the
    # lightest of the tables, as signoff uses.
    variable LIGHT 0.0005e-12
    # Time between edges that switch no output.
    variable GAP 1e-9
    # Longest time step; the step is otherwise ngspice's, by truncation error (trtol 0.15).
    variable TMAX 50e-12
}

# Time for the output to settle after an edge of the given slew that switches it into load (F).
proc jobs::settle {slew load} {
    return [expr {[ch::ramp $slew] + 3e-9 + 6e4 * $load}]
}

# The SPICE node of a cell pin, or of a supply port; the output's node is q, whatever its name.
proc jobs::node {cell pin} {
    if {[dict exists $cell supplies $pin]} {
        return [dict get $cell supplies $pin]
    }
    if {$pin eq [dict get $cell output]} {
        return q
    }
    return [string tolower $pin]
}

# The input pins of a cell, each driven by a PWL source: a latch's data and enable; a clock
# mux's clocks, select and reset.
proc jobs::input_pins {cell} {
    switch -- [dict get $cell kind] {
        latch  { return [list [dict get $cell data] [dict get $cell enable]] }
        clkmux { return [list {*}[dict get $cell clocks] [dict get $cell select] [dict get $cell reset]] }
    }
    error "char/ knows no cell kind [dict get $cell kind]"
}

# The deck's header: the kit's combined models of the corner, its temperature and supply.
proc jobs::header {job} {
    set corner [dict get $job corner]
    set models [file join [dict get $job pdk] sky130A/libs.tech/combined/sky130.lib.spice]
    if {![file exists $models]} {
        error "[dict get $job name]: there are no models $models"
    }
    return [list \
        "* [dict get $job name]: [dict get $job cell] at [dict get $corner name], written by char/jobs.tcl" \
        ".lib \"$models\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include \"[dict get $job netlist]\""]
}

# A sense integrator of a voltage source's current: node s<source> holds the integral of its
# branch current in coulombs (1 F), shunted by 1 Ohm (a time constant of 1 s) so that it has an
# operating point. It is integrated as ngspice integrates the cell, unlike a meas INTEG of the
# current's samples, which was 1-2% off at the kit's lightest loads and fastest edges.
proc jobs::sense {source} {
    return [list "fs$source 0 s$source $source 1" "cs$source s$source 0 1" "rs$source s$source 0 1"]
}

# The deck of a transient job: the cell, the supply, a PWL source on each input, a load on Q,
# and a sense integrator on each source.
proc jobs::deck {job} {
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    set lines [header $job]
    set nodes {}
    foreach port [dict get $job ports] {
        lappend nodes [node $cell $port]
    }
    lappend lines "xdut $nodes [dict get $job cell]" "vvdd vdd 0 $vdd" {*}[sense vvdd]
    foreach pin [input_pins $cell] {
        lappend lines "v[node $cell $pin] [node $cell $pin] 0 pwl(0 0)" {*}[sense v[node $cell $pin]]
    }
    lappend lines "cq [node $cell [dict get $cell output]] 0 1f" \
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" ".end"
    return [join $lines \n]
}

# One transient run: inputs is {pin {v0 edges} ...} (edges {t50 slew} ...), load in F, until s;
# measures is {name {meas arguments}} ... Returns {name value ...}.
proc jobs::tran {session job inputs load until measures} {
    variable TMAX
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    set lines {}
    foreach {pin source} $inputs {
        lassign $source v0 edges
        lappend lines "alter @v[node $cell $pin]\[pwl\] = \[ [ch::pwl $v0 $vdd $edges] \]"
    }
    # The run goes 10 ps past until, so that a measure at until lies inside it.
    lappend lines "alter cq = [format %.9g $load]" "tran 1e-12 [format %.12g [expr {$until + 10e-12}]] 0 [format %.6g $TMAX]"
    set names {}
    foreach {name text} $measures {
        lappend lines "meas tran $name $text"
        lappend names $name
    }
    return [spice::run $session $lines $names]
}

proc jobs::f {t} {
    return [format %.12g $t]
}

# meas arguments: the time output q crosses fraction share of vdd on edge e (1 rise, 0 fall),
# the first (which 1) or last (which LAST) time.
proc jobs::crossing {job share e which} {
    set volts [expr {$share * [dict get $job corner vdd]}]
    return "WHEN v(q)=[format %.6g $volts] [expr {$e ? {RISE} : {FALL}}]=$which"
}

# Measures of one output edge e whose input edge starts at t1 (50% at t50), with the next edge
# starting at t2: delay, slew, energy from the supply and Q's level at t2. Prefix p names them.
proc jobs::edge_measures {job p e t1 t2} {
    return [list \
        ${p}b "FIND v(q) AT=[f $t1]" \
        ${p}f [crossing $job 0.5 $e 1] \
        ${p}l [crossing $job 0.5 $e LAST] \
        ${p}lo [crossing $job [expr {$e ? 0.2 : 0.8}] $e 1] \
        ${p}hi [crossing $job [expr {$e ? 0.8 : 0.2}] $e 1] \
        ${p}s1 "FIND v(svvdd) AT=[f $t1]" \
        ${p}s2 "FIND v(svvdd) AT=[f $t2]" \
        ${p}i "FIND i(vvdd) AT=[f $t2]" \
        ${p}v "FIND v(q) AT=[f $t2]"]
}

# {delay slew energy} of one output edge from edge_measures' values; checks that Q started and
# ended at its rails (within 2%) and crossed half the swing once, and that the delay is sane as
# a figure of kind delay_kind (ch::RANGE).
proc jobs::edge_figures {job values p e t50 t1 t2 load where {delay_kind delay}} {
    set vdd [dict get $job corner vdd]
    set before [dict get $values ${p}b]
    set after [dict get $values ${p}v]
    if {abs($before - ($e ? 0 : $vdd)) > 0.02 * $vdd || abs($after - ($e ? $vdd : 0)) > 0.02 * $vdd} {
        error "$where: Q is [format %.3g $before] V before the edge and [format %.3g $after] V after it, not at its rails: the run is too short or the cell failed"
    }
    if {abs([dict get $values ${p}f] - [dict get $values ${p}l]) > 1e-13} {
        error "$where: Q crosses half the swing more than once"
    }
    set delay [ch::sane $delay_kind [expr {[dict get $values ${p}f] - $t50}] $where]
    set slew [ch::sane slew [expr {abs([dict get $values ${p}hi] - [dict get $values ${p}lo])}] $where]
    set supplied [ch::delivered $vdd [dict get $values ${p}s1] [dict get $values ${p}s2] [dict get $values ${p}i] $t1 $t2]
    set energy [ch::sane energy [ch::internal $supplied $load $vdd] $where]
    return [list $delay $slew $energy]
}

# delay_PIN: Q's rise and fall from the data pin (enable high) or from the enable pin (rising,
# data opposite to Q), at each slew and load: one tran a table point, Q rising then falling.
proc jobs::delay {job dir pin} {
    variable SLEWS
    variable LOADS
    variable QUICK
    variable GAP
    set cell [dict get $job description]
    set data [dict get $cell data]
    set enable [dict get $cell enable]
    set session [spice::start [dict get $job name] $dir [deck $job]]
    set tables {}
    foreach slew $SLEWS {
        set r [ch::ramp $slew]
        set q [ch::ramp $QUICK]
        set rows {}
        foreach load $LOADS {
            set wait [settle $slew $load]
            if {$pin eq $data} {
                set t1 [expr {0.2e-9 + $r / 2}]
                set t2 [expr {$t1 + $wait}]
                set end1 [expr {$t2 - $r / 2 - 1e-12}]
                set until [expr {$t2 + $wait}]
                set inputs [list $data [list 0 [list [list $t1 $slew] [list $t2 $slew]]] $enable {1 {}}]
            } else {
                # enable falls, data rises, enable rises (Q rises); enable falls, data falls,
                # enable rises (Q falls). Only the enable's rising edges have the table's slew.
                set ta [expr {0.2e-9 + $q / 2}]
                set tb [expr {$ta + $GAP}]
                set t1 [expr {$tb + $GAP + $r / 2}]
                set tc [expr {$t1 + $wait}]
                set td [expr {$tc + $GAP}]
                set t2 [expr {$td + $GAP + $r / 2}]
                set end1 [expr {$tc - $q / 2 - 1e-12}]
                set until [expr {$t2 + $wait}]
                set inputs [list $data [list 0 [list [list $tb $QUICK] [list $td $QUICK]]] \
                    $enable [list 1 [list [list $ta $QUICK] [list $t1 $slew] [list $tc $QUICK] [list $t2 $slew]]]]
            }
            set start1 [expr {$t1 - $r / 2 - 1e-12}]
            set start2 [expr {$t2 - $r / 2 - 1e-12}]
            set values [tran $session $job $inputs $load $until \
                [concat [edge_measures $job r 1 $start1 $end1] [edge_measures $job f 0 $start2 $until]]]
            set where "[dict get $job name], slew [format %.4g $slew] s, load [format %.4g $load] F"
            lappend rows [list [edge_figures $job $values r 1 $t1 $start1 $end1 $load "$where, Q rising"] \
                               [edge_figures $job $values f 0 $t2 $start2 $until $load "$where, Q falling"]]
        }
        lappend tables $rows
    }
    spice::stop $session
    return [tables $tables {cell_rise 0 0 rise_transition 0 1 rise_power 0 2 cell_fall 1 0 fall_transition 1 1 fall_power 1 2}]
}

# The result of a 7x7 job from its tables of points {{delay slew energy} ...} for each edge:
# keys is {KEY EDGE FIELD ...}, KEY's table taking field FIELD of edge EDGE of every point.
proc jobs::tables {tables keys} {
    set result {}
    foreach {key e k} $keys {
        set table {}
        foreach rows $tables {
            set row {}
            foreach point $rows {
                lappend row [lindex $point $e $k]
            }
            lappend table $row
        }
        dict set result $key $table
    }
    return $result
}

# The undisturbed delay of Q after a data edge e (1 rise) of the given slew, enable high.
proc jobs::data_delay {session job slew e} {
    set cell [dict get $job description]
    set r [ch::ramp $slew]
    set t0 [expr {0.2e-9 + $r}]
    set until [expr {$t0 + $r + 5e-9}]
    set values [tran $session $job [list [dict get $cell data] [list [expr {1 - $e}] [list [list $t0 $slew]]] \
        [dict get $cell enable] {1 {}}] $jobs::LIGHT $until \
        [list qend "FIND v(q) AT=[f $until]" ql [crossing $job 0.5 $e LAST]]]
    set where "[dict get $job name]: the undisturbed delay at data slew [format %.4g $slew] s"
    if {![ch::ends_right [dict get $values qend] $e [dict get $job corner vdd]]} {
        error "$where: Q does not follow the data"
    }
    return [ch::sane delay [expr {[dict get $values ql] - $t0}] $where]
}

# One setup or hold trial: data edge e and the enable's falling edge gap apart (data first for
# a positive setup, enable first for a positive hold). Returns whether the cell passes: setup,
# Q ends at the new value within PUSHOUT of the undisturbed delay; hold, Q keeps the old value
# and moves by at most GLITCH of the swing.
proc jobs::race {session job kind e enable_slew data_slew undisturbed gap {room 0}} {
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    set re [ch::ramp $enable_slew]
    set rd [ch::ramp $data_slew]
    # Room before the first edge for the widest bracket (see jobs::constraint: room is its reach
    # when that was widened), and after the last one for Q to settle.
    set t0 [expr {max(2 * $undisturbed, $room) + 1.5 * ($re + $rd) + 0.2e-9}]
    if {$kind eq "setup"} {
        set tdata $t0
        set tenable [expr {$t0 + $gap}]
    } else {
        set tenable $t0
        set tdata [expr {$t0 + $gap}]
    }
    set until [expr {max($tdata, $tenable) + max($re, $rd) + 3 * $undisturbed + 2e-9}]
    set inputs [list [dict get $cell data] [list [expr {1 - $e}] [list [list $tdata $data_slew]]] \
        [dict get $cell enable] [list 1 [list [list $tenable $enable_slew]]]]
    if {$kind eq "setup"} {
        set values [tran $session $job $inputs $jobs::LIGHT $until [list qend "FIND v(q) AT=[f $until]"]]
        if {![ch::ends_right [dict get $values qend] $e $vdd]} {
            return 0
        }
        set values [spice::run $session [list "meas tran ql [crossing $job 0.5 $e LAST]"] ql]
        return [ch::in_time [expr {[dict get $values ql] - $tdata}] $undisturbed]
    }
    set extreme [expr {$e ? "MAX" : "MIN"}]
    set values [tran $session $job $inputs $jobs::LIGHT $until \
        [list qend "FIND v(q) AT=[f $until]" qx "$extreme v(q) FROM=0 TO=[f $until]"]]
    return [expr {[ch::ends_right [dict get $values qend] [expr {1 - $e}] $vdd]
                  && [ch::held [dict get $values qx] [expr {1 - $e}] $vdd]}]
}

# setup_DATA or hold_DATA against the enable's falling edge: rise_constraint (data rising) and
# fall_constraint (data falling), rows by the enable's slew, columns by the data's slew. Each
# point by bisection (ch::STEPS steps) between ends set from the undisturbed delay.
proc jobs::constraint {job dir kind} {
    variable CONSTRAINT_SLEWS
    set session [spice::start [dict get $job name] $dir [deck $job]]
    set result {}
    foreach e {1 0} key {rise fall} {
        set undisturbed {}
        foreach slew $CONSTRAINT_SLEWS {
            dict set undisturbed $slew [data_delay $session $job $slew $e]
        }
        set table {}
        foreach enable_slew $CONSTRAINT_SLEWS {
            set row {}
            foreach data_slew $CONSTRAINT_SLEWS {
                set d0 [dict get $undisturbed $data_slew]
                set reach [expr {2 * $d0 + [ch::ramp $enable_slew] + [ch::ramp $data_slew]}]
                set where "[dict get $job name] $key, enable slew [format %.4g $enable_slew] s, data slew [format %.4g $data_slew] s"
                # race takes a gap and a room: ch::widen passes both, the bisection the gap alone;
                # widen has run both ends of the bracket it returns, with that room, so the
                # bisection does not run them again (tried 1)
                set race [list jobs::race $session $job $kind $e $enable_slew $data_slew $d0]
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
        dict set result $key $table
    }
    spice::stop $session
    return $result
}

# One high pulse of the enable, width long from 50% to 50%, that should write e over the old
# value 1 - e. With undisturbed "" the enable stays high and it returns Q's delay (the
# undisturbed one); else whether Q ends at e within PUSHOUT of the undisturbed delay.
proc jobs::pulse_trial {session job e slew undisturbed width} {
    variable QUICK
    variable GAP
    set cell [dict get $job description]
    set r [ch::ramp $slew]
    set ta [expr {0.2e-9 + [ch::ramp $QUICK]}]
    set tb [expr {$ta + $GAP}]
    set t1 [expr {$tb + $GAP + $r}]
    set edges [list [list $ta $QUICK] [list $t1 $slew]]
    if {$undisturbed ne ""} {
        lappend edges [list [expr {$t1 + $width}] $slew]
        set until [expr {$t1 + $width + $r + 3 * $undisturbed + 2e-9}]
    } else {
        set until [expr {$t1 + $r + 5e-9}]
    }
    set inputs [list [dict get $cell data] [list [expr {1 - $e}] [list [list $tb $QUICK]]] \
        [dict get $cell enable] [list 1 $edges]]
    set values [tran $session $job $inputs $jobs::LIGHT $until [list qend "FIND v(q) AT=[f $until]"]]
    set written [ch::ends_right [dict get $values qend] $e [dict get $job corner vdd]]
    if {$undisturbed eq ""} {
        if {!$written} {
            error "[dict get $job name]: Q does not follow a long enable pulse of slew [format %.4g $slew] s"
        }
    } elseif {!$written} {
        return 0
    }
    set values [spice::run $session [list "meas tran ql [crossing $job 0.5 $e LAST]"] ql]
    set delay [expr {[dict get $values ql] - $t1}]
    if {$undisturbed eq ""} {
        return [ch::sane delay $delay "[dict get $job name]: the undisturbed delay at enable slew [format %.4g $slew] s"]
    }
    return [ch::in_time $delay $undisturbed]
}

# pulse_ENABLE: the shortest high pulse of the enable that writes either level, at each slew:
# the worst of the two writes, each by bisection between 0 and a width set from the delay.
proc jobs::pulse {job dir} {
    variable CONSTRAINT_SLEWS
    set session [spice::start [dict get $job name] $dir [deck $job]]
    set widths {}
    foreach slew $CONSTRAINT_SLEWS {
        set both {}
        foreach e {1 0} {
            set d0 [pulse_trial $session $job $e $slew "" 0]
            set where "[dict get $job name], writing $e, slew [format %.4g $slew] s"
            if {[catch {ch::bisect [expr {2 * $d0 + [ch::ramp $slew]}] 0.0 $ch::STEPS \
                    [list jobs::pulse_trial $session $job $e $slew $d0]} found]} {
                error "$where: $found"
            }
            lappend both [ch::sane pulse [lindex $found 0] $where]
        }
        lappend widths [ch::worst $both]
    }
    spice::stop $session
    return [list high $widths]
}

# Measures of one input edge of pin, starting at t1 with the next edge at t2: the charge that
# its source and the energy that the supply deliver. Prefix p names them.
proc jobs::input_measures {cell pin p t1 t2} {
    set source v[node $cell $pin]
    return [list \
        ${p}q1 "FIND v(s$source) AT=[f $t1]" ${p}q2 "FIND v(s$source) AT=[f $t2]" ${p}j "FIND i($source) AT=[f $t2]" \
        ${p}s1 "FIND v(svvdd) AT=[f $t1]" ${p}s2 "FIND v(svvdd) AT=[f $t2]" ${p}i "FIND i(vvdd) AT=[f $t2]" \
        ${p}v "FIND v(q) AT=[f $t2]"]
}

# A sequence of input edges {pin slew q (Q after it) measured} from data low, enable high, Q low:
# each edge waits for the one before; returns {inputs until windows} with one window
# {pin edge t1 t2 q} for each measured edge.
proc jobs::sequence {job steps} {
    variable GAP
    set cell [dict get $job description]
    set levels [list [dict get $cell data] 0 [dict get $cell enable] 1]
    set edges [dict create [dict get $cell data] {} [dict get $cell enable] {}]
    set t 0.2e-9
    set q 0
    set marks {}
    foreach step $steps {
        lassign $step pin slew after measured
        set r [ch::ramp $slew]
        set t50 [expr {$t + $r / 2}]
        dict lappend edges $pin [list $t50 $slew]
        dict set levels $pin [expr {1 - [dict get $levels $pin]}]
        lappend marks [list $pin [dict get $levels $pin] $t $after $measured]
        set t [expr {$t + $r + ($after != $q ? [settle $slew $jobs::LIGHT] : $GAP)}]
        set q $after
    }
    set windows {}
    foreach mark $marks next [lrange $marks 1 end] {
        lassign $mark pin edge t1 after measured
        set t2 [expr {$next eq "" ? $t : [lindex $next 2] - 1e-12}]
        if {$measured} {
            lappend windows [list $pin $edge [expr {$t1 - 1e-12}] $t2 $after]
        }
    }
    set inputs {}
    foreach pin [list [dict get $cell data] [dict get $cell enable]] start {0 1} {
        lappend inputs $pin [list $start [dict get $edges $pin]]
    }
    return [list $inputs $t $windows]
}

# Runs a sequence and returns, for each measured edge, {pin edge capacitance energy}: the charge
# its source moved over the swing, and the energy the supply gave, each beyond the standing current.
proc jobs::input_run {session job steps where} {
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    lassign [sequence $job $steps] inputs until windows
    set measures {}
    set k 0
    foreach window $windows {
        lassign $window pin edge t1 t2
        lappend measures {*}[input_measures $cell $pin w[incr k] $t1 $t2]
    }
    set values [tran $session $job $inputs $jobs::LIGHT $until $measures]
    return [input_figures $values $windows $vdd $where Q]
}

# For each measured window {pin edge t1 t2 after} (measures w1, w2 ... of input_measures), in
# order: {pin edge capacitance energy}, the charge its source moved over the swing and the energy
# the supply gave, each beyond the standing current; the output (named out in messages) must be
# at level after at the window's end.
proc jobs::input_figures {values windows vdd where out} {
    set found {}
    set k 0
    foreach window $windows {
        lassign $window pin edge t1 t2 after
        set p w[incr k]
        set here "$where, $pin [expr {$edge ? {rising} : {falling}}] at [format %.4g $t1] s"
        if {![ch::ends_right [dict get $values ${p}v] $after $vdd]} {
            error "$here: $out is not at $after after the edge"
        }
        set capacitance [ch::sane capacitance [ch::capacitance [dict get $values ${p}q1] [dict get $values ${p}q2] \
            [dict get $values ${p}j] $t1 $t2 $vdd] $here]
        set energy [ch::sane energy [ch::delivered $vdd [dict get $values ${p}s1] [dict get $values ${p}s2] \
            [dict get $values ${p}i] $t1 $t2] $here]
        lappend found [list $pin $edge $capacitance $energy]
    }
    return $found
}

proc jobs::mean {values} {
    if {![llength $values]} {
        error "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# inputs: each input pin's capacitance (charge over swing, at the quick slew, edges that switch Q
# and edges that don't) and internal energy (the supply's, for edges that switch no output, at
# each slew of the table).
proc jobs::inputs {job dir} {
    variable SLEWS
    variable QUICK
    set cell [dict get $job description]
    set data [dict get $cell data]
    set enable [dict get $cell enable]
    set session [spice::start [dict get $job name] $dir [deck $job]]
    set result {}
    # Capacitance: data with enable high (Q follows) and low; enable with data equal to Q, and
    # rising with data opposite (a write).
    set steps [list \
        [list $data $QUICK 1 1] [list $data $QUICK 0 1] [list $enable $QUICK 0 1] \
        [list $data $QUICK 0 1] [list $enable $QUICK 1 1] [list $enable $QUICK 1 1] \
        [list $data $QUICK 1 1] [list $data $QUICK 1 1] [list $enable $QUICK 1 1]]
    set farads {}
    foreach found [input_run $session $job $steps "[dict get $job name], capacitance"] {
        lassign $found pin edge capacitance
        dict lappend farads $pin,$edge $capacitance
        dict lappend farads $pin $capacitance
    }
    foreach pin [list $data $enable] {
        dict set result capacitance $pin [list [mean [dict get $farads $pin]] \
            [mean [dict get $farads $pin,1]] [mean [dict get $farads $pin,0]]]
    }
    # Internal energy of edges that switch nothing: data with enable low; enable with data equal
    # to Q, both levels.
    foreach slew $SLEWS {
        set steps [list \
            [list $enable $QUICK 0 0] [list $data $slew 0 1] [list $data $slew 0 1] \
            [list $enable $slew 0 1] [list $enable $slew 0 1] [list $enable $QUICK 0 0] \
            [list $data $QUICK 1 0] [list $enable $slew 1 1] [list $enable $slew 1 1]]
        set energies {}
        foreach found [input_run $session $job $steps "[dict get $job name], energy at slew [format %.4g $slew] s"] {
            lassign $found pin edge capacitance energy
            dict lappend energies $pin,$edge $energy
        }
        foreach pin [list $data $enable] {
            lappend rise($pin) [mean [dict get $energies $pin,1]]
            lappend fall($pin) [mean [dict get $energies $pin,0]]
        }
    }
    spice::stop $session
    foreach pin [list $data $enable] {
        dict set result rise_power $pin $rise($pin)
        dict set result fall_power $pin $fall($pin)
    }
    return $result
}

# The states of a latch whose leakage is listed: {data enable q}, as the kit lists dlxtp_1's.
proc jobs::states {} {
    return {{1 1 1} {0 0 0} {0 1 0} {1 0 1} {1 0 0} {0 0 1}}
}

# leakage: the DC power that the supply delivers in each state, from one operating point of one
# copy of the cell for each state, its inner nodes set to the state (.nodeset), at gmin 1e-15.
proc jobs::leakage {job dir} {
    set cell [dict get $job description]
    set vdd [dict get $job corner vdd]
    set lines [header $job]
    set names {}
    set k 0
    foreach state [states] {
        lassign $state d g q
        set levels [list [dict get $cell data] $d [dict get $cell enable] $g [dict get $cell output] $q]
        set nodes {}
        foreach port [dict get $job ports] {
            set n [node $cell $port]
            lappend nodes [expr {$n in {0 vdd} ? ($n eq "vdd" ? "vdd$k" : "0") : "${n}$k"}]
        }
        lappend lines "xs$k $nodes [dict get $job cell]" "vvdd$k vdd$k 0 $vdd" \
            "vd$k [node $cell [dict get $cell data]]$k 0 [expr {$d * $vdd}]" \
            "vg$k [node $cell [dict get $cell enable]]$k 0 [expr {$g * $vdd}]" \
            ".nodeset v([node $cell [dict get $cell output]]$k)=[expr {$q * $vdd}]"
        foreach {inner level} [dict get $cell nodes] {
            set name [string trimleft $level !]
            set value [expr {[dict get $levels $name] ^ ([string index $level 0] eq "!")}]
            lappend lines ".nodeset v(xs$k.$inner)=[expr {$value * $vdd}]"
        }
        lappend names lk$k lq$k
        incr k
    }
    lappend lines ".option noinit klu" ".end"
    set session [spice::start [dict get $job name] $dir [join $lines \n]]
    set prints {}
    for {set k 0} {$k < [llength [states]]} {incr k} {
        lappend prints "let lk$k = i(vvdd$k)" "print lk$k" "let lq$k = v([node $cell [dict get $cell output]]$k)" "print lq$k"
    }
    set values [spice::run $session [concat {{option gmin=1e-15} op} $prints] $names]
    spice::stop $session
    set result {}
    set k 0
    foreach state [states] {
        lassign $state d g q
        set where "[dict get $job name], state D=$d GATE=$g Q=$q"
        if {![ch::ends_right [dict get $values lq$k] $q $vdd]} {
            error "$where: the operating point lost the state (Q at [dict get $values lq$k] V)"
        }
        lappend result [list $state [ch::sane leakage [expr {-$vdd * [dict get $values lk$k]}] $where]]
        incr k
    }
    return [list states $result]
}

# char/measure.tcl: the characteriser's pure procedures, with no ngspice in them: input ramps,
# the bisection, the pass tests of the constraints, the worst of several values, energy and
# charge from integrated currents, and the range every figure must lie in. tests/test_char*.py
# run these with tclsh.

namespace eval ch {
    # Constraint definitions (section 5 of the architecture): the limit is where the delay has
    # pushed out by PUSHOUT (setup, pulse width), or where Q has moved GLITCH of the swing (hold),
    # or where Q ends more than END of the swing away from its value.
    variable PUSHOUT 0.10
    variable GLITCH 0.10
    variable END 0.10
    # Bisection steps, fixed (R11).
    variable STEPS 8
    # Sane ranges, in SI units: a figure outside stops the run. arc_delay is a clock mux's
    # delay from a clock or its reset, which a slow edge makes negative (the output crosses 50%
    # before the input does), as in the kit's own tables at ff.
    variable RANGE {
        delay       {1e-13 2e-8}
        arc_delay   {-1e-9 2e-8}
        slew        {1e-13 2e-8}
        energy      {-1e-11 1e-11}
        capacitance {1e-17 5e-14}
        leakage     {1e-16 1e-6}
        constraint  {-1e-8 1e-8}
        pulse       {0 1e-8}
    }
}

# The full 0-100% time of a straight ramp whose 20-80% time is slew.
proc ch::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# PWL points {t v t v ...} of an input that starts at level v0 (0 or 1) and turns over at each
# edge {t50 slew}: each edge is a straight ramp centred on t50, and ramps that overlap add up
# (a pulse shorter than its ramps), clipped to the rails, as signoff's own driver does.
proc ch::pwl {v0 vdd edges} {
    set times {0.0}
    set ramps {}
    set level $v0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t50 slew
        set r [ramp $slew]
        set a [expr {$t50 - $r / 2.0}]
        set b [expr {$t50 + $r / 2.0}]
        if {$a <= 0} {
            error "an input edge at [format %.4g $t50] s starts before time 0"
        }
        set level [expr {1 - $level}]
        lappend ramps [list $a $b [expr {$level ? 1 : -1}]]
        lappend times $a $b
    }
    set points {}
    foreach t [lsort -real -unique $times] {
        set share $v0
        foreach ramp $ramps {
            lassign $ramp a b sign
            set share [expr {$share + $sign * ($t <= $a ? 0.0 : $t >= $b ? 1.0 : ($t - $a) / ($b - $a))}]
        }
        set share [expr {min(1.0, max(0.0, $share))}]
        lappend points [format %.12g $t] [format %.9g [expr {$share * $vdd}]]
    }
    return $points
}

# Bisection with a fixed step count between an end where test passes and one where it fails.
# test is a command prefix called with one value, returning 1 (passes) or 0. Both ends are tried
# first; an end that does not do as stated stops the run. Returns the passing end of the last
# bracket (the limit, on the safe side) and the failing end: {pass fail}. With tried 1 the
# caller has just run this very test at both ends and seen them pass and fail (ch::widen), and
# they are not run again.
proc ch::bisect {pass fail steps test {tried 0}} {
    if {$tried ni {0 1}} {
        error "bisection: tried is 0 or 1, not '$tried'"
    }
    if {!$tried && ![{*}$test $pass]} {
        error "bisection: the end [format %.4g $pass] that should pass fails"
    }
    if {!$tried && [{*}$test $fail]} {
        error "bisection: the end [format %.4g $fail] that should fail passes"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($pass + $fail) / 2.0}]
        if {[{*}$test $middle]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return [list $pass $fail]
}

# The reach of a bracket [reach, -reach] for ch::bisect: the first of reach, 2 reach, 4 reach ...
# (at most 2^times reach) whose positive end passes and negative end fails. A constraint that lies
# beyond the delay-based first guess (dlhr_1's restorer ring is written after its output follows
# D) is still bracketed, by a fixed count of doublings; none that brackets is an error.
# test is called as {*}$test gap room, where room is the reach tried (for the run's lead time).
proc ch::widen {reach times test} {
    if {!($reach > 0) || $times < 0} {
        error "bisection: a reach of $reach s and $times doublings bracket nothing"
    }
    for {set k 0} {$k <= $times} {incr k} {
        set r [expr {$reach * double(1 << $k)}]
        if {[{*}$test $r $r] && ![{*}$test [expr {-$r}] $r]} {
            return $r
        }
    }
    error "bisection: no reach up to [format %.4g $r] s passes at its positive end and fails at its negative end"
}

# Whether text is a finite number in decimal or exponent notation (not nan, not inf).
proc ch::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The worst (largest) of several values, each a number.
proc ch::worst {values} {
    if {![llength $values]} {
        error "no value to take the worst of"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$value is not a number"
        }
    }
    set most [lindex $values 0]
    foreach value $values {
        if {$value > $most} {
            set most $value
        }
    }
    return $most
}

# Whether Q ended at its wanted level: within END of the swing of the rail.
proc ch::ends_right {volts wanted vdd} {
    variable END
    set rail [expr {$wanted ? $vdd : 0.0}]
    return [expr {abs($volts - $rail) <= $END * $vdd}]
}

# Whether a delay has pushed out no more than PUSHOUT beyond the undisturbed one.
proc ch::in_time {delay undisturbed} {
    variable PUSHOUT
    return [expr {$delay <= (1.0 + $PUSHOUT) * $undisturbed}]
}

# Whether an output that should stand at level held moved no more than GLITCH of the swing
# towards the other rail: extreme is its furthest excursion (its maximum when it holds 0).
proc ch::held {extreme held vdd} {
    variable GLITCH
    set away [expr {$held ? $vdd - $extreme : $extreme}]
    return [expr {$away <= $GLITCH * $vdd}]
}

# Charge a source delivers between t1 and t2 beyond its standing current. Each source of a deck
# has a sense integrator (jobs::sense): 1 F, fed the source's branch current (negative while it
# delivers) and shunted by 1 Ohm for its operating point, so its volts at t1 and t2 give the
# integral of the current as ngspice integrated it; standing is the current at t2.
proc ch::charge {sense1 sense2 standing t1 t2} {
    set integral [expr {($sense2 - $sense1) + ($sense1 + $sense2) / 2.0 * ($t2 - $t1)}]
    return [expr {-($integral - $standing * ($t2 - $t1))}]
}

# Energy a source of the given volts delivers between t1 and t2 beyond its standing current.
proc ch::delivered {volts sense1 sense2 standing t1 t2} {
    return [expr {$volts * [charge $sense1 $sense2 $standing $t1 $t2]}]
}

# Internal energy of one output edge: what the supply delivered less half of C*V^2 of the load.
# For a rise the supply charges the load (C*V^2, half of it stored); for a fall it gives none, so
# rise plus fall is the supply's energy less C*V^2, as switching power counts 1/2 C*V^2 an edge.
proc ch::internal {supplied load vdd} {
    return [expr {$supplied - 0.5 * $load * $vdd * $vdd}]
}

# Capacitance of an input from the charge its source moved over one edge of swing volts.
proc ch::capacitance {sense1 sense2 standing t1 t2 volts} {
    return [expr {abs([charge $sense1 $sense2 $standing $t1 $t2]) / $volts}]
}

# A figure of the given kind (a key of RANGE), checked: a number within its sane range, or the run
# stops with a message that names where it comes from.
proc ch::sane {kind value where} {
    variable RANGE
    if {![dict exists $RANGE $kind]} {
        error "$where: no sane range for figures of kind $kind"
    }
    if {![is_number $value]} {
        error "$where: the $kind is $value, not a number"
    }
    lassign [dict get $RANGE $kind] low high
    if {$value < $low || $value > $high} {
        error "$where: the $kind [format %.4g $value] lies outside its sane range $low to $high"
    }
    return $value
}

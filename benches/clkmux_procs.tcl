# benches/clkmux_procs.tcl: the waveform measures of the clock-mux glitch bench
# (benches/clkmux_glitch.tcl): reading ngspice `wrdata` output, 50% crossings, the pulses of a
# digital waveform (runts included), the narrowest pulse, duty-cycle distortion and the time both
# enables are on. No ngspice in here; tests/test_clkmux_pulses.py runs it with tclsh.
#
# Units: time in s, voltage in V. A waveform is two lists of equal length, times and values.

namespace eval cm {
    # A runt: leaving the rail by more than RAIL of the supply and coming back without crossing 50%.
    variable RAIL 0.1
}

# A decimal number (as ngspice writes them), finite; anything else is an error naming where.
proc cm::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            || [catch {expr {double($text)}} value] || $value != $value || abs($value) > 1e300} {
        error "$where: '$text' is not a number"
    }
    return $value
}

# Returns {time {t ...} NAME {v ...} ...} from an ngspice `wrdata` file of the vectors NAMES (each
# row: for each vector its time and its value). Fails, naming the file and line, on a missing or
# empty file, a field that is not a number, a row with the wrong number of columns, time columns of
# one row that disagree, time not strictly increasing, or fewer than 2 rows.
proc cm::read_wave {path names} {
    if {![file isfile $path]} {
        error "$path: there is no wrdata file"
    }
    set stream [open $path]
    set lines [split [read $stream] "\n"]
    close $stream
    set columns [expr {2 * [llength $names]}]
    set times {}
    set wave [dict create]
    foreach name $names {
        dict set wave $name {}
    }
    set n 0
    foreach line $lines {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path:$n: [llength $fields] columns, not $columns for the vectors $names"
        }
        set row {}
        foreach field $fields {
            lappend row [cm::number $field "$path:$n"]
        }
        set t [lindex $row 0]
        foreach {time value} $row name $names {
            if {$time != $t} {
                error "$path:$n: the time of $name ($time) is not that of [lindex $names 0] ($t)"
            }
            dict lappend wave $name $value
        }
        if {[llength $times] > 0 && $t <= [lindex $times end]} {
            error "$path:$n: time $t does not follow [lindex $times end]"
        }
        lappend times $t
    }
    if {[llength $times] == 0} {
        error "$path: the wrdata file is empty"
    }
    if {[llength $times] < 2} {
        error "$path: [llength $times] row, a waveform needs 2"
    }
    return [dict merge [dict create time $times] $wave]
}

# Fails unless TIMES and VALUES are a waveform of at least 2 samples.
proc cm::check_wave {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform of [llength $times] times and [llength $values] values"
    }
}

# Returns the crossings of LEVEL, {{t sense} ...} in time order (sense 1 rising, 0 falling), t
# interpolated linearly between the samples either side. Samples exactly at LEVEL are skipped: a
# waveform that passes through the level on them crosses once, at the first of them; one that
# touches it and goes back does not cross. Fails on a malformed waveform.
proc cm::crossings {times values level} {
    cm::check_wave $times $values
    set found {}
    set side 0
    set on -1
    foreach t $times v $values {
        if {$v == $level} {
            if {$on < 0} {
                set on $t
            }
            continue
        }
        set now [expr {$v > $level ? 1 : -1}]
        if {$side != 0 && $now != $side} {
            if {$on >= 0} {
                set tx $on
            } else {
                set tx [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
            lappend found [list $tx [expr {$now > 0}]]
        }
        set side $now
        set on -1
        set t0 $t
        set v0 $v
    }
    return $found
}

# The value at time T (T within the waveform), by linear interpolation.
proc cm::at {times values t} {
    set k [expr {max(1, min([llength $times] - 1, [lsearch -sorted -real -bisect $times $t] + 1))}]
    set t0 [lindex $times $k-1]
    set v0 [lindex $values $k-1]
    set t1 [lindex $times $k]
    set v1 [lindex $values $k]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Returns the runts within [A, B], where the waveform stands at LEVEL (1 high, 0 low): each time it
# is on its rail (within RAIL of vdd), leaves it by more and comes back to it, {t t runt 0} at its
# extreme (the earliest of equal ones), runt the other level. An excursion not on the rail before
# it or not back by B (an edge into or out of the interval) is none.
proc cm::runts {times values vdd a b level} {
    variable RAIL
    set found {}
    set onrail 0
    set away 0
    foreach t [concat [list $a] $times [list $b]] v [concat [list [cm::at $times $values $a]] $values \
            [list [cm::at $times $values $b]]] {
        if {$t < $a || $t > $b} {
            continue
        }
        set depth [expr {$level ? $vdd - $v : $v}]
        if {$depth <= $RAIL * $vdd} {
            if {$away} {
                lappend found [list $tx $tx [expr {!$level}] 0.0]
            }
            set onrail 1
            set away 0
        } elseif {$onrail && (!$away || $depth > $deepest)} {
            set away 1
            set deepest $depth
            set tx $t
        }
    }
    return $found
}

# Returns the pulses of a digital waveform of supply VDD between FROM and TO (default all), in
# time order: each {start end level width}, start and end its 50% crossings, level 1 high and 0 low;
# a runt (see cm::runts) is {t t level 0}, level that of the runt. Before the first and after the
# last crossing are no pulses but may hold runts. Fails on a malformed waveform, or FROM/TO outside
# it or in the wrong order.
proc cm::pulses {times values vdd {from {}} {to {}}} {
    cm::check_wave $times $values
    if {$from eq {}} {
        set from [lindex $times 0]
    }
    if {$to eq {}} {
        set to [lindex $times end]
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $from >= $to} {
        error "pulses from $from to $to, outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set edges {}
    foreach edge [cm::crossings $times $values [expr {0.5 * $vdd}]] {
        if {[lindex $edge 0] >= $from && [lindex $edge 0] <= $to} {
            lappend edges $edge
        }
    }
    if {[llength $edges] > 0} {
        set level [expr {![lindex $edges 0 1]}]
    } else {
        set level [expr {[cm::at $times $values $from] > 0.5 * $vdd}]
    }
    set found {}
    set a $from
    set first 1
    foreach edge [concat $edges [list [list $to {}]]] {
        lassign $edge b sense
        lappend found {*}[cm::runts $times $values $vdd $a $b $level]
        if {!$first && $sense ne {}} {
            lappend found [list $a $b $level [expr {$b - $a}]]
        }
        set a $b
        set level $sense
        set first 0
    }
    return [lsort -real -index 0 $found]
}

# Returns the pulse of least width of PULSES, the earliest of equal ones. Fails on an empty list.
proc cm::narrowest {pulses} {
    if {[llength $pulses] == 0} {
        error "no pulses to pick the narrowest of"
    }
    set best [lindex $pulses 0]
    foreach p $pulses {
        if {[lindex $p 3] < [lindex $best 3] || ([lindex $p 3] == [lindex $best 3] && [lindex $p 0] < [lindex $best 0])} {
            set best $p
        }
    }
    return $best
}

# Returns the greatest |width - HALF| / HALF * 100 over PULSES (duty-cycle distortion, %). Fails on
# an empty list or HALF not above 0.
proc cm::dcd_pct {pulses half} {
    if {[llength $pulses] == 0} {
        error "no pulses to take the duty-cycle distortion of"
    }
    if {!($half > 0)} {
        error "a half period of $half"
    }
    set worst 0.0
    foreach p $pulses {
        set worst [expr {max($worst, abs([lindex $p 3] - $half) / $half * 100.0)}]
    }
    return $worst
}

# Returns the total time both enables E0 and E1 (sampled at TIMES) are above RAIL of VDD, their
# crossings interpolated linearly; 0 if never. Fails on malformed waveforms.
proc cm::both_on {times e0 e1 vdd} {
    variable RAIL
    cm::check_wave $times $e0
    cm::check_wave $times $e1
    set th [expr {$RAIL * $vdd}]
    set total 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times $k-1]
        set t1 [lindex $times $k]
        set lo $t0
        set hi $t1
        foreach e [list $e0 $e1] {
            set v0 [lindex $e $k-1]
            set v1 [lindex $e $k]
            if {$v0 <= $th && $v1 <= $th} {
                set hi $lo
            } elseif {$v0 <= $th || $v1 <= $th} {
                set tx [expr {$t0 + ($th - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$v0 > $th} {
                    set hi [expr {min($hi, $tx)}]
                } else {
                    set lo [expr {max($lo, $tx)}]
                }
            }
        }
        set total [expr {$total + max(0.0, $hi - $lo)}]
    }
    return $total
}

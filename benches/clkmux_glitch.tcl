# benches/clkmux_glitch.tcl: the clock-mux glitch study (architecture, Studies 2), the command of
# [[bench]] clkmux_glitch. signoff runs it once a corner, from the project's root, with
# SIGNOFF_HEADER (models), SIGNOFF_NETLIST (the cells of the bench's `cell` list: with
# `signoff sim --schematic`, ixsafe__clkmux2gf_1 from its CDL), SIGNOFF_DIR, SIGNOFF_CORNER and
# SIGNOFF_VDD set:
#
#   tclsh benches/clkmux_glitch.tcl
#
# Two ngspice sessions a corner (char/session.tcl, one thread each, used in turn): one holds
# ixsafe__clkmux2gf_1 (xdut, output x), the other sky130_fd_sc_hd__mux2_1 (xm, output xm), which
# takes the held and sweep runs only; each output is loaded by four sky130_fd_sc_hd__inv_1 inputs
# on a supply of their own. Every run alters the input sources, runs a transient and writes the
# waveforms (wrdata), which benches/clkmux_procs.tcl measures: pulses between 50% crossings, and
# any excursion past 10% of the supply that never crosses 50% as a pulse of width 0.
# Clocks: A0 of period 10 ns, A1 of 16.18 ns, 50% duty, straight ramps of the kit Liberty's third
# input-transition point (RAMP below, 20-80%), their first rising edges at 10 and 16.18 ns.
#
# Runs, in this order:
#   held     S held at 0, then at 1 (after reset, both clocks running): the held pulses of the
#            selected clock, once the mux has settled, at the bench's step (narrowest_held, the
#            runt ratio's denominator) and again at a largest step of FINE (dcd_pct); the shift
#            in width between the two must be alike, within SPREAD, for all pulses of a level,
#            or the bench stops (glitch::held; step_error_ps, the largest shift).
#   sweep    S rises 64 times at offsets spread over A0's period around A0's rising edge (the
#            edge that samples it), and falls 64 times at offsets spread over A1's period around
#            A1's rising edge, alternately, each after the nominal end of the switch before it;
#            in two transients of 32 offsets each (glitch::sweep says why).
#   decide   for each element that samples S or the other side's state, the input's time is
#            bisected (STEPS steps) to the element's decision point, then the whole switch is
#            simulated at both ends of the last bracket, printing the settling time of the
#            element's output: s0 (S rising at A0's edge), s1 (S falling at A1's edge), sl (S
#            reversed as the select latch closes), phase0 (A0's edge as e1 falls, design review
#            S4), phase1 (A1's edge as e0 falls).
#   reverse  a switch each way, its steps read from the waveforms (S's edge; the old side's s
#            and e falling; the new side's s and e rising), then S reversed just after each step
#            (second review, case 2).
#   reset    from every combination of the stored nodes (s0, e0, s1, e1, sl; each flip-flop set
#            through its master, which is left holding the value), forced with the clocks high,
#            then RESET_B low and high: S = 0 and S = 1 with A1 stopped (high), and, from the
#            eight states whose sides each have s and e equal, S = 1 with A0 stopped (second
#            review, case 3; review T1).
#   stopped  reported: a switch towards a stopped clock, and both clocks stopped.
#
# Prints "name = number":
#   runt_ratio       shortest output pulse of every run that changes S or releases reset /
#                    narrowest_held (locked row clkmux_runt)
#   dcd_pct          greatest |held pulse - half-period| / half-period, in % (row clkmux_dcd)
#   pulse_over_half  the shortest pulse / the shorter input half-period (5 ns)
#   narrowest_held_ps, shortest_ps, and the shortest of each run kind (sweep_ps, decide_ps,
#   reverse_ps, reset_ps); both_on_ps (time both enables were above 10% of the supply, all runs);
#   missed (switches or resets that did not end with the enable S selects on and the other off,
#   or a stored node not cleared in reset); settle_ps_ELEMENT and bracket_fs_ELEMENT for each
#   decision point; sync_fmax_mhz = 1 / (2 x the longest settling time of s0, s1, phase0 and
#   phase1), at the bracket width reached: the clock rate at which the synchroniser settles
#   within the high half-period, before the enable latch opens on the falling edge (on the safe
#   side: the enable may take a late s up to the next rising edge, where its latch closes); for
#   mux2_1 (reported), over its held and sweep runs: mux2_narrowest_held_ps, mux2_shortest_ps,
#   mux2_runt_ratio; stopped_*; minutes.
# Any ngspice error, failed measure, unreadable waveform or an input that did not do as planned
# exits 1 with a message.

set here [file dirname [file normalize [info script]]]
source [file join $here .. char session.tcl]
source [file join $here clkmux_procs.tcl]

namespace eval glitch {
    variable PORTS {
        ixsafe__clkmux2gf_1 {A0 A1 S RESET_B X VGND VNB VPB VPWR}
        sky130_fd_sc_hd__mux2_1 {A0 A1 S VGND VNB VPB VPWR X}
        sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}
    }
    variable P0 10e-9
    variable P1 16.18e-9
    # 20-80% ramps, the third point of the input-transition index of sky130_fd_sc_hd__mux2_1's
    # A0-to-X cell_rise table at each corner (sky130_fd_sc_hd__CORNER.lib).
    variable RAMP {tt_025C_1v80 53.1329e-12 ss_100C_1v60 79.3701e-12 ff_n40C_1v95 53.1329e-12}
    # Setup the nominal schedule of a switch allows at each sampling edge, and room after the
    # enable's edge (glitch::switch_end): at 0.5 ns, and at 1 ns with the check 0.5 ns before the
    # next S edge, switches at ss_100C_1v60 were checked before their enable had reached 90%.
    variable MARGIN 1.5e-9
    variable OFFSETS 64
    variable STEPS 10
    # The transient's step (its largest time step: waveforms are written at every time point that
    # ngspice takes), the fine step of the held runs' second pass, and how far apart the shifts
    # of held pulses' widths between the two may lie for pulses of one level (glitch::held): the
    # runt row's tolerance is 0.1% of a 5 ns pulse (5 ps), and widths whose error varies by at
    # most half of that from pulse to pulse keep the ratio's error within 0.05%. Measured on held
    # runs (2026-12-20, against a 5 ps step): at a 50 ps step the shifts lay 2.0 ps apart (A0) and
    # 5.9 ps (A1) at ff_n40C_1v95, at 35 ps 2.4 ps apart at tt_025C_1v80, at 25 ps 0.01 ps apart
    # at ff_n40C_1v95; a 25 ps step takes about twice the time of a 50 ps one.
    variable TSTEP 25e-12
    variable FINE 10e-12
    variable SPREAD 2.5e-12
    variable RELTOL 1e-3
    # Forced nodes of the reset runs: the node, and what it sets.
    variable FORCED {sl sl xside0.m1 s0 e0 e0 xside1.m1 s1 e1 e1}
    variable STORED {s0 e0 s1 e1}
    # Vectors written by every run.
    # Vectors written by every run of each design's session.
    variable WAVES {cell {x xdut.e0 xdut.e1 xdut.s0 xdut.s1 xdut.sl} mux2 {xm}}
    # Sources in series on each input, and high pulses a source holds at most.
    variable CHAIN 4
    variable GROUP 16
}

proc glitch::fmt {values} {
    return [join [lmap v $values {format %.12g $v}]]
}

# The edges {t50 slew} of a train of half-periods p/2 whose first edge is at t0, up to t1; a
# clock of period p that first rises at t0 when it starts low.
proc glitch::train {t0 p t1 slew} {
    set edges {}
    for {set k 0} {1} {incr k} {
        set t [expr {$t0 + $k * $p / 2.0}]
        if {$t >= $t1} {
            return $edges
        }
        lappend edges [list $t $slew]
    }
}

# The first rising edge of the clock at or after t.
proc glitch::next_rise {first p t} {
    if {$t <= $first} {
        return $first
    }
    # a quotient within 1e-9 of a whole number is that number (t on an edge, in floating point)
    set q [expr {($t - $first) / $p}]
    return [expr {$first + ($q - floor($q) < 1e-9 ? floor($q) : ceil($q)) * $p}]
}

proc glitch::deck {header netlist vdd design} {
    variable FORCED
    variable CHAIN
    variable RELTOL
    set lines [list "* clkmux_glitch: $design" ".include \"$header\"" ".include \"$netlist\"" \
        "vpwr vpwr 0 $vdd" "vload vl 0 $vdd"]
    # Each input is CHAIN PWL sources in series (ngspice takes an alter line of about 4000
    # characters at most, so a long input is split into groups of pulses), and a clock has a
    # periodic pulse source at the bottom of its chain as well.
    foreach pin {a0 a1 s rb fon} {
        for {set k 1} {$k <= $CHAIN} {incr k} {
            set top [expr {$k == 1 ? $pin : "${pin}_c[expr {$k - 1}]"}]
            set bottom [expr {$k == $CHAIN && $pin ni {a0 a1} ? 0 : "${pin}_c$k"}]
            lappend lines "v${pin}_$k $top $bottom pwl(0 0)"
        }
        if {$pin in {a0 a1}} {
            lappend lines "v${pin}_p ${pin}_c$CHAIN 0 pulse(0 0 1n 0.1n 0.1n 1n 3n)"
        }
    }
    if {$design eq "cell"} {
        set out x
        lappend lines "xdut a0 a1 s rb x 0 0 vpwr vpwr ixsafe__clkmux2gf_1"
        # Forcing of stored nodes (reset runs): while fon is 1, 10 mS pull each to its target.
        foreach {node what} $FORCED {
            set n [string map {. _} $node]
            lappend lines "vft_$n ft_$n 0 pwl(0 0)" "bf_$n 0 xdut.$node i = 1e-2 * v(fon) * (v(ft_$n) - v(xdut.$node))"
        }
    } elseif {$design eq "mux2"} {
        set out xm
        lappend lines "xm a0 a1 s 0 0 vpwr vpwr xm sky130_fd_sc_hd__mux2_1"
    } else {
        error "clkmux_glitch: no design $design"
    }
    foreach k {1 2 3 4} {
        lappend lines "xl${out}$k $out 0 0 vl vl nl${out}$k sky130_fd_sc_hd__inv_1"
    }
    # ngspice's relative tolerance, its default, written out
    lappend lines ".options reltol=$RELTOL"
    lappend lines ".end"
    return [join $lines \n]
}

# The alter lines of one input pin: spec is {v0 edges} (a PWL, split over the chain's sources
# by groups of at most GROUP high pulses) or {pulse first period slew} (a clock).
proc glitch::input {pin spec} {
    variable CHAIN
    variable GROUP
    variable vdd
    set lines {}
    set groups {}
    if {[lindex $spec 0] eq "pulse"} {
        lassign $spec - first p slew
        set r [ch::ramp $slew]
        lappend lines "alter @v${pin}_p\[pulse\] = \[ 0 $vdd [fmt [list [expr {$first - $r / 2}] $r $r [expr {$p / 2 - $r}] $p]] \]"
    } else {
        lassign $spec v0 edges
        if {$pin in {a0 a1}} {
            lappend lines "alter @v${pin}_p\[pulse\] = \[ 0 0 1e-9 1e-10 1e-10 1e-9 3e-9 \]"
        }
        # groups of edges, each starting low except a first one that starts high
        set level $v0
        set group {}
        set start $v0
        set pulses 0
        foreach edge [lsort -real -index 0 $edges] {
            lappend group $edge
            set level [expr {1 - $level}]
            if {$level == 0} {
                incr pulses
                if {$pulses == $GROUP} {
                    lappend groups [list $start $group]
                    set group {}
                    set start 0
                    set pulses 0
                }
            }
        }
        if {[llength $group] || $start} {
            lappend groups [list $start $group]
        }
    }
    if {[llength $groups] > $CHAIN} {
        error "clkmux_glitch: input $pin has more than [expr {$CHAIN * $GROUP}] high pulses"
    }
    for {set k 1} {$k <= $CHAIN} {incr k} {
        set points {0 0}
        if {$k <= [llength $groups]} {
            lassign [lindex $groups $k-1] v0 group
            set points [ch::pwl $v0 $vdd $group]
        }
        lappend lines "alter @v${pin}_$k\[pwl\] = \[ [fmt $points] \]"
    }
    return $lines
}

# One run: sources {name {v0 edges}} (v0 in 0/1, edges {t50 slew}), forced targets, until;
# returns the waveforms as cm::read_wave gives them.
proc glitch::run {session dir name sources until {step {}} {force {}}} {
    variable TSTEP
    variable WAVES
    variable FORCED
    variable vdd
    set lines [list "destroy all"]
    foreach pin {a0 a1 s rb fon} {
        set spec {0 {}}
        if {[dict exists $sources v$pin]} {
            set spec [dict get $sources v$pin]
        }
        lappend lines {*}[input $pin $spec]
    }
    set design [dict get $::glitch::design_of $session]
    if {$design eq "cell"} {
        foreach {node what} $FORCED {
            set n [string map {. _} $node]
            set target [expr {[dict exists $force $what] ? [dict get $force $what] * $vdd : 0}]
            lappend lines "alter @vft_$n\[pwl\] = \[ 0 $target 1 $target \]"
        }
    } elseif {[llength $force]} {
        error "clkmux_glitch: forced nodes in a run of $design"
    }
    set waves [dict get $WAVES $design]
    set file [file join $dir $design.$name.txt]
    lappend lines "tran [fmt [expr {$step eq "" ? $TSTEP : $step}]] [fmt $until]" \
        "wrdata $file [join [lmap w $waves {string cat v( $w )}]]"
    spice::batch $session $lines
    return [cm::read_wave $file $waves]
}

# The pulses of vector out after time from.
proc glitch::pulses {wave out from} {
    variable vdd
    set t [dict get $wave time]
    return [cm::pulses $t [dict get $wave $out] $vdd $from [lindex $t end]]
}

# A vector's value at time t (linear interpolation), as a share of the supply.
proc glitch::at {wave out t} {
    variable vdd
    set times [dict get $wave time]
    set values [dict get $wave $out]
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i == [llength $times] - 1 && $t == [lindex $times end]} {
        return [expr {[lindex $values end] / $vdd}]
    }
    if {$i < 0 || $i >= [llength $times] - 1} {
        error "clkmux_glitch: time [format %.4g $t] lies outside the run"
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {($v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)) / $vdd}]
}

# The time from `from` until vector out last entered the band within 10% of a rail before `to`,
# where it must still be; an error if it is outside the bands at `to`.
proc glitch::settle {wave out from to} {
    variable vdd
    set last $from
    set inside 0
    foreach t [dict get $wave time] v [dict get $wave $out] {
        if {$t < $from} {
            continue
        }
        if {$t > $to} {
            break
        }
        set now [expr {$v < 0.1 * $vdd || $v > 0.9 * $vdd}]
        if {$now && !$inside} {
            set last $t
        }
        set inside $now
    }
    if {!$inside} {
        error "clkmux_glitch: $out is not within 10% of a rail [format %.3f [expr {($to - $from) * 1e9}]] ns after [format %.3f [expr {$from * 1e9}]] ns"
    }
    return [expr {$last - $from}]
}

# Bookkeeping of every run that changes S or releases reset, from time from on: the shortest
# pulse of x (and of xm, in mux2_1's runs); for the cell, the time with both enables on, and
# misses (with select 0 or 1: the enable S selects not on at the end, or the other one not off).
proc glitch::judge {kind wave from select} {
    variable vdd
    variable tally
    foreach out {x xm} key [list $kind mux2_$kind] {
        if {![dict exists $wave $out]} {
            continue
        }
        set pulses [pulses $wave $out $from]
        if {[llength $pulses]} {
            set w [lindex [cm::narrowest $pulses] 3]
            if {![dict exists $tally $key] || $w < [dict get $tally $key]} {
                dict set tally $key $w
            }
        }
    }
    if {![dict exists $wave xdut.e0]} {
        return
    }
    set t [dict get $wave time]
    # both enables on, counted from time from (a reset run forces any state before it)
    set i [expr {max(0, [lsearch -sorted -real -bisect $t $from])}]
    dict set tally both_on [expr {[dict get $tally both_on] + [cm::both_on [lrange $t $i end] \
        [lrange [dict get $wave xdut.e0] $i end] [lrange [dict get $wave xdut.e1] $i end] $vdd]}]
    if {$select ne ""} {
        set end [expr {[lindex $t end] - 1e-12}]
        set on [expr {$select ? "xdut.e1" : "xdut.e0"}]
        set off [expr {$select ? "xdut.e0" : "xdut.e1"}]
        if {[at $wave $on $end] < 0.9 || [at $wave $off $end] > 0.1} {
            dict incr tally missed
            puts "# missed: $kind run ending [format %.2f [expr {$end * 1e9}]] ns: $on [format %.2f [at $wave $on $end]], $off [format %.2f [at $wave $off $end]] of vdd"
        }
    }
}

proc glitch::show {name value} {
    puts "$name = [format %.6g $value]"
}

# Sources of a run that starts in reset, releases it at release, and sets S at 0 or 1 at first.
proc glitch::base {release s0 {sedges {}} {a0 {}} {a1 {}}} {
    variable slew
    return [dict create va0 [list 0 $a0] va1 [list 0 $a1] vs [list $s0 $sedges] \
        vrb [list 0 [list [list $release $slew]]]]
}

# The held runs, of the cell (session) and of mux2_1 (msession): S held at 0, then at 1. For the
# cell each is run at the bench's step and again at FINE: its pulses at the bench's step give the
# narrowest held pulse (the runt ratio's denominator, measured as the switching runs are), those
# at FINE the duty-cycle distortion. The difference between the two of each pulse's width must be
# the same, within SPREAD, for every pulse of a level (high or low): the bench's step may shift
# widths, but alike, so that the runt ratio compares pulses measured alike; the greatest
# difference is printed (step_error_ps). Returns {s {pulses half fine mux2} ...}.
proc glitch::held {session msession dir} {
    variable P0
    variable P1
    variable FINE
    variable SPREAD
    variable slew
    set results {}
    set worst 0
    foreach s {0 1} p [list $P0 $P1] until {120e-9 200e-9} from {40e-9 60e-9} {
        set src [base 2e-9 $s {}]
        dict set src va0 [list pulse $P0 $P0 $slew]
        dict set src va1 [list pulse $P1 $P1 $slew]
        set pulses [pulses [run $session $dir held$s $src $until] x $from]
        if {[llength $pulses] < 6} {
            error "clkmux_glitch: S held at $s passed [llength $pulses] pulses after [format %.0f [expr {$from * 1e9}]] ns"
        }
        set fine [pulses [run $session $dir held${s}_fine $src $until $FINE] x $from]
        if {[llength $fine] != [llength $pulses]} {
            error "clkmux_glitch: S held at $s passed [llength $pulses] pulses at the bench's step and [llength $fine] at the fine step"
        }
        set shift {0 {} 1 {}}
        foreach a $pulses b $fine {
            if {[lindex $a 2] != [lindex $b 2]} {
                error "clkmux_glitch: S held at $s: the pulses at the two steps are not of the same levels"
            }
            set d [expr {[lindex $a 3] - [lindex $b 3]}]
            dict lappend shift [lindex $a 2] $d
            set worst [expr {max($worst, abs($d))}]
        }
        foreach level {0 1} {
            set list [dict get $shift $level]
            if {[llength $list] && [tcl::mathfunc::max {*}$list] - [tcl::mathfunc::min {*}$list] > $SPREAD} {
                error "clkmux_glitch: S held at $s: the bench's step shifts the widths of [expr {$level ? "high" : "low"}] pulses by [format %.3g [expr {[tcl::mathfunc::min {*}$list] * 1e12}]] to [format %.3g [expr {[tcl::mathfunc::max {*}$list] * 1e12}]] ps, more than [format %.3g [expr {$SPREAD * 1e12}]] ps apart"
            }
        }
        set mux2 [pulses [run $msession $dir held$s $src $until] xm $from]
        lappend results $s [list $pulses [expr {$p / 2.0}] $fine $mux2]
    }
    show step_error_ps [expr {$worst * 1e12}]
    return $results
}

# The end of a switch that S starts at t (rising: to A1) with no reversal, from the clocks'
# nominal edges: the old side's synchroniser at its clock's first rising edge at least MARGIN
# after t (taking the later edge where S comes within MARGIN of one), its enable at the falling
# edge after it, then the new side's synchroniser and enable likewise, plus MARGIN.
proc glitch::switch_end {t rising} {
    variable P0
    variable P1
    variable MARGIN
    lassign [expr {$rising ? [list $P0 $P1] : [list $P1 $P0]}] old new
    set r [next_rise $old $old [expr {$t + $MARGIN}]]
    set r [next_rise $new $new [expr {$r + $old / 2 + $MARGIN}]]
    return [expr {$r + $new / 2 + $MARGIN}]
}

# The sweep: S's edges, alternately rising (offset against A0's rising edge, the edge that samples
# it) and falling (against A1's), offsets (k + 1/2) / OFFSETS - 1/2 of that clock's period from
# the edge, k = k0 .. k1 - 1 (default all OFFSETS; never on an edge of that clock), each edge
# after the nominal end of the switch before it. Returns {edges until}.
proc glitch::sweep_edges {{k0 0} {k1 ""}} {
    variable P0
    variable P1
    variable OFFSETS
    variable slew
    if {$k1 eq ""} {
        set k1 $OFFSETS
    }
    set edges {}
    set t 30e-9
    for {set k $k0} {$k < $k1} {incr k} {
        foreach p [list $P0 $P1] rising {1 0} {
            set offset [expr {(($k + 0.5) / $OFFSETS - 0.5) * $p}]
            set t [expr {[next_rise $p $p [expr {$t - $offset}]] + $offset}]
            lappend edges [list $t $slew]
            set t [switch_end $t $rising]
        }
    }
    return [list $edges $t]
}

proc glitch::sweep {session msession dir} {
    variable P0
    variable P1
    variable OFFSETS
    variable slew
    set count 0
    # Two transients of half the offsets each: each ends before 4045 ns, where a falling edge of
    # A0 and a rising edge of A1 coincide (809 half-periods of A0, 250 periods of A1), and where
    # ngspice stopped on a time step too small with the whole sweep in one transient.
    foreach half {0 1} {
        lassign [sweep_edges [expr {$half * $OFFSETS / 2}] [expr {($half + 1) * $OFFSETS / 2}]] sedges until
        if {$until >= 4040e-9} {
            error "clkmux_glitch: the sweep's half $half runs to [format %.1f [expr {$until * 1e9}]] ns, past 4040 ns"
        }
        set src [base 2e-9 0 $sedges]
        dict set src va0 [list pulse $P0 $P0 $slew]
        dict set src va1 [list pulse $P1 $P1 $slew]
        judge sweep [run $msession $dir sweep$half $src $until] 30e-9 ""
        set wave [run $session $dir sweep$half $src $until]
        judge sweep $wave 30e-9 0
        # Every switch done: 0.1 ns before the next S edge (before its ramp starts) the enable S
        # selects is on, the other off.
        set level 0
        foreach edge $sedges next [lrange $sedges 1 end] {
            set level [expr {1 - $level}]
            set end [expr {$next eq "" ? $until - 1e-12 : [lindex $next 0] - 0.1e-9}]
            set on [expr {$level ? "xdut.e1" : "xdut.e0"}]
            set off [expr {$level ? "xdut.e0" : "xdut.e1"}]
            if {[at $wave $on $end] < 0.9 || [at $wave $off $end] > 0.1} {
                dict incr ::glitch::tally missed
                puts "# missed: sweep switch at [format %.3f [expr {[lindex $edge 0] * 1e9}]] ns not done by [format %.3f [expr {$end * 1e9}]] ns"
            }
        }
        incr count [llength $sedges]
    }
    return $count
}

# A decision element at trial value v: a dict of its sources (src), the vector judged (out), the
# time it is judged at (judge), the level that counts as taken (level), the window in which the
# vector must settle (from the sampling edge to just before the clock's falling edge, where the
# enable latch opens and loads the node), S's level at the end (select) and the run's end (until).
proc glitch::element {name v} {
    variable P0
    variable P1
    variable slew
    switch $name {
        s0 {
            # settled on A0 (A0 from 5 ns); S rises v from A0's rising edge at 15 ns
            set a0 [train 5e-9 $P0 60e-9 $slew]
            set a1 [train 8e-9 $P1 60e-9 $slew]
            set src [base 1e-9 0 [list [list [expr {15e-9 + $v}] $slew]] $a0 $a1]
            return [dict create src $src out xdut.s0 judge 19.5e-9 level 0 from 15e-9 to 19.95e-9 select 1 until 60e-9]
        }
        s1 {
            # settled on A1 (A1 from 5 ns); S falls v from A1's rising edge at 21.18 ns
            set a1 [train 5e-9 $P1 70e-9 $slew]
            set a0 [train 7e-9 $P0 70e-9 $slew]
            set t [expr {5e-9 + $P1}]
            set src [base 1e-9 1 [list [list [expr {$t + $v}] $slew]] $a0 $a1]
            return [dict create src $src out xdut.s1 judge [expr {$t + 7.5e-9}] level 0 from $t to [expr {$t + $P1 / 2 - 0.05e-9}] select 0 until 70e-9]
        }
        sl {
            # S rises 1 ns before A0's edge at 15 ns (s0 falls there, and the select latch closes)
            # and falls v after the edge: taken when sl is back at 0, not frozen at 1 (frozen, the
            # switch to A1 completes and then runs back)
            set a0 [train 5e-9 $P0 100e-9 $slew]
            set a1 [train 8e-9 $P1 100e-9 $slew]
            set src [base 1e-9 0 [list [list 14e-9 $slew] [list [expr {15e-9 + $v}] $slew]] $a0 $a1]
            return [dict create src $src out xdut.sl judge 18e-9 level 0 from 15e-9 to 19.95e-9 select 0 until 100e-9]
        }
        phase0 {
            # settled on A1 (from 5 ns), S falls at 15 ns: s1 falls at 21.18 ns, e1 after A1's
            # falling edge at 29.27 ns; A0 rises v after that edge: does s0 take 1 there?
            set t [expr {5e-9 + 1.5 * $P1}]
            set a1 [train 5e-9 $P1 55e-9 $slew]
            set a0 [train [expr {$t + $v - 2 * $P0}] $P0 55e-9 $slew]
            set src [base 1e-9 1 [list [list 15e-9 $slew]] $a0 $a1]
            return [dict create src $src out xdut.s0 judge [expr {$t + $v + 4.5e-9}] level 1 from [expr {$t + $v}] to [expr {$t + $v + $P0 / 2 - 0.05e-9}] select 0 until 55e-9]
        }
        phase1 {
            # settled on A0 (from 5 ns), S rises at 12 ns: s0 falls at 15 ns, e0 after A0's
            # falling edge at 20 ns; A1 rises v after that edge: does s1 take 1 there?
            set t 20e-9
            set a0 [train 5e-9 $P0 55e-9 $slew]
            set a1 [train [expr {$t + $v - $P1}] $P1 55e-9 $slew]
            set src [base 1e-9 0 [list [list 12e-9 $slew]] $a0 $a1]
            return [dict create src $src out xdut.s1 judge [expr {$t + $v + 7e-9}] level 1 from [expr {$t + $v}] to [expr {$t + $v + $P1 / 2 - 0.05e-9}] select 1 until 55e-9]
        }
    }
    error "clkmux_glitch: no decision element $name"
}

# Whether the element took the new value at trial v (a short run, up to the judging time, at the
# same largest step as the whole runs: at 100 ps the decision point moved by 5 to 10 ps, and the
# whole run at 50 ps was no longer at it).
proc glitch::taken {session dir name v} {
    set e [element $name $v]
    set judge [dict get $e judge]
    set wave [run $session $dir trial_$name [dict get $e src] [expr {$judge + 0.2e-9}]]
    set share [at $wave [dict get $e out] $judge]
    return [expr {[dict get $e level] ? $share > 0.5 : $share < 0.5}]
}

# Bisects the element's decision point between the trial values early (taken) and late (not),
# then runs the whole switch at both ends of the last bracket. Returns {settle bracket point}:
# the longer settling time of the element's output at the two ends, the bracket's width, and
# its taken end.
proc glitch::decide {session dir name early late} {
    variable STEPS
    lassign [ch::bisect $early $late $STEPS [list glitch::taken $session $dir $name]] early late
    set settle 0
    foreach v [list $early $late] tag {taken kept} {
        set e [element $name $v]
        set wave [run $session $dir decide_${name}_$tag [dict get $e src] [dict get $e until]]
        set s [settle $wave [dict get $e out] [dict get $e from] [dict get $e to]]
        if {$s > $settle} {
            set settle $s
        }
        judge decide $wave 2e-9 [dict get $e select]
    }
    return [list $settle [expr {abs($late - $early)}] $early]
}

# The first crossing of half the supply by vector out in sense (1 rising) after time t.
proc glitch::first_crossing {wave out sense t} {
    variable vdd
    foreach c [cm::crossings [dict get $wave time] [dict get $wave $out] [expr {$vdd / 2}]] {
        lassign $c tc s
        if {$tc > $t && $s == $sense} {
            return $tc
        }
    }
    error "clkmux_glitch: $out does not [expr {$sense ? "rise" : "fall"}] after [format %.3f [expr {$t * 1e9}]] ns"
}

# S reversed at each step of a switch, both ways (second review, case 2). A first run makes the
# switch (way 0: A0 to A1, S rising at 31 ns; way 1: back, S falling at 41 ns) and reads its
# steps from the waveforms: S's edge, the old side's s and e falling, the new side's s and e
# rising. Then one run a step, S reversed 0.5 ns after it (0.3 ns after S's own edge, before any
# clock edge samples it), until 50 ns after the switch's last step.
proc glitch::reverse {session dir} {
    variable P0
    variable P1
    variable slew
    set runs 0
    foreach way {0 1} {
        set a0 [train [expr {$way ? 8e-9 : 5e-9}] $P0 200e-9 $slew]
        set a1 [train [expr {$way ? 5e-9 : 8e-9}] $P1 200e-9 $slew]
        set ts [expr {$way ? 41e-9 : 31e-9}]
        set src [base 1e-9 $way [list [list $ts $slew]] $a0 $a1]
        set wave [run $session $dir switch$way $src [expr {$ts + 50e-9}]]
        judge reverse $wave 2e-9 [expr {1 - $way}]
        incr runs
        set old $way
        set new [expr {1 - $way}]
        set steps [list $ts]
        set t $ts
        foreach {node sense} [list xdut.s$old 0 xdut.e$old 0 xdut.s$new 1 xdut.e$new 1] {
            set t [first_crossing $wave $node $sense $t]
            lappend steps $t
        }
        puts "# reverse: way $way, steps at [join [lmap t $steps {format %.3f [expr {$t * 1e9}]}] {, }] ns"
        set until [expr {[lindex $steps end] + 50e-9}]
        set k 0
        foreach step $steps {
            incr k
            set back [expr {$step + ($k == 1 ? 0.3e-9 : 0.5e-9)}]
            set src [base 1e-9 $way [list [list $ts $slew] [list $back $slew]] $a0 $a1]
            set wave [run $session $dir reverse${way}_$k $src $until]
            judge reverse $wave 2e-9 $way
            incr runs
        }
    }
    return $runs
}

# Reset from stored states, in three clock cases: every combination of s0 e0 s1 e1 sl with S = 0
# and with S = 1, A1 stopped (high); eight of them with S = 1, A0 stopped (high).
proc glitch::reset {session dir} {
    variable P0
    variable P1
    variable slew
    variable vdd
    set runs 0
    foreach case {{0 a1} {1 a1} {1 a0}} {
        lassign $case s stopped
        # both clocks high while forced and in reset; the running one falls at 6 ns
        set run0 [expr {$stopped eq "a0" ? "a1" : "a0"}]
        set p [expr {$run0 eq "a0" ? $P0 : $P1}]
        set until [expr {$run0 eq "a0" ? 27e-9 : 39e-9}]
        set edges [linsert [train 6e-9 $p $until $slew] 0 [list 0.6e-9 $slew]]
        # every combination with A1 stopped; with A0 stopped, the eight where each side's s and e
        # agree (a side on, off, both on, none), sl at either level
        set states [expr {$stopped eq "a1" ? [lsearch -all [lrepeat 32 x] x] : {0 3 12 15 16 19 28 31}}]
        foreach bits $states {
            set force {}
            foreach what {s0 e0 s1 e1 sl} b {0 1 2 3 4} {
                dict set force $what [expr {($bits >> $b) & 1}]
            }
            set src [dict create va0 [list 0 [expr {$run0 eq "a0" ? $edges : [list [list 0.6e-9 $slew]]}]] \
                va1 [list 0 [expr {$run0 eq "a1" ? $edges : [list [list 0.6e-9 $slew]]}]] \
                vs [list $s {}] vrb [list 1 [list [list 3e-9 $slew] [list 5e-9 $slew]]] \
                vfon [list 0 [list [list 1e-9 $slew] [list 2e-9 $slew]]]]
            set wave [run $session $dir reset_${s}_${stopped}_$bits $src $until {} $force]
            incr runs
            # in reset: every stored node cleared, sl at S, x low
            foreach node {s0 e0 s1 e1} {
                if {[at $wave xdut.$node 4.5e-9] > 0.1} {
                    dict incr ::glitch::tally missed
                    puts "# missed: $node not cleared in reset from state $bits (S = $s, $stopped stopped)"
                }
            }
            if {abs([at $wave xdut.sl 4.5e-9] - $s) > 0.1 || [at $wave x 4.5e-9] > 0.1} {
                dict incr ::glitch::tally missed
                puts "# missed: sl not at S or x not low in reset from state $bits (S = $s, $stopped stopped)"
            }
            set pulses [pulses $wave x 5e-9]
            if {$s == 1 && $stopped eq "a1"} {
                # S selects the stopped clock: x must stay low, side 0 off
                if {[llength $pulses] || [at $wave xdut.e0 [expr {$until - 1e-12}]] > 0.1} {
                    dict incr ::glitch::tally missed
                    puts "# missed: x moved after reset from state $bits with S = 1 and A1 stopped"
                }
                judge reset $wave 5e-9 ""
            } else {
                judge reset $wave 5e-9 $s
            }
        }
    }
    return $runs
}

# Reported: a switch towards a stopped clock (A1 stopped low from 40.45 ns, S rises at 51 ns), and
# both clocks stopped (low from 60 ns) after it: pulses of x after S rose, and x's level at the end.
proc glitch::stopped {session dir} {
    variable P0
    variable P1
    variable slew
    set a0 [train $P0 $P0 120e-9 $slew]
    set a1 [train $P1 $P1 41e-9 $slew]
    if {[llength $a1] % 2} {
        error "clkmux_glitch: A1 does not stop low"
    }
    set src [base 2e-9 0 [list [list 51e-9 $slew]] $a0 $a1]
    set wave [run $session $dir stopped_a1 $src 120e-9]
    show stopped_a1_pulses_after_switch [llength [pulses $wave x 62e-9]]
    show stopped_a1_x_end [at $wave x [expr {120e-9 - 1e-12}]]
    set a0 [train $P0 $P0 60e-9 $slew]
    set src [base 2e-9 0 {} $a0 $a1]
    set wave [run $session $dir stopped_both $src 90e-9]
    show stopped_both_x_end [at $wave x [expr {90e-9 - 1e-12}]]
    show stopped_both_pulses_after [llength [pulses $wave x 62e-9]]
}

proc glitch::main {} {
    variable PORTS
    variable RAMP
    variable P0
    variable P1
    variable vdd
    variable slew
    variable tally
    variable design_of
    set start [clock milliseconds]
    foreach {key value} [spice::bench_env clkmux_glitch] {
        set $key $value
    }
    if {![dict exists $RAMP $corner]} {
        error "clkmux_glitch: no input ramp for corner $corner"
    }
    set slew [dict get $RAMP $corner]
    dict for {cell ports} $PORTS {
        spice::check_ports clkmux_glitch $netlist $cell $ports
    }
    set tally [dict create both_on 0 missed 0]
    # one session for the cell, one for mux2_1 (held and sweep runs only)
    set session [spice::start "clkmux_glitch $corner" [file join $dir glitch] [deck $header $netlist $vdd cell]]
    set msession [spice::start "clkmux_glitch mux2 $corner" [file join $dir glitch_mux2] [deck $header $netlist $vdd mux2]]
    set design_of [dict create $session cell $msession mux2]
    set dir [file join $dir glitch]

    set held [held $session $msession $dir]
    set narrowest ""
    set mux2_narrowest ""
    set dcd 0
    foreach {s entry} $held {
        lassign $entry pulses half fine mux2
        set w [lindex [cm::narrowest $pulses] 3]
        if {$narrowest eq "" || $w < $narrowest} {
            set narrowest $w
        }
        set w [lindex [cm::narrowest $mux2] 3]
        if {$mux2_narrowest eq "" || $w < $mux2_narrowest} {
            set mux2_narrowest $w
        }
        set d [cm::dcd_pct $fine $half]
        show dcd_pct_s$s $d
        if {$d > $dcd} {
            set dcd $d
        }
    }
    puts "# held: done after [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]] minutes"
    set n [sweep $session $msession $dir]
    spice::stop $msession
    puts "# sweep: $n select edges, done after [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]] minutes"
    set fmax_settle 0
    foreach {name early late} {s0 -1e-9 1e-9 s1 -1e-9 1e-9 sl 0 1.5e-9 phase0 -1e-9 1e-9 phase1 -1e-9 1e-9} {
        if {$name in {phase0 phase1}} {
            # the new side takes at A's edge when that edge comes late enough after e's fall
            lassign [list $late $early] early late
        }
        lassign [decide $session $dir $name $early $late] settle bracket point
        show settle_ps_$name [expr {$settle * 1e12}]
        show bracket_fs_$name [expr {$bracket * 1e15}]
        show point_ps_$name [expr {$point * 1e12}]
        if {$name ne "sl" && $settle > $fmax_settle} {
            set fmax_settle $settle
        }
    }
    puts "# decide: done after [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]] minutes"
    set n [reverse $session $dir]
    puts "# reverse: $n runs, done after [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]] minutes"
    set n [reset $session $dir]
    puts "# reset: $n runs, done after [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]] minutes"
    stopped $session $dir
    spice::stop $session

    set shortest ""
    set mux2_shortest ""
    foreach kind {sweep decide reverse reset} {
        if {![dict exists $tally $kind]} {
            error "clkmux_glitch: the $kind runs passed no pulse"
        }
        set w [dict get $tally $kind]
        show ${kind}_ps [expr {$w * 1e12}]
        if {$shortest eq "" || $w < $shortest} {
            set shortest $w
        }
        if {[dict exists $tally mux2_$kind]} {
            set w [dict get $tally mux2_$kind]
            if {$mux2_shortest eq "" || $w < $mux2_shortest} {
                set mux2_shortest $w
            }
        }
    }
    show narrowest_held_ps [expr {$narrowest * 1e12}]
    show shortest_ps [expr {$shortest * 1e12}]
    show runt_ratio [expr {$shortest / $narrowest}]
    show dcd_pct $dcd
    show pulse_over_half [expr {$shortest / ($P0 / 2.0)}]
    show both_on_ps [expr {[dict get $tally both_on] * 1e12}]
    show missed [dict get $tally missed]
    show sync_fmax_mhz [expr {1e-6 / (2 * $fmax_settle)}]
    show mux2_narrowest_held_ps [expr {$mux2_narrowest * 1e12}]
    show mux2_shortest_ps [expr {$mux2_shortest * 1e12}]
    show mux2_runt_ratio [expr {$mux2_shortest / $mux2_narrowest}]
    show minutes [expr {([clock milliseconds] - $start) / 60000.0}]
}

# Run as a script (not sourced by the tests).
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {glitch::main} message]} {
        puts stderr $::errorInfo
        exit 1
    }
}

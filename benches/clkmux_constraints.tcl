# benches/clkmux_constraints.tcl: the select's setup and hold and the reset's recovery and removal
# of ixsafe__clkmux2gf_1 against its Liberty (issue 12, item 2), the command of [[bench]]
# clkmux_constraints. signoff runs it once a corner, from the project's root, with SIGNOFF_HEADER
# (models), SIGNOFF_NETLIST (with `signoff sim --schematic`, the cell from its CDL), SIGNOFF_DIR,
# SIGNOFF_CORNER and SIGNOFF_VDD set:
#
#   tclsh benches/clkmux_constraints.tcl
#
# For each of the eight constraints of benches/clkmux_constraints_procs.tcl (S setup_rising and
# hold_rising related to A0 and to A1; RESET_B recovery_rising and removal_rising related to A0
# and to A1) it reads the entry at the middle point of both axes of its table (index_1, the
# clock's transition, and index_2, the pin's: the second of three points) in
# lib/schematic/ixsafe__$SIGNOFF_CORNER.lib, then simulates the race with the pin's edge at that
# value from the clock's rising edge, and at the value 30% short of it (cc::short), and judges
# each by the Liberty's definitions (cc::judge) on the side's synchroniser v(xdut.s0) or
# v(xdut.s1): setup and recovery, s switches at this edge with a clock-to-s delay at most 10%
# longer than with the pin's edge 3 ns before the clock; hold and removal, s moves by at most 10%
# of the supply. Each run starts with RESET_B low, every input low but S at the side's level;
# setup and hold then release the reset and clock the side once (quick edges), so the mux is
# settled on it; recovery and removal race the release itself. The other clock stays low, the
# race's clock rises once and stays high; X carries 0.5 fF. One ngspice session (char/session.tcl,
# one thread) holds the deck; every run alters the sources and measures with `meas`.
#
# Prints "name = number": for each constraint NAME_lib_ps (the Liberty's entry), NAME_holds and
# NAME_short_holds (1 or 0); for setup and recovery NAME_settled_ps (the undisturbed delay),
# NAME_delay_ps and NAME_short_delay_ps where s switched; for hold and removal NAME_moved_pct and
# NAME_short_moved_pct (s's excursion, % of the supply); constraints_failed (how many of the eight
# do not hold at their Liberty value; the short trials are reported, not counted: a synchroniser
# may go either way inside its window) and minutes. Any ngspice error, a missing table or file,
# or a node that never settles exits 1 with a message.

set here [file dirname [file normalize [info script]]]
source [file join $here .. char session.tcl]
source [file join $here clkmux_constraints_procs.tcl]

namespace eval cb {
    variable CELL ixsafe__clkmux2gf_1
    variable PORTS {A0 A1 S RESET_B X VGND VNB VPB VPWR}
    variable LIB {lib/schematic/ixsafe__%s.lib}
    # Slew (20-80%) of the edges that only lead up to a race, and the time after each for the
    # stored nodes to settle.
    variable QUICK 50e-12
    variable SETTLE 2e-9
    # The pin's edge before the clock in the undisturbed run; no constraint may reach as far.
    variable LONG 3e-9
    # Time after the race's last ramp until s is read.
    variable TAIL 5e-9
    # Longest time step of the transient.
    variable TMAX 10e-12
    variable LOAD 0.5e-15
    # The deck's node of each input pin.
    variable NODES {A0 a0 A1 a1 S s RESET_B rb}
}

proc cb::f {t} {
    return [format %.12g $t]
}

proc cb::show {name value} {
    puts "$name = [format %.6g $value]"
}

proc cb::deck {header netlist vdd} {
    variable CELL
    variable LOAD
    return [join [list "* clkmux_constraints: $CELL, written by benches/clkmux_constraints.tcl" \
        ".include \"$header\"" ".include \"$netlist\"" "vpwr vpwr 0 $vdd" \
        "va0 a0 0 pwl(0 0)" "va1 a1 0 pwl(0 0)" "vs s 0 pwl(0 0)" "vrb rb 0 pwl(0 0)" \
        "xdut a0 a1 s rb x 0 0 vpwr vpwr $CELL" "cx x 0 $LOAD" ".end"] \n]
}

# One race of constraint name: the clock's rising edge at slew cslew, the pin's edge at slew pslew
# at offset value from it (cc::pin_time), or, with value "", LONG before the clock. Returns
# {start end extreme delay}: s before the race, at the end, its furthest excursion, and its
# clock-to-s delay ("" when it ends where it started).
proc cb::race {session name vdd cslew pslew value} {
    variable QUICK
    variable SETTLE
    variable LONG
    variable TAIL
    variable TMAX
    variable NODES
    set c [cc::constraint $name]
    lassign [cc::race $name] side select old
    set clock [dict get $c clock]
    set pin [dict get $c pin]
    set levels [dict create A0 0 A1 0 S $select RESET_B 0]
    set edges [dict create A0 {} A1 {} S {} RESET_B {}]
    set q [ch::ramp $QUICK]
    set t 0.2e-9
    if {$old} {
        # settled on the side: the reset released, the side's clock up (s) and down (e)
        foreach p [list RESET_B $clock $clock] {
            dict lappend edges $p [list [expr {$t + $q / 2}] $QUICK]
            set t [expr {$t + $q + $SETTLE}]
        }
    }
    set rc [ch::ramp $cslew]
    set rp [ch::ramp $pslew]
    if {$value ne "" && abs($value) >= $LONG} {
        error "clkmux_constraints: $name's value [format %.4g $value] s reaches past the bench's [format %.4g $LONG] s"
    }
    set tclock [expr {$t + $LONG + $rc + $rp}]
    set tpin [expr {$value eq "" ? $tclock - $LONG : [cc::pin_time $name $tclock $value]}]
    dict lappend edges $clock [list $tclock $cslew]
    dict lappend edges $pin [list $tpin $pslew]
    set from [f [expr {min($tclock - $rc / 2, $tpin - $rp / 2) - 1e-12}]]
    set until [f [expr {max($tclock + $rc / 2, $tpin + $rp / 2) + $TAIL}]]
    set lines [list "destroy all"]
    foreach p {A0 A1 S RESET_B} {
        lappend lines "alter @v[dict get $NODES $p]\[pwl\] = \[ [ch::pwl [dict get $levels $p] $vdd [dict get $edges $p]] \]"
    }
    set node "v(xdut.s$side)"
    lappend lines "tran 1e-12 [f [expr {$until + 10e-12}]] 0 [f $TMAX]" \
        "meas tran sa FIND $node AT=$from" "meas tran sb FIND $node AT=$until" \
        "meas tran sx [expr {$old ? {MIN} : {MAX}}] $node FROM=$from TO=$until"
    set values [spice::run $session $lines {sa sb sx}]
    set delay ""
    if {[cc::rail [dict get $values sb] $vdd "s$side at the end of the race of $name"] != $old} {
        set edge [expr {$old ? {FALL} : {RISE}}]
        set when [spice::run $session [list "meas tran sd WHEN $node=[f [expr {$vdd / 2}]] $edge=LAST"] sd]
        set delay [expr {[dict get $when sd] - $tclock}]
    }
    return [list [dict get $values sa] [dict get $values sb] [dict get $values sx] $delay]
}

proc cb::main {} {
    variable CELL
    variable PORTS
    variable LIB
    set start [clock milliseconds]
    foreach {key value} [spice::bench_env clkmux_constraints] {
        set $key $value
    }
    spice::check_ports clkmux_constraints $netlist $CELL $PORTS
    set path [format $LIB $corner]
    set library [lib::parse $path]
    set points {}
    foreach name [dict keys $cc::CONSTRAINTS] {
        dict set points $name [cc::lib_constraint $library $CELL $name]
    }
    set session [spice::start "clkmux_constraints $corner" [file join $dir constraints] [deck $header $netlist $vdd]]
    set results {}
    set settled {}
    dict for {name point} $points {
        lassign $point value cslew pslew i j
        set c [cc::constraint $name]
        puts "# $name: [dict get $c type] of [dict get $c pin] related to [dict get $c clock], [file tail $path]\
            point ([expr {$i + 1}], [expr {$j + 1}]): clock transition [format %.6g [expr {$cslew * 1e12}]] ps,\
            [dict get $c pin] transition [format %.6g [expr {$pslew * 1e12}]] ps"
        show ${name}_lib_ps [expr {$value * 1e12}]
        # the undisturbed delay, once for each pin, clock and pair of slews
        set key [list [dict get $c pin] [dict get $c clock] $cslew $pslew]
        if {![dict exists $settled $key]} {
            set twin [expr {[cc::kind $name] in {setup hold} ? "setup" : "recovery"}]_[string tolower [dict get $c clock]]
            lassign [race $session $twin $vdd $cslew $pslew ""] a b x d
            if {$d eq ""} {
                error "clkmux_constraints: s does not switch in the undisturbed race of $twin"
            }
            # s before the race and at its end, each at a rail
            cc::judge $twin $a $b $x $d $d $vdd
            dict set settled $key [ch::sane delay $d "the undisturbed race of $twin"]
        }
        set d0 [dict get $settled $key]
        foreach trial [list $value [cc::short $value]] suffix {"" _short} {
            lassign [race $session $name $vdd $cslew $pslew $trial] a b x d
            lassign [cc::judge $name $a $b $x $d $d0 $vdd] holds moved
            show ${name}${suffix}_holds $holds
            if {[cc::kind $name] in {setup recovery}} {
                if {$suffix eq ""} {
                    show ${name}_settled_ps [expr {$d0 * 1e12}]
                }
                if {$d ne ""} {
                    show ${name}${suffix}_delay_ps [expr {$d * 1e12}]
                }
            } else {
                show ${name}${suffix}_moved_pct [expr {$moved * 100}]
            }
            if {$suffix eq ""} {
                lappend results $name $holds
            }
        }
    }
    spice::stop $session
    show constraints_failed [cc::failed $results]
    show minutes [expr {([clock milliseconds] - $start) / 60000.0}]
}

# Run as a script (not sourced by the tests).
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cb::main} message]} {
        puts stderr $message
        exit 1
    }
}

# benches/qcrit.tcl: critical charge of ixsafe__dlhr_1 against sky130_fd_sc_hd__dlxtp_1, the
# command of [[bench]] qcrit (signoff/ixsafe.toml). signoff runs it once a corner, from the
# project's root, with SIGNOFF_HEADER (models), SIGNOFF_NETLIST (the extracted cells), SIGNOFF_DIR,
# SIGNOFF_CORNER and SIGNOFF_VDD set:
#
#   tclsh benches/qcrit.tcl
#
# One ngspice session (char/session.tcl, one thread) in $SIGNOFF_DIR holds one circuit at a time:
# first a kit inv_1 driving four inv_1 inputs, whose slower edge is the gate delay at each supply;
# then each cell with each load: fo0 (Q open), fo4 (four inv_1 inputs on Q), fo4st (four inv_1
# inputs on the storage node that drives the output inverter: c of dlhr_1, a_713_21 of dlxtp_1,
# the net that the kit's CDL names m1).
#
# At the corner's vdd (figures _1v8) and at 0.5 V (_0v5), each stored value, each storage node
# (dlhr_1: x1 x2 x3 x4 c; dlxtp_1: its loop nodes a_560_47 = Q and a_713_21 = !Q) and, at fo0,
# dlhr_1's clock nodes gn (pulled down) and gp (pulled up): a double-exponential current pulse
# (5 ps, 50 ps) pulls the node toward the other rail while GATE is low and D holds the other
# value. The cell is written at vdd and, for 0.5 V, the supply then ramps down, so nothing is
# written at 0.5 V; the state is checked before each strike.
# Runs at 0 fC (one for each cell, load, supply and stored value: no source is on) and 200 fC,
# then 8 bisection steps in log space over [0.1, 200] fC (benches/qcrit_procs.tcl says how a
# flip is judged, when, and how a run is retried).
#
# Prints "name = number": CELL_NODE_vS_SUPPLY_LOAD_fc (the least charge seen to flip; 200 with
# _lower_bound = 1 where 200 fC did not flip), margin_SUPPLY_LOAD (least over dlhr_1's storage
# nodes and values / greatest over dlxtp_1's loop nodes and values that flip within 200 fC),
# margin_with_clock_SUPPLY_fo0 (dlhr_1's clock nodes counted too), gate delays, windows, counts
# and minutes (unsettled_runs: runs judged while a probe still moved, after a window four times
# as long). Lines starting with # say which nodes ended out of band. Writes runs.csv (one line
# a run) beside the session's log. Any failure exits 1 with a message.

set here [file dirname [file normalize [info script]]]
source [file join $here qcrit_procs.tcl]

namespace eval bench {
    variable INV sky130_fd_sc_hd__inv_1
    variable PORTS "D GATE VGND VNB VPB VPWR Q"
    # Cells: nodes judged (what each holds, Q or !Q), clock nodes (fixed levels while GATE is low),
    # and the storage node that drives the output inverter.
    variable CELLS {
        dlhr {cell ixsafe__dlhr_1 nodes {x1 !Q x2 Q x3 !Q x4 Q c !Q} clocks {gn 1 gp 0} drives c}
        dlxtp {cell sky130_fd_sc_hd__dlxtp_1 nodes {a_560_47 Q a_713_21 !Q} clocks {} drives a_713_21}
    }
    variable LOADS {fo0 fo4 fo4st}
    variable LOW 0.5
    variable runs 0
    variable retries 0
    variable unsettled 0
    variable csv ""
    # The 0 fC run of each cell, load, supply and stored value; the last flipping run of each search.
    variable zero {}
    variable last {}
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "qcrit: $name is not set (the bench runs under signoff, which sets it)"
    }
    return $::env($name)
}

proc bench::circuit {name load} {
    variable CELLS
    variable INV
    set spec [dict get $CELLS $name]
    set strikes [dict merge [dict get $spec nodes] [dict get $spec clocks]]
    set loads [dict create fo0 [list q 0 $INV] fo4 [list q 4 $INV] fo4st [list [dict get $spec drives] 4 $INV]]
    return [dict create name $name cell [dict get $spec cell] nodes [dict get $spec nodes] \
        strikes $strikes load [dict get $loads $load]]
}

# Logs each run (a dict from qc::point) to runs.csv, and counts runs and retries.
proc bench::log {cell load supply s node q entry} {
    variable runs
    variable retries
    variable csv
    incr runs
    if {[dict exists $entry retry]} {
        incr retries
        puts $csv [join [list $cell $load $supply $s $node [format %.6g $q] "" [dict get $entry step] "" "" "retried: [dict get $entry retry]"] ,]
    } else {
        puts $csv [join [list $cell $load $supply $s $node [format %.6g $q] [format %.6g [dict get $entry qinj_fc]] \
            [dict get $entry step] [dict get $entry scale] [dict get $entry flipped] [join [dict get $entry out] " "]] ,]
    }
    flush $csv
}

proc bench::main {} {
    variable CELLS
    variable LOADS
    variable LOW
    variable INV
    variable PORTS
    variable csv
    set start [clock milliseconds]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir [env SIGNOFF_DIR]
    set corner [env SIGNOFF_CORNER]
    set vdd [env SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= $LOW} {
        error "qcrit: SIGNOFF_VDD is '$vdd', not a supply above $LOW V"
    }
    if {![file exists $header]} {
        error "qcrit: there is no model header $header"
    }
    foreach name [dict keys $CELLS] {
        qc::check_ports $netlist [dict get $CELLS $name cell] $PORTS
    }
    qc::check_ports $netlist $INV "A VGND VNB VPB VPWR Y"
    set supplies [list 1v8 $vdd 0v5 $LOW]
    puts "# qcrit at $corner: supplies $vdd V (figures _1v8) and $LOW V (_0v5)"
    set csv [open [file join $dir runs.csv] w]
    puts $csv "cell,load,supply,stored,node,charge_fc,delivered_fc,step_gate_delays,window_scale,flipped,out_of_band"

    set session [spice::start "qcrit $corner" [file join $dir session] [qc::delay_deck $header $netlist $INV]]
    set tg {}
    foreach {label vs} $supplies {
        dict set tg $label [qc::gate_delay $session $vs]
    }
    puts "tgate_1v8_ps = [format %.6g [expr {[dict get $tg 1v8] * 1e12}]]"
    puts "tgate_0v5_ns = [format %.6g [expr {[dict get $tg 0v5] * 1e9}]]"
    foreach {label vs} $supplies {
        set tl [qc::timeline $vdd $vs [dict get $tg 1v8] [dict get $tg $label]]
        set after [expr {[dict get $tl end] - [dict get $tl strike]}]
        puts "judged_after_${label}_ns = [format %.6g [expr {$after * 1e9}]]"
    }

    set results {}
    set minutes {}
    foreach load $LOADS {
        foreach name [dict keys $CELLS] {
            set circuit [circuit $name $load]
            qc::load $session [file join $dir session $name.$load.sp] \
                [qc::latch_deck "qcrit: [dict get $circuit cell], load $load" $header $netlist $circuit]
            foreach {label vs} $supplies {
                set began [clock milliseconds]
                set tl [qc::timeline $vdd $vs [dict get $tg 1v8] [dict get $tg $label]]
                set struck [dict keys [dict get $circuit nodes]]
                if {$load eq "fo0"} {
                    set struck [dict keys [dict get $circuit strikes]]
                }
                foreach s {0 1} {
                    foreach node $struck {
                        set test [list bench::trial $session $circuit $tl $s $node $load $label]
                        if {[catch {qc::search $test} found]} {
                            error "$found: [dict get $circuit cell] $node, stored $s, $label, $load"
                        }
                        dict set results $name $node $s $label $load $found
                        report $name $node $s $label $load $found
                    }
                }
                dict incr minutes $label [expr {[clock milliseconds] - $began}]
            }
        }
    }
    spice::stop $session
    close $csv

    foreach {label vs} $supplies {
        foreach load $LOADS {
            set margin [qc::margin [entries $results dlhr $label $load nodes] [entries $results dlxtp $label $load nodes]]
            figures margin_${label}_$load $margin
        }
        set with [concat [entries $results dlhr $label fo0 nodes] [entries $results dlhr $label fo0 clocks]]
        figures margin_with_clock_${label}_fo0 [qc::margin $with [entries $results dlxtp $label fo0 nodes]]
    }
    puts "runs = $bench::runs"
    puts "retried_runs = $bench::retries"
    puts "unsettled_runs = $bench::unsettled"
    foreach {label vs} $supplies {
        puts "minutes_$label = [format %.3f [expr {[dict get $minutes $label] / 60000.0}]]"
    }
    puts "minutes = [format %.3f [expr {([clock milliseconds] - $start) / 60000.0}]]"
}

# One trial of a search: 1 when charge q flips the latch. The 0 fC run is made once for each
# cell, load, supply and stored value (no source is on, so it is the same for every node).
proc bench::trial {session circuit tl s node load label q} {
    variable zero
    set key [list [dict get $circuit name] $load $label $s]
    set log [list bench::log [dict get $circuit name] $load $label $s $node $q]
    if {$q == 0 && [dict exists $zero $key]} {
        return [dict get $zero $key flipped]
    }
    set result [qc::point $session $circuit $tl $s $node $q $log]
    if {[llength [dict get $result unsettled]]} {
        incr ::bench::unsettled
        puts "# [dict get $circuit cell] $node stored $s, $label, $load, [format %.4g $q] fC: judged\
            [format %.4g [expr {[dict get $result judged_after] * 1e9}]] ns after the strike\
            with [join [dict get $result unsettled] {, }] still moving; [expr {[dict get $result flipped] ? "flipped" : "held"}]"
    }
    if {$q == 0} {
        dict set zero $key $result
        if {[dict get $result flipped]} {
            puts "# [dict get $circuit cell] stored $s, $label, $load: flipped with no strike, out of band: [join [dict get $result out] {, }]"
        }
    }
    if {[dict get $result flipped]} {
        dict set ::bench::last [list [dict get $circuit name] $node $s $label $load] $result
    }
    return [dict get $result flipped]
}

proc bench::report {name node s label load found} {
    set key ${name}_${node}_v${s}_${label}_$load
    puts "${key}_fc = [format %.6g [dict get $found fc]]"
    puts "${key}_lower_bound = [dict get $found at_least]"
    if {[dict get $found at_least]} {
        puts "# $name $node stored $s $label $load: held at [format %.4g [dict get $found fc]] fC"
    } else {
        set out [dict get $::bench::last [list $name $node $s $label $load] out]
        puts "# $name $node stored $s $label $load: flips at [format %.4g [dict get $found fc]] fC, holds at\
            [format %.4g [dict get $found held_fc]] fC; out of band after the last flip: [join $out {, }]"
    }
}

# {name fc lower_bound} of a cell's storage nodes (part nodes) or clock nodes (clocks), both values.
proc bench::entries {results name label load part} {
    variable CELLS
    set list {}
    foreach node [dict keys [dict get $CELLS $name $part]] {
        foreach s {0 1} {
            set found [dict get $results $name $node $s $label $load]
            lappend list [list "${name}_${node}_v$s" [dict get $found fc] [dict get $found at_least]]
        }
    }
    return $list
}

proc bench::figures {key margin} {
    lassign $margin value lower least greatest
    puts "$key = [format %.6g $value]"
    puts "${key}_lower_bound = $lower"
    puts "${key}_least_fc = [format %.6g [lindex $least 1]]"
    puts "${key}_greatest_fc = [format %.6g [lindex $greatest 1]]"
    puts "# $key: least [lindex $least 0], greatest flipping [lindex $greatest 0]"
}

if {[catch {bench::main} message]} {
    puts stderr "qcrit failed: $message"
    exit 1
}

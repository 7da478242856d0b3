# benches/qcrit.tcl: critical charge of ixsafe__dlhr_1 against sky130_fd_sc_hd__dlxtp_1, the
# command of [[bench]] qcrit (signoff/ixsafe.toml). signoff runs it once a corner, from the
# project's root, with SIGNOFF_HEADER (models), SIGNOFF_NETLIST (the extracted cells), SIGNOFF_DIR,
# SIGNOFF_CORNER and SIGNOFF_VDD set:
#
#   tclsh benches/qcrit.tcl [main|vdd]
#
# Two parts, two [[bench]] entries (qcrit and qcrit_vdd): main (the default) strikes the storage
# nodes at every load at both supplies (the locked margin rows) and, at 0.5 V and fo0, every node
# below; vdd strikes every node at the corner's vdd and fo0 only. A fault that fails a vdd row
# reruns the vdd part alone.
#
# One ngspice session (char/session.tcl, one thread) in $SIGNOFF_DIR holds one circuit at a time:
# first a kit inv_1 driving four inv_1 inputs, whose slower edge is the gate delay at each supply;
# then each cell with each load: fo0 (Q open), fo4 (four inv_1 inputs on Q), fo4st (four inv_1
# inputs on the storage node that drives the output inverter: c of dlhr_1, a_713_21 of dlxtp_1,
# the net that the kit's CDL names m1).
#
# At the corner's vdd (figures _1v8) and at 0.5 V (_0v5), each stored value, each storage node
# (dlhr_1: x1 x2 x3 x4 c; dlxtp_1: its loop nodes a_560_47 = Q and a_713_21 = !Q): a
# double-exponential current pulse (5 ps, 50 ps) pulls the node toward the other rail while GATE
# is low and D holds the other value. At fo0 (at 0.5 V in part main, at vdd in part vdd),
# dlhr_1's other in-cell nodes are struck too, and every dlhr_1 node both with D opposite the stored value and with D equal to it: the clock nodes
# gn, gp; the write drivers dn, t, dp (their level follows D: dn = t = !D, dp = D); the
# C-element's inner nodes cp1, cn1 (held by the clock devices) and cp2, cn2 (each held in one
# stored value and floating between two off devices in the other); and Q. A node with both n+
# and p+ diffusion is pulled toward the other rail; the C-element's inner nodes lie between
# pfets only (cp1, cp2: struck up) or nfets only (cn1, cn2: struck down), the only way their
# diffusions collect charge: beyond the rail they hold, or from where they float, and toward
# the device that opens onto c (qc::direction says why);
# Q is the output inverter's drain: no device of the cell has it as a gate, but the inverter's
# gate-drain capacitance couples it into c, so it is struck as well. The cell is
# written at vdd and, for 0.5 V, the supply then ramps down, so nothing is written at 0.5 V; the
# state is checked before each strike. Every struck or probed node must be a net of the cell in
# the netlist (under its name, or with the '#' of an unlabelled net), or the bench stops.
# Runs at 0 fC (one for each cell, load, supply, stored value and D level: no source is on) and
# at the supply's top charge (TOPS: 5000 fC at vdd, 200 fC at 0.5 V), then bisection steps in log
# space over [0.1 fC, top] (9 at vdd, 8 at 0.5 V), or from the bracket of the same strike at fo0
# (for fo4 and fo4st) or with D opposite (for D equal), to a bracket as narrow (bench::guess,
# qc::search; benches/qcrit_procs.tcl says how a flip is judged, when, and how a run is retried).
#
# Prints "name = number": CELL_NODE_vS[_up|_down][_deq]_SUPPLY_LOAD_fc (the least charge seen to
# flip; the top with _lower_bound = 1 where the top did not flip; _deq: D equal to the stored
# value, none: D opposite; _up, _down: a single-diffusion node's direction), top_SUPPLY_fc,
# margin_SUPPLY_LOAD (least over dlhr_1's storage nodes and values, D opposite / greatest over
# dlxtp_1's loop nodes and values that flip within the top), margin_with_clock_SUPPLY_fo0 (dlhr_1's clock nodes counted too, D
# opposite), margin_all_SUPPLY_fo0 (least over every struck dlhr_1 node, value, D level and
# direction / the same greatest of dlxtp_1), gate delays, windows, counts and minutes
# (unsettled_runs: runs judged while a probe still moved, after a window four times as long).
# Lines starting with # say which nodes ended out of band, and which node and D level set each
# margin. Writes runs.csv (one line a run) beside the session's log. Any failure exits 1 with a
# message.

set here [file dirname [file normalize [info script]]]
source [file join $here qcrit_procs.tcl]

namespace eval bench {
    variable INV sky130_fd_sc_hd__inv_1
    variable PORTS "D GATE VGND VNB VPB VPWR Q"
    # Cells: nodes judged (what each holds, Q or !Q), clock nodes (fixed levels while GATE is low),
    # other in-cell nodes struck at fo0 (levels as in qc::level: D and !D follow D's level, F
    # floats, a pair is {stored 0, stored 1}; cells/dlhr/ixsafe__dlhr_1.cdl's node-value table),
    # ways (nodes between pfets only, struck up, or nfets only, struck down: qc::direction), and
    # the storage node that drives the output inverter.
    variable CELLS {
        dlhr {cell ixsafe__dlhr_1 nodes {x1 !Q x2 Q x3 !Q x4 Q c !Q} clocks {gn 1 gp 0}
            inner {dn !D t !D dp D cp1 1 cp2 {1 F} cn1 0 cn2 {F 0} q Q}
            ways {cp1 up cp2 up cn1 down cn2 down} drives c}
        dlxtp {cell sky130_fd_sc_hd__dlxtp_1 nodes {a_560_47 Q a_713_21 !Q} clocks {} inner {} ways {}
            drives a_713_21}
    }
    # The cell struck at fo0 on every node above with D at both levels.
    variable ALL dlhr
    variable LOADS {fo0 fo4 fo4st}
    # What one run makes (the command's argument): main, the storage nodes at both supplies and
    # every load (the locked rows), and at 0.5 V every node at fo0 (margin_all_0v5_fo0); vdd, at
    # the corner's vdd only and fo0 only, every node (margin_all_1v8_fo0). Two [[bench]] entries
    # run the two parts, so that a fault that fails a row at vdd reruns the vdd part alone.
    variable PARTS {main vdd}
    variable PART main
    # The top charge (fC) and bisection steps of each supply's searches, about 2% and 3% apart at
    # the end: at vdd high enough that dlhr_1's storage nodes flip (x4 held 1.96 pC and flipped at
    # 2 pC at tt_025C_1v80 in run H1 of docs/reports/qcrit.md), while all of dlxtp_1's loop nodes
    # flip below 50 fC; at 0.5 V 200 fC as before: a top of 2 pC took 12.5 minutes at 0.5 V in
    # run H1 (over the corner's time-out with the rest), and moved the denominator, dlxtp_1's
    # greatest flipping node, to 1.65 pC (signoff/pending, request:case:dlhr_qcrit_0v5_top).
    variable TOPS {1v8 {5000.0 9} 0v5 {200.0 8}}
    variable LOW 0.5
    variable runs 0
    variable guessed 0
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

proc bench::circuit {name load nets} {
    variable CELLS
    variable INV
    set spec [dict get $CELLS $name]
    set strikes [dict merge [dict get $spec nodes] [dict get $spec clocks] [dict get $spec inner]]
    set loads [dict create fo0 [list q 0 $INV] fo4 [list q 4 $INV] fo4st [list [dict get $spec drives] 4 $INV]]
    return [dict create name $name cell [dict get $spec cell] nodes [dict get $spec nodes] \
        strikes $strikes load [dict get $loads $load] nets $nets]
}

# 1 where a part strikes more than the storage nodes: at fo0, at 0.5 V in part main and at vdd
# in part vdd.
proc bench::every {load label} {
    variable PART
    return [expr {$load eq "fo0" && (($PART eq "main" && $label eq "0v5") || ($PART eq "vdd" && $label eq "1v8"))}]
}

# The supplies {label volts ...} and loads of the part: main, vdd and 0.5 V at every load; vdd,
# the corner's vdd at fo0.
proc bench::supplies {vdd} {
    variable PART
    variable LOW
    return [expr {$PART eq "vdd" ? [list 1v8 $vdd] : [list 1v8 $vdd 0v5 $LOW]}]
}

proc bench::loads {} {
    variable PART
    variable LOADS
    return [expr {$PART eq "vdd" ? {fo0} : $LOADS}]
}

# The strikes of a cell, load, stored value s and supply label: {node deq dir ...}. Storage nodes
# with D opposite at every load (the figures of the locked margin rows); where bench::every
# says, the clock nodes too, and the cell of ALL on all its nodes with D opposite and equal
# (qc::direction).
proc bench::strikes {name load s label} {
    variable CELLS
    variable ALL
    set spec [dict get $CELLS $name]
    set nodes [dict get $spec nodes]
    set deqs {0}
    if {[every $load $label]} {
        set nodes [dict merge $nodes [dict get $spec clocks]]
        if {$name in $ALL} {
            set nodes [dict merge $nodes [dict get $spec inner]]
            set deqs {0 1}
        }
    }
    set list {}
    foreach deq $deqs {
        dict for {node kind} $nodes {
            set way [expr {[dict exists $spec ways $node] ? [dict get $spec ways $node] : ""}]
            lappend list $node $deq [qc::direction $kind $s $deq $way]
        }
    }
    return $list
}

# The guess of a search (qc::search): the result of the same strike at the same supply at the
# first load searched before this one (fo0 for fo4 and fo4st), else, for D equal, of D opposite
# at this load; else none.
proc bench::guess {results name node s deq way label load} {
    variable LOADS
    foreach earlier [lrange $LOADS 0 [expr {[lsearch -exact $LOADS $load] - 1}]] {
        set key [qc::key $name $node $s $deq $way $label $earlier]
        if {[dict exists $results $key]} {
            return [dict get $results $key]
        }
    }
    if {$deq} {
        set key [qc::key $name $node $s 0 $way $label $load]
        if {[dict exists $results $key]} {
            return [dict get $results $key]
        }
    }
    return ""
}

# Logs each run (a dict from qc::point) to runs.csv, and counts runs and retries.
proc bench::log {cell load supply s deq dir node q entry} {
    variable runs
    variable retries
    variable csv
    incr runs
    if {[dict exists $entry retry]} {
        incr retries
        puts $csv [join [list $cell $load $supply $s $deq $node $dir [format %.6g $q] "" [dict get $entry step] "" "" "retried: [dict get $entry retry]"] ,]
    } else {
        puts $csv [join [list $cell $load $supply $s $deq $node $dir [format %.6g $q] [format %.6g [dict get $entry qinj_fc]] \
            [dict get $entry step] [dict get $entry scale] [dict get $entry flipped] [join [dict get $entry out] " "]] ,]
    }
    flush $csv
}

proc bench::main {argv} {
    variable TOPS
    variable CELLS
    variable LOW
    variable INV
    variable PORTS
    variable PARTS
    variable PART
    variable csv
    set start [clock milliseconds]
    if {[llength $argv] > 1 || ([llength $argv] == 1 && [lindex $argv 0] ni $PARTS)} {
        error "usage: tclsh benches/qcrit.tcl \[[join $PARTS |]\] (default main), not '$argv'"
    }
    if {[llength $argv] == 1} {
        set PART [lindex $argv 0]
    }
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
    set nets {}
    foreach name [dict keys $CELLS] {
        qc::check_ports $netlist [dict get $CELLS $name cell] $PORTS
        set spec [dict get $CELLS $name]
        set nodes [dict keys [dict merge [dict get $spec nodes] [dict get $spec clocks] [dict get $spec inner]]]
        dict set nets $name [qc::check_nodes $netlist [dict get $spec cell] [lsearch -all -inline -not -exact $nodes q]]
    }
    qc::check_ports $netlist $INV "A VGND VNB VPB VPWR Y"
    set supplies [supplies $vdd]
    set loads [loads]
    puts "# qcrit, part $PART, at $corner: supplies [join [lmap {l v} $supplies {string cat "$v V (figures _$l)"}] { and }]; loads [join $loads {, }]"
    set csv [open [file join $dir runs.csv] w]
    puts $csv "cell,load,supply,stored,d_equal,node,direction,charge_fc,delivered_fc,step_gate_delays,window_scale,flipped,out_of_band"

    set session [spice::start "qcrit $corner" [file join $dir session] [qc::delay_deck $header $netlist $INV]]
    set tg {}
    foreach {label vs} $supplies {
        dict set tg $label [qc::gate_delay $session $vs]
    }
    puts "tgate_1v8_ps = [format %.6g [expr {[dict get $tg 1v8] * 1e12}]]"
    if {[dict exists $tg 0v5]} {
        puts "tgate_0v5_ns = [format %.6g [expr {[dict get $tg 0v5] * 1e9}]]"
    }
    foreach {label vs} $supplies {
        puts "top_${label}_fc = [lindex [dict get $TOPS $label] 0]"
        set tl [qc::timeline $vdd $vs [dict get $tg 1v8] [dict get $tg $label]]
        set after [expr {[dict get $tl end] - [dict get $tl strike]}]
        puts "judged_after_${label}_ns = [format %.6g [expr {$after * 1e9}]]"
    }

    set results {}
    set minutes {}
    foreach load $loads {
        foreach name [dict keys $CELLS] {
            set circuit [circuit $name $load [dict get $nets $name]]
            qc::load $session [file join $dir session $name.$load.sp] \
                [qc::latch_deck "qcrit: [dict get $circuit cell], load $load" $header $netlist $circuit]
            foreach {label vs} $supplies {
                set began [clock milliseconds]
                set tl [qc::timeline $vdd $vs [dict get $tg 1v8] [dict get $tg $label]]
                foreach s {0 1} {
                    foreach {node deq way} [strikes $name $load $s $label] {
                        set test [list bench::trial $session $circuit $tl $s $deq $way $node $load $label]
                        set guess [guess $results $name $node $s $deq $way $label $load]
                        if {[catch {qc::search $test {*}[dict get $TOPS $label] $guess} found]} {
                            error "$found: [dict get $circuit cell] $node $way, stored $s, D [expr {$deq ? "equal" : "opposite"}], $label, $load"
                        }
                        set key [qc::key $name $node $s $deq $way $label $load]
                        dict set results $key $found
                        if {$guess ne ""} {
                            incr bench::guessed
                        }
                        report $key $found
                    }
                }
                dict incr minutes $label [expr {[clock milliseconds] - $began}]
            }
        }
    }
    spice::stop $session
    close $csv

    foreach {label vs} $supplies {
        foreach load $loads {
            set margin [qc::margin [entries $results dlhr $label $load nodes] [entries $results dlxtp $label $load nodes]]
            figures margin_${label}_$load $margin
        }
        if {![every fo0 $label]} {
            continue
        }
        set plain [entries $results dlxtp $label fo0 nodes]
        set with [concat [entries $results dlhr $label fo0 nodes] [entries $results dlhr $label fo0 clocks]]
        figures margin_with_clock_${label}_fo0 [qc::margin $with $plain]
        figures margin_all_${label}_fo0 [qc::margin [entries $results dlhr $label fo0 all] $plain]
    }
    puts "runs = $bench::runs"
    puts "searches_from_a_guess = $bench::guessed"
    puts "retried_runs = $bench::retries"
    puts "unsettled_runs = $bench::unsettled"
    foreach {label vs} $supplies {
        puts "minutes_$label = [format %.3f [expr {[dict get $minutes $label] / 60000.0}]]"
    }
    puts "minutes = [format %.3f [expr {([clock milliseconds] - $start) / 60000.0}]]"
}

# One trial of a search: 1 when charge q flips the latch. The 0 fC run is made once for each
# cell, load, supply, stored value and D level (no source is on, so it is the same for every
# node and direction).
proc bench::trial {session circuit tl s deq dir node load label q} {
    variable zero
    set key [list [dict get $circuit name] $load $label $s $deq]
    set log [list bench::log [dict get $circuit name] $load $label $s $deq $dir $node $q]
    if {$q == 0 && [dict exists $zero $key]} {
        return [dict get $zero $key flipped]
    }
    set result [qc::point $session $circuit $tl $s $node $q $log $deq $dir]
    set what "$node[expr {$dir eq "" ? "" : " $dir"}] stored $s[expr {$deq ? ", D equal" : ""}]"
    if {[llength [dict get $result unsettled]]} {
        incr ::bench::unsettled
        puts "# [dict get $circuit cell] $what, $label, $load, [format %.4g $q] fC: judged\
            [format %.4g [expr {[dict get $result judged_after] * 1e9}]] ns after the strike\
            with [join [dict get $result unsettled] {, }] still moving; [expr {[dict get $result flipped] ? "flipped" : "held"}]"
    }
    if {$q == 0} {
        dict set zero $key $result
        if {[dict get $result flipped]} {
            puts "# [dict get $circuit cell] stored $s[expr {$deq ? ", D equal" : ""}], $label, $load: flipped with no strike, out of band: [join [dict get $result out] {, }]"
        }
    }
    if {[dict get $result flipped]} {
        dict set ::bench::last [qc::key [dict get $circuit name] $node $s $deq $dir $label $load] $result
    }
    return [dict get $result flipped]
}

proc bench::report {key found} {
    puts "${key}_fc = [format %.6g [dict get $found fc]]"
    puts "${key}_lower_bound = [dict get $found at_least]"
    if {[dict get $found at_least]} {
        puts "# $key: held at [format %.4g [dict get $found fc]] fC"
    } else {
        set out [dict get $::bench::last $key out]
        puts "# $key: flips at [format %.4g [dict get $found fc]] fC, holds at\
            [format %.4g [dict get $found held_fc]] fC; out of band after the last flip: [join $out {, }]"
    }
}

# {name fc lower_bound} of a cell's strikes at a supply and load, both values: part nodes (its
# storage nodes) or clocks (its clock nodes), D opposite; part all, every strike that the bench
# made there (bench::strikes). name is the figure's stem less supply and load.
proc bench::entries {results name label load part} {
    variable CELLS
    set list {}
    foreach s {0 1} {
        if {$part eq "all"} {
            set struck [strikes $name $load $s $label]
        } else {
            set struck {}
            foreach node [dict keys [dict get $CELLS $name $part]] {
                lappend struck $node 0 ""
            }
        }
        foreach {node deq dir} $struck {
            set found [dict get $results [qc::key $name $node $s $deq $dir $label $load]]
            lappend list [list [qc::stem $name $node $s $deq $dir] [dict get $found fc] [dict get $found at_least]]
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
    set d [expr {[string match *_deq [lindex $least 0]] ? "D equal to the stored value" : "D opposite the stored value"}]
    puts "# $key: least [lindex $least 0] ($d), greatest flipping [lindex $greatest 0]"
}

# Run as a script (not sourced by the tests).
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $::argv} message]} {
        puts stderr "qcrit failed: $message"
        exit 1
    }
}

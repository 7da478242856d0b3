# benches/qcrit_procs.tcl: the procedures of the critical-charge bench (benches/qcrit.tcl).
# The first part has no ngspice in it (strike shape, timeline, search, flip judgement, picks and
# margins); the second builds the decks and runs one strike through an ngspice session of
# char/session.tcl. tests/test_qcrit*.py run both with tclsh, the second on small level-1 circuits.
#
# Units: charge in fC, time in s, voltage in V, unless a name says otherwise.

source [file join [file dirname [file normalize [info script]]] .. char session.tcl]

namespace eval qc {
    # The search: a run at 0 and at HI fC, then STEPS bisection steps in log space over [LO, HI]
    # (a caller may give its own top and steps: benches/qcrit.tcl does, for each supply).
    variable LO 0.1
    variable HI 200.0
    variable STEPS 8
    # Strike: I(t) = Q/(TF-TR)*(exp(-t/TF)-exp(-t/TR)), as a PWL of the unit shape (SHAPE_END long).
    variable TR 5e-12
    variable TF 50e-12
    variable SHAPE_END 1e-9
    # A storage node is flipped when it ends more than BAND of the supply from its rail; Q when
    # it ends past the middle of the supply from its stored value.
    variable BAND 0.1
    # Each pulse must deliver its charge within CHARGE_REL of it, and CHARGE_ABS fC.
    variable CHARGE_REL 0.01
    variable CHARGE_ABS 1e-3
    # Timeline, in gate delays (kit inv_1 driving four inv_1 inputs, slower edge) of the supply
    # struck at: the judgement JUDGE gate delays after the strike, each probe moving less than
    # SETTLE of the supply over the last quarter of that; a run that has not settled is run
    # again with a window LONGER times as long, once.
    variable JUDGE 200
    variable SETTLE 0.02
    variable LONGER 4
    # The step bound of a run, as shares of one gate delay of the supply struck at: a run that
    # fails, stops early, misses its charge or finds the stored state wrong before the strike is
    # run again with the next. At the corner's own supply one gate delay gave the same critical
    # charges as a tenth of one (all of them, at tt_025C_1v80 and ff_n40C_1v95); at 0.5 V it did
    # not (dlxtp_1's a_713_21 with four loads, tt: 9.4 fC at a tenth, none within 200 fC at one),
    # so runs there start at a tenth. The pulse itself is stepped on each corner of its PWL.
    variable STEPS_TRIED {1.0 0.1 0.01}
    variable STEPS_TRIED_LOW {0.1 0.01}
    # Integration: trapezoidal steps rang across the 0.5 V supply ramp at ff_n40C_1v95 (x1 of
    # dlhr_1, holding 0, swung to 0.75 V and the state was lost) even at 1/100 of a gate delay;
    # Gear's did not.
    variable METHOD ".option method=gear"
}

# ---- no ngspice --------------------------------------------------------------------------------

# The unit strike shape, {t y ...} from t = 0: 0.5 ps steps to 30 ps, 2.5 ps to 150 ps, 10 ps to
# 600 ps, 50 ps to 1 ns, where it is set to 0. Times in s.
proc qc::shape {} {
    variable TR
    variable TF
    variable SHAPE_END
    set times {0.0}
    set t 0.0
    foreach {step until} {0.5e-12 30e-12 2.5e-12 150e-12 10e-12 600e-12 50e-12 1e-9} {
        set n [expr {round(($until - $t) / $step)}]
        for {set k 1} {$k <= $n} {incr k} {
            lappend times [expr {$t + $k * $step}]
        }
        set t $until
    }
    if {abs([lindex $times end] - $SHAPE_END) > 1e-18} {
        error "qcrit: the strike shape ends at [lindex $times end] s, not $SHAPE_END s"
    }
    set points {}
    foreach t $times {
        lappend points $t [expr {exp(-$t / $TF) - exp(-$t / $TR)}]
    }
    lset points end 0.0
    return $points
}

# The area of a PWL {t y ...} (trapezoids: what ngspice integrates when it steps on each corner).
proc qc::area {points} {
    set sum 0.0
    foreach {t0 y0} [lrange $points 0 end-2] {t1 y1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        set sum [expr {$sum + ($t1 - $t0) * ($y0 + $y1) / 2.0}]
    }
    return $sum
}

# Charges of the search, in the order the runs are made, given the flip results so far: used by
# qc::search, and by the tests. hi and steps default to HI and STEPS; the search ends when its
# bracket [held, flipped] is no wider, as a ratio, than STEPS halvings of [LO, hi] in log space
# make it: with no guess, exactly steps steps after the runs at 0 fC and at the top.
# guess, a result of an earlier search of the same node (another load, or D at the other
# level), starts from that bracket: its ends are run first, and the search widens to the top or
# down to LO only where they do not hold and flip; the bracket it returns is as narrow and as
# much simulated as one of a search without a guess.
proc qc::search {test {hi ""} {steps ""} {guess ""}} {
    variable LO
    variable HI
    variable STEPS
    if {$hi eq ""} {
        set hi $HI
    }
    if {$steps eq ""} {
        set steps $STEPS
    }
    if {![string is double -strict $hi] || $hi <= $LO || ![string is integer -strict $steps] || $steps < 1} {
        error "qcrit: a search needs a top charge above $LO fC and at least one step, not '$hi' and '$steps'"
    }
    set top $hi
    # the widest bracket, as a log ratio, that steps halvings of [LO, top] leave
    set width [expr {log($top / $LO) / pow(2, $steps) * (1 + 1e-9)}]
    if {$guess ne ""} {
        if {[catch {dict get $guess fc} g_hi] || [catch {dict get $guess held_fc} g_lo]
            || [catch {dict get $guess at_least} g_at]
            || ![string is double -strict $g_hi] || ![string is double -strict $g_lo] || $g_at ni {0 1}
            || $g_lo < $LO || $g_hi > $top || ($g_at == 0 && $g_lo >= $g_hi)} {
            error "qcrit: a search's guess needs fc, held_fc and at_least of a search over \[$LO, $top\] fC, not '$guess'"
        }
    }
    set runs 0
    if {[{*}$test 0.0]} {
        error "qcrit: the latch flips with no strike (0 fC)"
    }
    incr runs
    set lo $LO
    if {$guess ne "" && !$g_at} {
        incr runs
        if {[{*}$test $g_hi]} {
            set hi $g_hi
            if {$g_lo > $LO} {
                incr runs
                if {[{*}$test $g_lo]} {
                    set hi $g_lo
                } else {
                    set lo $g_lo
                }
            }
        } else {
            set lo $g_hi
            set hi ""
        }
    } else {
        set hi ""
    }
    if {$hi eq ""} {
        incr runs
        if {![{*}$test $top]} {
            return [dict create fc $top held_fc $top at_least 1 runs $runs steps 0]
        }
        set hi $top
    }
    set made 0
    while {log($hi / $lo) > $width} {
        set mid [expr {sqrt($lo * $hi)}]
        incr runs
        incr made
        if {[{*}$test $mid]} {
            set hi $mid
        } else {
            set lo $mid
        }
    }
    # fc: the least charge seen to flip; held_fc: the most seen to hold (LO if none was).
    return [dict create fc $hi held_fc $lo at_least 0 runs $runs steps $made]
}

# Times of one run, from the gate delays tg_vdd at the corner's supply vdd and tg at the supply
# struck at, vs. The cell is written at vdd (GATE high for at least 2 ns), D turns to the other
# value, the supply ramps to vs over 10 gate delays when vs < vdd, the state is checked over 10
# gate delays before the strike, and judged JUDGE (times scale) gate delays after it.
proc qc::timeline {vdd vs tg_vdd tg {scale 1}} {
    variable JUDGE
    foreach value [list $vdd $vs $tg_vdd $tg $scale] {
        if {![string is double -strict $value] || $value <= 0} {
            error "qcrit: a timeline needs positive supplies and gate delays, not '$value'"
        }
    }
    set edge 1e-10
    set g1 1e-9
    set g2 [expr {$g1 + max(2e-9, 20 * $tg_vdd)}]
    set d [expr {$g2 + max(1e-9, 10 * $tg_vdd)}]
    if {$vs < $vdd} {
        set r0 [expr {$d + max(1e-9, 10 * $tg_vdd)}]
        set r1 [expr {$r0 + 10 * $tg}]
    } else {
        set r0 $d
        set r1 $d
    }
    set strike [expr {$r1 + 20 * $tg}]
    set end [expr {$strike + $JUDGE * $scale * $tg}]
    return [dict create vdd $vdd vs $vs tg_vdd $tg_vdd tg $tg edge $edge gate_up $g1 gate_down $g2 d_turns $d \
        ramp_from $r0 ramp_to $r1 pre_from [expr {$strike - 10 * $tg}] strike $strike \
        settle_from [expr {$end - $JUDGE * $scale * $tg / 4.0}] end $end]
}

# PWL vectors (ngspice alter form, no brackets) of the supply, GATE and D shares for stored value
# s: D is written as s, then turns to the other value (deq 0) or stays at s (deq 1).
proc qc::sources {tl s {deq 0}} {
    dict with tl {}
    set n [d_level $s $deq]
    set supply [list 0 $vdd $ramp_from $vdd]
    if {$ramp_to > $ramp_from} {
        lappend supply $ramp_to $vs
    }
    set gate [list 0 0 $gate_up 0 [expr {$gate_up + $edge}] 1 $gate_down 1 [expr {$gate_down + $edge}] 0]
    set data [list 0 $s $d_turns $s [expr {$d_turns + $edge}] $n]
    return [list [fmt $supply] [fmt $gate] [fmt $data]]
}

proc qc::fmt {values} {
    set out {}
    foreach value $values {
        lappend out [format %.12g $value]
    }
    return [join $out " "]
}

# The level of D after it turns: the stored value s when deq is 1 (D equal), else the other one.
proc qc::d_level {s deq} {
    if {$deq ni {0 1}} {
        error "qcrit: D is equal to the stored value (1) or opposite it (0), not '$deq'"
    }
    return [expr {$deq ? $s : 1 - $s}]
}

# The value a node holds in hold, for stored value s and D level deq (qc::d_level): 1 or 0
# (fixed), Q or !Q (the stored value), D or !D (D's level: write drivers), F (floats between two
# off devices), or a list {at0 at1} of those, one for each stored value.
proc qc::level {kind s {deq ""}} {
    if {[llength $kind] == 2} {
        return [level [lindex $kind $s] $s $deq]
    }
    switch -- $kind {
        Q {return $s}
        !Q {return [expr {1 - $s}]}
        1 - 0 - F {return $kind}
        D - !D {
            if {$deq eq ""} {
                error "qcrit: a node that holds $kind needs D's level"
            }
            set d [d_level $s $deq]
            return [expr {$kind eq "D" ? $d : 1 - $d}]
        }
    }
    error "qcrit: a node holds Q, !Q, 1, 0, D, !D, F or a pair of these, not '$kind'"
}

# The direction of a node's strike for stored value s and D level deq: "" (toward the rail away
# from its level, qc::strike_sign), or way (up or down) for a node whose diffusions are all of one
# type. A strike's charge is collected by a junction: n+ collects electrons and pulls its node
# down, p+ collects holes and pulls it up. A node with both (every inverter or transmission-gate
# node) is struck through the one that its level reverse-biases, toward the other rail; a node
# between pfets only (p+) can only be pulled up, one between nfets only (n+) down, whether it
# holds a level (then beyond its rail, where a device next to it opens) or floats. Not by its
# voltage before the strike: that is the same rule where the node holds a level, and leakage
# sets it where it floats. Struck the other way, such a node meets only reverse-biased junctions
# and saturated devices, and at 200 fC ngspice lost it (timestep too small on dlhr_1's cn2,
# ss_100C_1v60, schematic, 2026-12-20, floating and holding 0 alike). A floating node must have a
# way.
proc qc::direction {kind s deq {way ""}} {
    if {$way ni {"" up down}} {
        error "qcrit: a node is struck up or down, not '$way'"
    }
    if {$way eq "" && [level $kind $s $deq] eq "F"} {
        error "qcrit: a node that floats needs a direction (up or down)"
    }
    return $way
}

# The sign of a strike's current into a node (+1 pulls it up): by dir (up, down), or, with dir
# "", toward the rail away from the level that the node holds.
proc qc::strike_sign {kind s deq dir} {
    set held [level $kind $s $deq]
    switch -- $dir {
        up {return 1}
        down {return -1}
        "" {
            if {$held eq "F"} {
                error "qcrit: a node that floats is struck up or down, not toward the other rail"
            }
            return [expr {$held ? -1 : 1}]
        }
    }
    error "qcrit: a node is struck up, down or toward the other rail (''), not '$dir'"
}

# The name of a strike: CELL_NODE_vS[_up|_down][_deq] (_up, _down: a direction that is not the
# one toward the other rail; _deq: D equal to the stored value s); D
# opposite (deq 0) keeps the names that the bench had before it struck with D equal.
proc qc::stem {cell node s deq dir} {
    set stem ${cell}_${node}_v$s
    if {$dir ne ""} {
        append stem _$dir
    }
    if {[d_level $s $deq] == $s} {
        append stem _deq
    }
    return $stem
}

# The stem of a strike's figures: the strike's name, supply and load (dlhr_dn_v1_deq_1v8_fo0).
proc qc::key {cell node s deq dir label load} {
    return [stem $cell $node $s $deq $dir]_${label}_$load
}

# The probes that are out of their band at the judgement: ends is {probe volts ...}, wanted is
# {probe level ...} (level 0 or 1; the probe q is the output, judged at half the supply).
proc qc::out_of_band {ends wanted vs} {
    variable BAND
    set out {}
    foreach {probe level} $wanted {
        if {![dict exists $ends $probe]} {
            error "qcrit: no value of $probe at the judgement"
        }
        set off [expr {abs([dict get $ends $probe] - $level * $vs)}]
        set limit [expr {$probe eq "q" ? $vs / 2.0 : $BAND * $vs}]
        if {$off > $limit} {
            lappend out $probe
        }
    }
    return $out
}

# The probes that moved more than SETTLE of the supply between lows and highs {probe volts ...}.
proc qc::unsettled {lows highs vs} {
    variable SETTLE
    set out {}
    dict for {probe low} $lows {
        if {[dict get $highs $probe] - $low > $SETTLE * $vs} {
            lappend out $probe
        }
    }
    return $out
}

# Whether a measured charge (C, either sign) is the wanted one (fC).
proc qc::charge_ok {measured wanted} {
    variable CHARGE_REL
    variable CHARGE_ABS
    if {![ch::is_number $measured]} {
        error "qcrit: the delivered charge '$measured' is not a number"
    }
    set fc [expr {abs($measured) * 1e15}]
    return [expr {abs($fc - $wanted) <= $CHARGE_REL * $wanted + $CHARGE_ABS}]
}

# The entry {name fc at_least} with the least fc, or the greatest; ties keep the first.
proc qc::least {entries} {
    return [pick $entries <]
}

proc qc::greatest {entries} {
    return [pick $entries >]
}

proc qc::pick {entries order} {
    if {![llength $entries]} {
        error "qcrit: nothing to pick from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[expr [list [lindex $entry 1] $order [lindex $best 1]]]} {
            set best $entry
        }
    }
    return $best
}

# margin = least critical charge of the hardened nodes / greatest of the plain latch's nodes that
# a strike within HI flips. Both lists hold {name fc at_least}. Returns {margin lower_bound least
# greatest}; lower_bound is 1 when the least itself is only known to be at least HI. Stops when
# no plain-latch node flips within HI, since then there is no margin to give.
proc qc::margin {hardened plain} {
    set flipped {}
    foreach entry $plain {
        if {![lindex $entry 2]} {
            lappend flipped $entry
        }
    }
    if {![llength $flipped]} {
        error "qcrit: no node of the plain latch flips within the top charge, so the margin has no denominator"
    }
    set least [least $hardened]
    set greatest [greatest $flipped]
    return [list [expr {[lindex $least 1] / double([lindex $greatest 1])}] [lindex $least 2] $least $greatest]
}

# ---- decks and runs ----------------------------------------------------------------------------

# The .subckt line of cell in a netlist file must have these ports (spice::check_ports).
proc qc::check_ports {netlist cell ports} {
    spice::check_ports qcrit $netlist $cell $ports
}

# The nets of cell's subcircuit in a netlist file (lower case): every word of its element lines
# but the element's name and key=value words (so model names come too, which names no node).
proc qc::nets {netlist cell} {
    if {![file exists $netlist]} {
        error "qcrit: there is no netlist $netlist"
    }
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    # join continuation lines
    regsub -all {\n\+} $text " " text
    set nets {}
    set inside 0
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {[*$;]*} [lindex $words 0]]} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            if {$inside} {
                lappend nets {*}[lrange $words 2 end]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            if {$inside} {
                return [lsort -unique $nets]
            }
            continue
        }
        if {$inside} {
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    lappend nets $word
                }
            }
        }
    }
    error "qcrit: $netlist holds no complete subcircuit $cell"
}

# The net of each node (probed or struck) in cell's subcircuit: {node net ...}. A node is found
# under its own name, or with the '#' that Magic and the kit's netlists add to unlabelled nets
# (ngspice keeps the '#', so xdut.a_560_47 would be a new, unconnected net). A node that is not
# there stops the bench: striking it would strike nothing.
proc qc::check_nodes {netlist cell nodes} {
    set nets [nets $netlist $cell]
    set found {}
    foreach node $nodes {
        set name [string tolower $node]
        if {$name in $nets} {
            dict set found $node $node
        } elseif {"$name#" in $nets} {
            dict set found $node "$node#"
        } else {
            error "qcrit: $cell in $netlist has no net $node (is it labelled?)"
        }
    }
    return $found
}

# A circuit: cell (name of its subcircuit, ports D GATE VGND VNB VPB VPWR Q), nodes {node holds
# ...} (the probes judged, besides q), strikes {node holds ...} (the nodes that can be struck;
# holds as in qc::level), load {node count model}: count inputs of model (an inverter: A VGND VNB
# VPB VPWR Y) on node, and optionally nets {node net ...} (qc::check_nodes) where a node's net is
# spelled otherwise in the netlist.
proc qc::latch_deck {title header netlist circuit} {
    set lines [list "* $title (written by benches/qcrit.tcl)" ".include \"$header\"" ".include \"$netlist\"" $::qc::METHOD]
    lappend lines "vpwr vpwr 0 pwl(0 1)" "vgsh gsh 0 pwl(0 0)" "vdsh dsh 0 pwl(0 0)"
    lappend lines "bgate gate 0 v = v(vpwr)*v(gsh)" "bd d 0 v = v(vpwr)*v(dsh)"
    lappend lines "xdut d gate 0 0 vpwr vpwr q [dict get $circuit cell]"
    lassign [dict get $circuit load] node count model
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "xload$k [probe $node [nets_of $circuit]] 0 0 vpwr vpwr load$k $model"
    }
    lappend lines "vsh sh 0 pwl([fmt [shape]]) td=1n"
    dict for {node holds} [dict get $circuit strikes] {
        lappend lines "g_$node 0 s_$node sh 0 0" "v_$node s_$node [probe $node [nets_of $circuit]] 0"
    }
    lappend lines ".end"
    return [join $lines \n]
}

# The ngspice node of a probe: q at the top, else inside xdut (by its net in nets, if named there).
proc qc::probe {node {nets {}}} {
    if {$node eq "q"} {
        return q
    }
    return xdut.[expr {[dict exists $nets $node] ? [dict get $nets $node] : $node}]
}

proc qc::nets_of {circuit} {
    return [expr {[dict exists $circuit nets] ? [dict get $circuit nets] : {}}]
}

# The gate-delay circuit: inv_1 (shaping the edge) driving inv_1, which drives four inv_1 inputs.
proc qc::delay_deck {header netlist model} {
    set lines [list "* qcrit: gate delay of $model with four $model inputs (written by benches/qcrit.tcl)" \
        ".include \"$header\"" ".include \"$netlist\"" $::qc::METHOD "vpwr vpwr 0 1" "vin in 0 pwl(0 0)" \
        "xa in 0 0 vpwr vpwr a $model" "xb a 0 0 vpwr vpwr b $model"]
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "xl$k b 0 0 vpwr vpwr l$k $model"
    }
    lappend lines ".end"
    return [join $lines \n]
}

# The slower of the two edges of the gate-delay circuit at supply vs (s). The input turns at 1 ns
# and back half a period later; the period starts at 10 ns and grows tenfold (at most six times)
# until both edges cross and the output settles within BAND of its rail in each half.
proc qc::gate_delay {session vs} {
    variable BAND
    set half 10e-9
    for {set try 0} {$try < 6} {incr try} {
        set t1 1e-9
        set t2 [expr {$t1 + $half}]
        set stop [expr {$t2 + $half}]
        set lines [list "destroy all" "alter vpwr dc = $vs" \
            "alter @vin\[pwl\] = \[ [fmt [list 0 0 $t1 0 [expr {$t1 + 1e-11}] $vs $t2 $vs [expr {$t2 + 1e-11}] 0]] \]" \
            "tran [fmt [list [expr {$half / 200}] $stop 0 [expr {$half / 200}]]]" \
            "meas tran tg_rise trig v(a) val=[expr {$vs / 2}] fall=1 targ v(b) val=[expr {$vs / 2}] rise=1" \
            "meas tran tg_fall trig v(a) val=[expr {$vs / 2}] rise=1 targ v(b) val=[expr {$vs / 2}] fall=1" \
            "meas tran tg_high find v(b) at=[fmt $t2]" "meas tran tg_low find v(b) at=[fmt $stop]"]
        if {[catch {spice::run $session $lines {tg_rise tg_fall tg_high tg_low}} values]} {
            if {![regexp {measure} $values]} {
                error $values
            }
        } elseif {[dict get $values tg_high] > (1 - $BAND) * $vs && [dict get $values tg_low] < $BAND * $vs} {
            set tg [expr {max([dict get $values tg_rise], [dict get $values tg_fall])}]
            if {$tg <= 0} {
                error "qcrit: the gate delay at $vs V came out as $tg s"
            }
            return $tg
        }
        set half [expr {$half * 10}]
    }
    error "qcrit: the gate-delay circuit did not settle within [format %.3g [expr {$half / 10}]] s at $vs V"
}

# Makes the session's current circuit the one in deck (text), written to path. A deck that
# ngspice does not read stops the bench with a message that names the session's job.
proc qc::load {session path deck} {
    set stream [open $path w]
    puts $stream $deck
    close $stream
    set text [spice::batch $session [list "destroy all" "remcirc" "source [file normalize $path]"]]
    if {![regexp -line {^Circuit: } $text]} {
        error "[spice::job $session]: ngspice did not read the deck $path"
    }
}

# Sets the sources of the current circuit for timeline tl, stored value s and D level deq.
proc qc::set_sources {session tl s {deq 0}} {
    lassign [sources $tl $s $deq] supply gate data
    spice::batch $session [list "alter @vpwr\[pwl\] = \[ $supply \]" "alter @vgsh\[pwl\] = \[ $gate \]" \
        "alter @vdsh\[pwl\] = \[ $data \]" "alter @vsh\[td\] = [fmt [dict get $tl strike]]"]
}

# The probes of a run and the level each holds for stored value s and D level deq:
# {q level node level ...}. A probe must hold a level, never float.
proc qc::wanted {circuit s {deq 0}} {
    set wanted {}
    dict for {probe kind} [dict merge [list q Q] [dict get $circuit nodes]] {
        set held [level $kind $s $deq]
        if {$held ni {0 1}} {
            error "qcrit: the probe $probe floats with stored value $s and cannot be judged"
        }
        lappend wanted $probe $held
    }
    return $wanted
}

# The names that a run prints, for probes wanted.
proc qc::names {wanted} {
    set names {qinj t_end}
    foreach {probe level} $wanted {
        lappend names pre_$probe end_$probe lo_$probe hi_$probe
    }
    return $names
}

# The commands of one run: gain on node's source, step bound tmax, timeline tl; nets as in
# qc::probe.
proc qc::run_lines {node gain wanted tl tmax {nets {}}} {
    dict with tl {}
    set lines [list "destroy all" "alter @g_$node\[gain\] = [format %.12g $gain]" \
        "tran [fmt [list $tmax $end 0 $tmax]]" \
        "meas tran qinj integ i(v_$node) from=0 to=[fmt $end]" \
        "let t_end = time\[length(time)-1\]"]
    set printed {t_end}
    foreach {probe level} $wanted {
        set v "v([probe $probe $nets])"
        lappend lines "let pre_$probe = vecmax(abs($v-[fmt [expr {$level * $vs}]])*(time ge [fmt $pre_from])*(time le [fmt $strike]))" \
            "let end_$probe = $v\[length(time)-1\]" \
            "meas tran lo_$probe min $v from=[fmt $settle_from] to=[fmt $end]" \
            "meas tran hi_$probe max $v from=[fmt $settle_from] to=[fmt $end]"
        lappend printed pre_$probe end_$probe
    }
    lappend lines "print [join $printed]"
    return $lines
}

# The result of one run from the text that ngspice printed for it (job names it in messages):
# a dict of flipped (0/1), out (probes out of band at the judgement), unsettled, pre (probes off
# their rail before the strike), qinj_fc, charge_ok, ends. Any error line, failed, missing,
# doubled or non-numeric value, or a run that stopped short of its end stops with a message.
proc qc::read_run {job text wanted tl q} {
    variable BAND
    set values [spice::measures $job $text [names $wanted]]
    set end [dict get $tl end]
    set vs [dict get $tl vs]
    if {abs([dict get $values t_end] - $end) > 1e-6 * $end} {
        error "$job: the run ended at [dict get $values t_end] s, not [fmt $end] s"
    }
    set pre {}
    set ends {}
    set lows {}
    set highs {}
    foreach {probe level} $wanted {
        if {[dict get $values pre_$probe] > $BAND * $vs} {
            lappend pre $probe
        }
        dict set ends $probe [dict get $values end_$probe]
        dict set lows $probe [dict get $values lo_$probe]
        dict set highs $probe [dict get $values hi_$probe]
    }
    set out [out_of_band $ends $wanted $vs]
    return [dict create flipped [expr {[llength $out] > 0}] out $out unsettled [unsettled $lows $highs $vs] \
        pre $pre qinj_fc [expr {abs([dict get $values qinj]) * 1e15}] charge_ok [charge_ok [dict get $values qinj] $q] \
        ends $ends]
}

# One run: charge q (fC) on node of circuit, stored value s, timeline tl, step bound share of a
# gate delay, D level deq, direction dir (qc::strike_sign). Returns qc::read_run's dict; the
# node's source is off again afterwards.
proc qc::run_once {session circuit tl s node q share {deq 0} {dir ""}} {
    upvar #0 $session state
    set sign [strike_sign [dict get $circuit strikes $node] $s $deq $dir]
    set gain [expr {$sign * $q * 1e-15 / [area [shape]]}]
    set wanted [wanted $circuit $s $deq]
    set lines [run_lines $node $gain $wanted $tl [expr {$share * [dict get $tl tg]}] [nets_of $circuit]]
    try {
        set text [spice::batch $session $lines]
    } finally {
        spice::batch $session [list "alter @g_$node\[gain\] = 0"]
    }
    return [read_run $state(job) $text $wanted $tl $q]
}

# One point of a search, made sound: a run that fails in ngspice, ends early, misses its charge
# or finds the state wrong before the strike is run again with a smaller step bound (STEPS_TRIED,
# or STEPS_TRIED_LOW below the corner's supply);
# one that has not settled is run again with a LONGER window, once, and judged at its end even if
# it still moves then (its unsettled list is not empty). A point that no retry mends stops the
# bench. Calls log (a command prefix) with the run's dict and a note of each retry. deq and dir:
# D's level and the strike's direction, as in qc::run_once.
proc qc::point {session circuit tl s node q log {deq 0} {dir ""}} {
    variable STEPS_TRIED
    variable STEPS_TRIED_LOW
    variable LONGER
    set shares [expr {[dict get $tl vs] < [dict get $tl vdd] ? $STEPS_TRIED_LOW : $STEPS_TRIED}]
    set where "[dict get $circuit name] $node[expr {$dir eq "" ? "" : " $dir"}] v$s[expr {$deq ? " D equal" : ""}] [format %.4g [dict get $tl vs]] V [format %.4g $q] fC"
    set scales [list 1 $LONGER]
    foreach scale $scales {
        set timeline [timeline [dict get $tl vdd] [dict get $tl vs] [dict get $tl tg_vdd] [dict get $tl tg] $scale]
        set_sources $session $timeline $s $deq
        set result ""
        set why ""
        foreach share $shares {
            if {[catch {run_once $session $circuit $timeline $s $node $q $share $deq $dir} result]} {
                if {[regexp {ended in the middle of a batch} $result]} {
                    error $result
                }
                set why "ngspice did not finish the run"
                {*}$log [dict create where $where step $share retry $why]
                set result ""
                continue
            }
            if {![dict get $result charge_ok]} {
                set why "the pulse delivered [format %.4g [dict get $result qinj_fc]] fC"
            } elseif {[llength [dict get $result pre]]} {
                set why "the stored state was wrong before the strike at [join [dict get $result pre] {, }]"
            } else {
                break
            }
            {*}$log [dict create where $where step $share retry $why]
            set result ""
        }
        if {$result eq ""} {
            error "qcrit: $where: no step bound mended the run: $why"
        }
        dict set result step $share
        dict set result scale $scale
        dict set result judged_after [expr {[dict get $timeline end] - [dict get $timeline strike]}]
        {*}$log [dict merge $result [dict create where $where]]
        if {![llength [dict get $result unsettled]]} {
            return $result
        }
    }
    # Still moving after the longer window (JUDGE * LONGER gate delays): judged by the bands there,
    # and marked so (unsettled names the probes) for the bench to count and print.
    return $result
}

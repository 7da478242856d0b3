# tests/cases/char/liberty_results.tcl: made-up results of a latch's jobs, in SI units, as
# char/char.tcl hands them to liberty::text, for tests/test_char_liberty_writer.py. Each figure
# says where it belongs, in the unit the Liberty file should give it (ns, pF, pJ, nW):
#   delay_PIN  TABLE(r, c) = ARC + K/10 + r/100 + c/1000 (ns, or pJ for the energies), r the row
#              (input slew), c the column (load), ARC 1 for D and 2 for GATE, K 1..6 for
#              cell_rise cell_fall rise_transition fall_transition rise_power fall_power;
#              fall_power negative
#   setup_D, hold_D  EDGE(r, c) = KIND + E/10 + r/100 + c/1000 ns, r the enable's slew, c the
#              data's, KIND 3 setup and 4 hold, E 1 rise and 2 fall; hold negative
#   pulse_GATE high(r) = 5 + r/100 ns
#   inputs     capacitance {all rise fall}: D 2.1 2.2 2.0 fF, GATE 1.5 1.6 1.4 fF;
#              rise_power(r) = P + r/1000 pJ, P 0.01 (D) and 0.03 (GATE); fall_power P + 0.01
#   leakage    the six states of the latch, 0.01 to 0.06 nW (mean 0.035 nW)
# Sourced after char/liberty.tcl; sets results, corner (ss_100C_1v60) and area.

proc case_grid {rows columns base scale} {
    set table {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [expr {($base + $r / 100.0 + $c / 1000.0) * $scale}]
        }
        lappend table $row
    }
    return $table
}

set results {}
foreach pin {D GATE} arc {1 2} {
    set delay {}
    foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} k {1 2 3 4 5 6} {
        set unit [expr {$key eq "rise_power" ? 1e-12 : $key eq "fall_power" ? -1e-12 : 1e-9}]
        dict set delay $key [case_grid 7 7 [expr {$arc + $k / 10.0}] $unit]
    }
    dict set results delay_$pin $delay
}
foreach kind {setup hold} base {3 4} sign {1e-9 -1e-9} {
    dict set results ${kind}_D [dict create rise [case_grid 3 3 [expr {$base + 0.1}] $sign] \
        fall [case_grid 3 3 [expr {$base + 0.2}] $sign]]
}
dict set results pulse_GATE [dict create high [lindex [case_grid 1 3 5 1e-9] 0]]
set power {}
foreach pin {D GATE} p {0.01 0.03} {
    foreach edge {rise fall} extra {0 0.01} {
        set row {}
        for {set r 0} {$r < 7} {incr r} {
            lappend row [expr {($p + $extra + $r / 1000.0) * 1e-12}]
        }
        dict set power ${edge}_power $pin $row
    }
}
dict set results inputs [dict create \
    capacitance [dict create D {2.1e-15 2.2e-15 2.0e-15} GATE {1.5e-15 1.6e-15 1.4e-15}] \
    rise_power [dict get $power rise_power] fall_power [dict get $power fall_power]]
dict set results leakage [dict create states {{{1 1 1} 1e-11} {{0 0 0} 2e-11} {{0 1 0} 3e-11}
    {{1 0 1} 4e-11} {{1 0 0} 5e-11} {{0 0 1} 6e-11}}]
set corner [dict create name ss_100C_1v60 process ss vdd 1.60 temp 100]
set area 32.5312

# tests/cases/char/clkmux_results.tcl: made-up results of a clock mux's jobs (kind clkmux), in SI
# units, as char/char.tcl hands them to liberty::text, for tests/test_char_clkmux.py. Each figure
# says where it belongs, in the unit the Liberty file should give it (ns, pF, pJ, nW):
#   delay_CLOCK  TABLE(r, c) = ARC + K/10 + r/100 + c/1000, r the row (input slew), c the column
#                (load), ARC 1 for A0 and 2 for A1, K 1..6 for cell_rise cell_fall
#                rise_transition fall_transition rise_power fall_power
#   clear_RESET_B  cell_fall 3.1 + ..., fall_transition 3.2 + ...
#   KIND_PIN_CLOCK  EDGE(r, c) = 4 + N/10 + C/100 + r/1000 + c/10000 ns, N 1..4 for setup hold
#                recovery removal, C 0 for A0 and 1 for A1; the edge rise, but fall for the select
#                against A1; hold and removal negative
#   inputs       capacitance {all rise fall} (fF): A0 2.1 2.2 2.0, A1 2.4 2.5 2.3, S 1.1 1.2 1.0,
#                RESET_B 1.3 1.4 1.2; rise_power(r) = P + r/1000 pJ, P 0.01 0.02 0.03 0.04 in
#                that order; fall_power P + 0.1
#   leakage      settled0 0.01, settled1 0.02, reset 0.06 nW (mean 0.03)
# Sourced after char/liberty.tcl; sets results, corner (tt_025C_1v80) and area.

proc case_grid {rows columns base scale {step 100.0}} {
    set table {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [expr {($base + $r / $step + $c / ($step * 10)) * $scale}]
        }
        lappend table $row
    }
    return $table
}

set results {}
foreach pin {A0 A1} arc {1 2} {
    set delay {}
    foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} k {1 2 3 4 5 6} {
        set unit [expr {$key in {rise_power fall_power} ? 1e-12 : 1e-9}]
        dict set delay $key [case_grid 7 7 [expr {$arc + $k / 10.0}] $unit]
    }
    dict set results delay_$pin $delay
}
dict set results clear_RESET_B [dict create cell_fall [case_grid 7 7 3.1 1e-9] fall_transition [case_grid 7 7 3.2 1e-9]]
foreach kind {setup hold recovery removal} n {1 2 3 4} {
    set pin [expr {$kind in {setup hold} ? "S" : "RESET_B"}]
    set sign [expr {$kind in {setup recovery} ? 1e-9 : -1e-9}]
    foreach clock {A0 A1} c {0 1} {
        set edge [expr {$pin eq "S" && $clock eq "A1" ? "fall" : "rise"}]
        dict set results ${kind}_${pin}_$clock [list $edge [case_grid 3 3 [expr {4 + $n / 10.0 + $c / 100.0}] $sign 1000.0]]
    }
}
set inputs {}
foreach pin {A0 A1 S RESET_B} farads {{2.1 2.2 2.0} {2.4 2.5 2.3} {1.1 1.2 1.0} {1.3 1.4 1.2}} p {0.01 0.02 0.03 0.04} {
    dict set inputs capacitance $pin [lmap f $farads {expr {$f * 1e-15}}]
    dict set inputs rise_power $pin [lmap r {0 1 2 3 4 5 6} {expr {($p + $r / 1000.0) * 1e-12}}]
    dict set inputs fall_power $pin [lmap r {0 1 2 3 4 5 6} {expr {($p + 0.1 + $r / 1000.0) * 1e-12}}]
}
dict set results inputs $inputs
dict set results leakage [list states {{settled0 1e-11} {settled1 2e-11} {reset 6e-11}}]

set corner {name tt_025C_1v80 process tt vdd 1.80 temp 25}
set area 0

# benches/kit.tcl: the library's cells against the kit's, the command of [[bench]] kit
# (signoff/ixsafe.toml) and [[bench]] kit_clkmux (signoff/clkmux_schematic.toml). signoff runs it
# once a corner, from the project's root, with
# SIGNOFF_HEADER (models), SIGNOFF_NETLIST (the cells of the bench's `cell` list), SIGNOFF_DIR,
# SIGNOFF_CORNER and SIGNOFF_VDD set:
#
#   tclsh benches/kit.tcl [NAME ...]
#
# runs the comparisons named (default: all, in the order below; an unknown name exits 1):
# latch for [[bench]] kit of signoff/ixsafe.toml (extracted cells), clkmux for [[bench]]
# kit_clkmux of signoff/clkmux_schematic.toml (the cell's schematic, the kit's SPICE netlists).
# Only the cells of the comparisons run must be in the netlist.
#
# Each comparison (COMPARISONS below) is one deck: its designs side by side, fed the same input
# ramps, each from its own supply and with its own load, in one transient run (one ngspice
# session a corner, char/session.tcl, one thread; benches/kit_procs.tcl does the work).
#
# Every input is a straight ramp whose 20-80% time is a point of the kit Liberty's
# input-transition index (grid below; latch: the third point of the index of dlxtp_1's GATE-to-Q
# cell_rise table in sky130_fd_sc_hd__CORNER.lib: 53.1329 ps at tt_025C_1v80 and ff_n40C_1v95,
# 79.3701 ps at ss_100C_1v60, whose grid differs).
#
# latch: ixsafe__dlhr_1 (dlhr) against three sky130_fd_sc_hd__dlxtp_1 sharing D and GATE, their
# Qs voted by a sky130_fd_sc_hd__maj3_1 (tmr, output X), and against one dlxtp_1 (dlxtp); every
# output drives the inputs of four sky130_fd_sc_hd__inv_1, whose outputs are open and whose
# supply is not the design's. Edges 10 ns apart (kit::KINDS latch, one edge a step, 50% to 50%):
# with GATE high at first and D low, GATE falls; D rises; GATE rises (GATE to Q, Q rising) and
# falls; a GATE pulse with D = Q = 1; D falls; GATE rises (GATE to Q, Q falling) and falls; a
# GATE pulse with D = Q = 0; GATE rises and stays; D rises (D to Q rising), D falls (D to Q
# falling). Delays are 50% to 50% of vdd.
#   write energy: the energy from the design's VPWR over a GATE pulse that changes Q, from where
#     GATE's rising ramp starts to where the next edge's would, 10 ns after GATE's falling edge,
#     less the leakage over that window (the mean of leakage_q0 and leakage_q1); D's edge, 10 ns
#     earlier with GATE low, is outside it (write_energy; write_energy_with_d has the window start
#     where D's ramp starts). The greater of Q rising and Q falling.
#   gate pulse energy: the same over a GATE pulse that leaves Q as it is (D = Q), the greater of
#     Q = 0 and Q = 1.
#   leakage: the power from VPWR with GATE low and D = Q, held 1 ms after GATE falls (the mean of
#     the last half, whose quarters must agree), at gmin 1e-15 S; each stored value, and the
#     greater.
# A fourth design, dlxtp_cap (one dlxtp_1 loaded by a capacitor of the fourth point of the same
# table's load index, no inverters: 8.95062 fF at tt, 13.073 fF at ss, 10.3278 fF at ff),
# measures dlxtp_1's delays, output slews (20-80%) and leakage at a point of the kit's tables,
# which are printed beside them.
#
# Prints "name = number": DESIGN_FIGURE_ps|fj|pw for every design (gate_q_rise, gate_q_fall,
# d_q_rise, d_q_fall and their output slews _slew, 20-80%; write_rise, write_fall, write_energy;
# write_rise_with_d, write_fall_with_d, write_energy_with_d; gate_pulse_q0, gate_pulse_q1,
# gate_pulse_energy; leakage_q0, leakage_q1, leakage), the ratios A_over_B_FIGURE of each pair
# of RATIOS (dlhr over tmr: the five binding figures of the sign-off rows, and more; dlhr over
# dlxtp), for the Liberty point kit_lib_DESIGN_FIGURE_ps and DESIGN_over_kit_lib_FIGURE, and
# minutes. Any failed or missing measure, an output that did not switch or moved when it should
# hold, a first edge of the wrong sense, a supply current that had not settled, or an ngspice
# error exits 1 with a message.
#
# clkmux: ixsafe__clkmux2gf_1 (cell) against the clock mux a block team builds from kit cells
# today (kitmux, issue 12 item 4), each X driving four inv_1 inputs as above; input ramps of point
# 3 of the index of mux2_1's A0-to-X cell_rise table (the same points as the latch's). The kit
# mux, per side N (0, 1): a request gate, two sky130_fd_sc_hd__dfrtp_1 in series clocked by AN
# with RESET_B on their RESET_B (the synchroniser), and a sky130_fd_sc_hd__dlxtn_1 with GATE_N =
# AN (open while AN is low) taking the second flop's Q as the enable enN; X = A0&en0 | A1&en1 by
# one sky130_fd_sc_hd__a22o_1 (the AND-OR in one non-inverting cell of drive 1, as the cell's).
# Side 0's request !S & !en1 is one sky130_fd_sc_hd__nor2_1 (A = S, B = en1); side 1's S & !en0
# one sky130_fd_sc_hd__nor2b_1 (Y = !A & B_N: A = en0, B_N = S), the smallest kit cells that make
# each in one cell (nor2b_1 6.256 um2 against and2b_1's 7.507, or a nor2_1 and an inv_1). Its
# area is printed as the sum of its cells' areas in the kit Liberty (kitmux_area_um2). Steps
# (kit::KINDS clkmux, edges at their own times): RESET_B low, then high at 5 ns with S = 0; A0
# runs (10 ns period), A1 low; A0 to X rise and fall (a0_x_rise, a0_x_fall, 50% to 50%) in A0's
# fifth cycle and the energy from the design's VPWR over that whole cycle, from where A0's
# rising ramp starts to where the next one's starts, less leakage (a0_cycle_energy); S rises at
# 62.5 ns and A1 starts, with the same 10 ns period, rising 2.5 ns after A0 (one period for both
# clocks: on one 2.5 ns grid, no two edges closer than 2.5 ns), both running until both designs
# have switched, then A0 low: A1 to X (a1_x_rise, a1_x_fall) and a1_cycle_energy in a steady A1
# cycle. Leakage (leakage_a0_low, _a0_high, _a1_low, _a1_high, as for the latch): settled on A0
# or A1, the clock low or high; every energy is less their mean. Prints DESIGN_FIGURE_ps|fj|pw
# (delays and their _slew, energies, leakage), cell_over_kitmux_FIGURE of the delays and
# energies, kitmux_area_um2 and minutes. No sign-off row binds them (part 2 brings the layout
# and the rows).
#
# A later cell adds its comparison here as one more entry (its designs' lines, loads, ratios and
# Liberty point), and, for a new kind of cell, its steps in kit::KINDS.

set here [file dirname [file normalize [info script]]]
source [file join $here kit_procs.tcl]

namespace eval bench {
    # The ports of each cell that a design uses, as the netlist must have them.
    variable PORTS {
        ixsafe__dlhr_1 {D GATE VGND VNB VPB VPWR Q}
        sky130_fd_sc_hd__dlxtp_1 {D GATE VGND VNB VPB VPWR Q}
        sky130_fd_sc_hd__maj3_1 {A B C VGND VNB VPB VPWR X}
        sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}
        ixsafe__clkmux2gf_1 {A0 A1 S RESET_B X VGND VNB VPB VPWR}
        sky130_fd_sc_hd__dfrtp_1 {CLK D RESET_B VGND VNB VPB VPWR Q}
        sky130_fd_sc_hd__dlxtn_1 {D GATE_N VGND VNB VPB VPWR Q}
        sky130_fd_sc_hd__nor2_1 {A B VGND VNB VPB VPWR Y}
        sky130_fd_sc_hd__nor2b_1 {A B_N VGND VNB VPB VPWR Y}
        sky130_fd_sc_hd__a22o_1 {A1 A2 B1 B2 VGND VNB VPB VPWR X}
    }
    # The kit Liberty's file at a corner, and the length of a step (s).
    variable KITLIB {sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib}
    variable SLOT 10e-9
    # Each comparison: its kind (kit::KINDS), the grid point of its input ramps (and of any
    # {table K} load), its designs {name {lines {...} load {...}}} (kit::deck), the ratios
    # {A B {figure ...}} printed; liberty: designs measured at a point of the kit's tables (the
    # grid's slew and their load) with the table entries printed beside them; area: designs of
    # kit cells alone whose area (the sum of their cells' in the kit Liberty) is printed. (No
    # comments inside: the comparisons are a dict.)
    variable COMPARISONS {
        latch {
            kind latch
            grid {cell sky130_fd_sc_hd__dlxtp_1 pin Q related GATE table cell_rise slew 3}
            designs {
                dlhr {
                    lines {"x%N% %D% %GATE% 0 0 %VPWR% %VPWR% %OUT% ixsafe__dlhr_1"}
                    load {inv sky130_fd_sc_hd__inv_1 4}
                }
                tmr {
                    lines {
                        "x%N%_1 %D% %GATE% 0 0 %VPWR% %VPWR% %N%_q1 sky130_fd_sc_hd__dlxtp_1"
                        "x%N%_2 %D% %GATE% 0 0 %VPWR% %VPWR% %N%_q2 sky130_fd_sc_hd__dlxtp_1"
                        "x%N%_3 %D% %GATE% 0 0 %VPWR% %VPWR% %N%_q3 sky130_fd_sc_hd__dlxtp_1"
                        "x%N%_vote %N%_q1 %N%_q2 %N%_q3 0 0 %VPWR% %VPWR% %OUT% sky130_fd_sc_hd__maj3_1"
                    }
                    load {inv sky130_fd_sc_hd__inv_1 4}
                }
                dlxtp {
                    lines {"x%N% %D% %GATE% 0 0 %VPWR% %VPWR% %OUT% sky130_fd_sc_hd__dlxtp_1"}
                    load {inv sky130_fd_sc_hd__inv_1 4}
                }
                dlxtp_cap {
                    lines {"x%N% %D% %GATE% 0 0 %VPWR% %VPWR% %OUT% sky130_fd_sc_hd__dlxtp_1"}
                    load {table 4}
                }
            }
            ratios {
                dlhr tmr {gate_q_rise gate_q_fall d_q_rise d_q_fall write_energy write_energy_with_d gate_pulse_energy leakage}
                dlhr dlxtp {gate_q_rise gate_q_fall d_q_rise d_q_fall write_energy write_energy_with_d gate_pulse_energy leakage}
            }
            liberty {
                dlxtp_cap {
                    cell sky130_fd_sc_hd__dlxtp_1 pin Q
                    figures {
                        gate_q_rise {GATE cell_rise} gate_q_fall {GATE cell_fall}
                        d_q_rise {D cell_rise} d_q_fall {D cell_fall}
                        gate_q_rise_slew {GATE rise_transition} gate_q_fall_slew {GATE fall_transition}
                        d_q_rise_slew {D rise_transition} d_q_fall_slew {D fall_transition}
                    }
                    leakage {leakage_q0 "!D&!GATE&!Q" leakage_q1 "D&!GATE&Q"}
                }
            }
        }
        clkmux {
            kind clkmux
            grid {cell sky130_fd_sc_hd__mux2_1 pin X related A0 table cell_rise slew 3}
            designs {
                cell {
                    lines {"x%N% %A0% %A1% %S% %RESET_B% %OUT% 0 0 %VPWR% %VPWR% ixsafe__clkmux2gf_1"}
                    load {inv sky130_fd_sc_hd__inv_1 4}
                }
                kitmux {
                    lines {
                        "x%N%_r0 %S% %N%_en1 0 0 %VPWR% %VPWR% %N%_r0 sky130_fd_sc_hd__nor2_1"
                        "x%N%_f0a %A0% %N%_r0 %RESET_B% 0 0 %VPWR% %VPWR% %N%_q0a sky130_fd_sc_hd__dfrtp_1"
                        "x%N%_f0b %A0% %N%_q0a %RESET_B% 0 0 %VPWR% %VPWR% %N%_q0b sky130_fd_sc_hd__dfrtp_1"
                        "x%N%_l0 %N%_q0b %A0% 0 0 %VPWR% %VPWR% %N%_en0 sky130_fd_sc_hd__dlxtn_1"
                        "x%N%_r1 %N%_en0 %S% 0 0 %VPWR% %VPWR% %N%_r1 sky130_fd_sc_hd__nor2b_1"
                        "x%N%_f1a %A1% %N%_r1 %RESET_B% 0 0 %VPWR% %VPWR% %N%_q1a sky130_fd_sc_hd__dfrtp_1"
                        "x%N%_f1b %A1% %N%_q1a %RESET_B% 0 0 %VPWR% %VPWR% %N%_q1b sky130_fd_sc_hd__dfrtp_1"
                        "x%N%_l1 %N%_q1b %A1% 0 0 %VPWR% %VPWR% %N%_en1 sky130_fd_sc_hd__dlxtn_1"
                        "x%N%_x %A0% %N%_en0 %A1% %N%_en1 0 0 %VPWR% %VPWR% %OUT% sky130_fd_sc_hd__a22o_1"
                    }
                    load {inv sky130_fd_sc_hd__inv_1 4}
                }
            }
            ratios {
                cell kitmux {a0_x_rise a0_x_fall a1_x_rise a1_x_fall a0_cycle_energy a1_cycle_energy}
            }
            area {kitmux}
        }
    }
}

# The printed name and scale of a figure in SI units: delays and slews in ps, leakage in pW,
# energies in fJ.
proc bench::unit {figure} {
    if {[regexp {^(gate_q|d_q|a[01]_x)_} $figure]} {
        return [list ${figure}_ps 1e12]
    }
    if {[regexp {^leakage} $figure]} {
        return [list ${figure}_pw 1e12]
    }
    return [list ${figure}_fj 1e15]
}

proc bench::show {name value} {
    puts "$name = [format %.6g $value]"
}

# The comparisons named (all of them for none), in the order named; an unknown name, or one named
# twice, stops the bench.
proc bench::chosen {names} {
    variable COMPARISONS
    if {![llength $names]} {
        return $COMPARISONS
    }
    set result {}
    foreach name $names {
        if {![dict exists $COMPARISONS $name]} {
            error "kit: no comparison '$name' (there are: [join [dict keys $COMPARISONS] {, }])"
        }
        if {[dict exists $result $name]} {
            error "kit: the comparison $name is named twice"
        }
        dict set result $name [dict get $COMPARISONS $name]
    }
    return $result
}

# The cells a comparison's designs instantiate (the last word of each line, and each inv load's
# cell), in the order they first appear.
proc bench::cells {comparison} {
    set cells {}
    dict for {name design} [dict get $comparison designs] {
        foreach line [dict get $design lines] {
            lappend cells [lindex $line end]
        }
        if {[lindex [dict get $design load] 0] eq "inv"} {
            lappend cells [lindex [dict get $design load] 1]
        }
    }
    return [once $cells]
}

# A list without its repeats, in order.
proc bench::once {list} {
    set result {}
    foreach item $list {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

# The area of a design (um2, as the kit Liberty gives it): the sum of the areas of its lines'
# cells in the Liberty file kitlib.
proc bench::area {design kitlib} {
    set sum 0.0
    foreach line [dict get $design lines] {
        set cell [lindex $line end]
        set area [lib::attr [kit::lib_cell $kitlib $cell] area]
        if {![ch::is_number $area] || !($area > 0)} {
            error "kit: $kitlib gives $cell the area '$area', not a number above 0"
        }
        set sum [expr {$sum + $area}]
    }
    return $sum
}

# The input slew (s) of a comparison at a corner, and its designs with each load {table K} made
# {cap F}: point K of the load index of the grid's table in the kit Liberty kitlib.
proc bench::grid {comparison kitlib} {
    set grid [dict get $comparison grid]
    set units [kit::lib_units $kitlib]
    set table [kit::lib_table [kit::lib_cell $kitlib [dict get $grid cell]] [dict get $grid pin] [dict get $grid related] [dict get $grid table]]
    set slew [expr {[kit::lib_index $table index_1 [dict get $grid slew]] * [dict get $units time]}]
    dict for {name design} [dict get $comparison designs] {
        if {[lindex [dict get $design load] 0] eq "table"} {
            dict set comparison designs $name load [list cap [expr {[kit::lib_index $table index_2 [lindex [dict get $design load] 1]] * [dict get $units cap]}]]
        }
    }
    return [list $slew $comparison]
}

proc bench::main {argv} {
    variable PORTS
    variable KITLIB
    variable SLOT
    set start [clock milliseconds]
    set comparisons [chosen $argv]
    foreach {key value} [spice::bench_env kit] {
        set $key $value
    }
    set cells {}
    dict for {cname comparison} $comparisons {
        lappend cells {*}[cells $comparison]
    }
    foreach cell [once $cells] {
        if {![dict exists $PORTS $cell]} {
            error "kit: the bench has no ports for $cell (bench::PORTS)"
        }
        kit::check_ports $netlist $cell [dict get $PORTS $cell]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set (the kit's Liberty is read from it)"
    }
    set kitlib [file join $::env(PDK_ROOT) [format $KITLIB $corner]]

    dict for {cname comparison} $comparisons {
        lassign [grid $comparison $kitlib] SLEW comparison
        set kind [dict get $comparison kind]
        set steps [expr {[dict exists [kit::kind $kind] end] ? "edges at the times of kit::KINDS $kind"
            : "steps of [format %.3g [expr {$SLOT * 1e9}]] ns"}]
        puts "# $cname at $corner ($vdd V): input ramps of [format %.6g [expr {$SLEW * 1e12}]] ps (20-80%), $steps;\
            loads: [join [lmap {n d} [dict get $comparison designs] {string cat "$n " [dict get $d load]}] {, }]"

        set tl [kit::timeline $kind $SLOT $SLEW]
        set deck [kit::deck "kit: $cname at $corner" $header $netlist $comparison $vdd [kit::sources $kind $tl $vdd $SLEW]]
        set session [spice::start "kit $cname $corner" [file join $dir $cname] $deck]
        lassign [kit::run_lines $comparison $tl $vdd] lines names
        set values [spice::run $session $lines $names]
        set holds {}
        set j 0
        dict for {figure state} [dict get [kit::kind $kind] hold] {
            lassign [kit::hold_lines $comparison [incr j] $state $vdd $SLEW] lines names
            set holds [dict merge $holds [spice::run $session $lines $names]]
        }
        spice::stop $session

        set figures {}
        dict for {name p} [kit::prefixes $comparison] {
            if {[catch {kit::figures $kind $p $values $holds $tl $vdd} found]} {
                error "$found (design $name, measures ${p}_*, comparison $cname at $corner)"
            }
            dict set figures $name $found
            dict for {figure value} $found {
                lassign [unit $figure] printed scale
                show ${name}_$printed [expr {$value * $scale}]
            }
        }
        foreach {a b list} [dict get $comparison ratios] {
            foreach figure $list {
                show ${a}_over_${b}_$figure [kit::ratio [dict get $figures $a $figure] [dict get $figures $b $figure] "${a}_over_${b}_$figure"]
            }
        }
        if {[dict exists $comparison area]} {
            foreach name [dict get $comparison area] {
                show ${name}_area_um2 [area [dict get $comparison designs $name] $kitlib]
            }
        }
        dict for {name point} [expr {[dict exists $comparison liberty] ? [dict get $comparison liberty] : {}}] {
            set units [kit::lib_units $kitlib]
            set celltext [kit::lib_cell $kitlib [dict get $point cell]]
            set load [lindex [dict get $comparison designs $name load] 1]
            puts "# $name against [file tail $kitlib], [dict get $point cell] pin [dict get $point pin]: input transition\
                [format %.6g [expr {$SLEW / [dict get $units time]}]], load [format %.6g [expr {$load / [dict get $units cap]}]] (the library's units)"
            dict for {figure arc} [dict get $point figures] {
                lassign $arc related type
                set table [kit::lib_table $celltext [dict get $point pin] $related $type]
                set listed [expr {[kit::lib_point $table [expr {$SLEW / [dict get $units time]}] [expr {$load / [dict get $units cap]}]] * [dict get $units time]}]
                lassign [unit $figure] printed scale
                show kit_lib_${name}_$printed [expr {$listed * $scale}]
                show ${name}_over_kit_lib_$figure [kit::ratio [dict get $figures $name $figure] $listed "${name}_over_kit_lib_$figure"]
            }
            dict for {figure when} [dict get $point leakage] {
                set listed [expr {[kit::lib_leakage $celltext $when] * [dict get $units power]}]
                lassign [unit $figure] printed scale
                show kit_lib_${name}_$printed [expr {$listed * $scale}]
                show ${name}_over_kit_lib_$figure [kit::ratio [dict get $figures $name $figure] $listed "${name}_over_kit_lib_$figure"]
            }
        }
    }
    puts "minutes = [format %.3f [expr {([clock milliseconds] - $start) / 60000.0}]]"
}

# Run as a script (not sourced by the tests).
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}

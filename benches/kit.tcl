# benches/kit.tcl: the library's cells against the kit's, the command of [[bench]] kit
# (signoff/ixsafe.toml). signoff runs it once a corner, from the project's root, with
# SIGNOFF_HEADER (models), SIGNOFF_NETLIST (the extracted cells of the bench's `cell` list),
# SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set:
#
#   tclsh benches/kit.tcl
#
# Each comparison (COMPARISONS below) is one deck: its designs side by side, fed the same input
# ramps, each from its own supply and with its own load, in one transient run (one ngspice
# session a corner, char/session.tcl, one thread; benches/kit_procs.tcl does the work).
#
# Every input is a straight ramp whose 20-80% time is a point of the kit Liberty's
# input-transition index (grid below: the third point of the index of dlxtp_1's GATE-to-Q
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
    }
    # The kit Liberty's file at a corner, and the length of a step (s).
    variable KITLIB {sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib}
    variable SLOT 10e-9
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
            # Designs measured at a point of the kit's tables: the grid's slew and their load.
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
    }
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "kit: $name is not set (the bench runs under signoff, which sets it)"
    }
    return $::env($name)
}

# The printed name and scale of a figure in SI units: delays and slews in ps, leakage in pW,
# energies in fJ.
proc bench::unit {figure} {
    if {[regexp {^(gate_q|d_q)_} $figure]} {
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

proc bench::main {} {
    variable PORTS
    variable COMPARISONS
    variable KITLIB
    variable SLOT
    set start [clock milliseconds]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir [env SIGNOFF_DIR]
    set corner [env SIGNOFF_CORNER]
    set vdd [env SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "kit: SIGNOFF_VDD is '$vdd', not a supply"
    }
    if {![file exists $header]} {
        error "kit: there is no model header $header"
    }
    dict for {cell ports} $PORTS {
        kit::check_ports $netlist $cell $ports
    }
    set kitlib [file join [env PDK_ROOT] [format $KITLIB $corner]]

    dict for {cname comparison} $COMPARISONS {
        lassign [grid $comparison $kitlib] SLEW comparison
        puts "# $cname at $corner ($vdd V): input ramps of [format %.6g [expr {$SLEW * 1e12}]] ps (20-80%), steps of [format %.3g [expr {$SLOT * 1e9}]] ns;\
            loads: [join [lmap {n d} [dict get $comparison designs] {string cat "$n " [dict get $d load]}] {, }]"
        set kind [dict get $comparison kind]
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
        dict for {name point} [dict get $comparison liberty] {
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
    if {[catch {bench::main} message]} {
        puts stderr $message
        exit 1
    }
}

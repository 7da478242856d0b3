# char/char.tcl: characterises the library's cells into build/lib/ixsafe__CORNER.lib.
#
#   tclsh char/char.tcl [--schematic] [--corners C1,C2] [--cells CELL,...] [--jobs N]
#
# It works in the project's root, the folder above char/ (make lib runs it). Three stages, each printing its CPU minutes (its own
# and its children's):
#   extract   signoff extract signoff/ixsafe.toml CELL, for each cell: build/extracted/CELL.spice
#   simulate  one job folder a session, build/char/CORNER/CELL/JOB/, listed one a line in
#             build/char/jobs.txt, run by one worker pool shared by the corners: N workers
#             (--jobs, else $IXSAFE_CHAR_JOBS, else nproc), one ngspice thread each
#   write     build/lib/ixsafe__CORNER.lib from the jobs' results
# Corners (name, process, vdd, temp) come from signoff/ixsafe.limits.toml, cells from
# [library] cells of signoff/ixsafe.toml. Any failure stops the run with a message.
# --schematic characterises cells that have no layout yet on their schematics (make
# schematic-lib): corners and cells from signoff/clkmux_schematic.toml, stage extract replaced by
# stage netlist (cells/*/CELL.cdl with its M lines as X lines: build/schematic/CELL.spice), jobs
# under build/char/schematic/, files build/lib/schematic/ixsafe__CORNER.lib of those cells alone.

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here config.tcl]
source [file join $here liberty.tcl]
source [file join $here pool.tcl]

namespace eval char {}

# The jobs of a cell, the longest first: of a latch, setup and hold of its data pin, the delays
# from its data and enable pins, the enable's pulse width, its inputs, its leakage; of a clock
# mux, setup and hold of its select and recovery and removal of its reset against each clock,
# the delays from each clock, the reset's clear, its inputs, its leakage.
proc char::kinds {cell} {
    set description [config::cell $cell]
    switch -- [dict get $description kind] {
        latch {
            set d [dict get $description data]
            set g [dict get $description enable]
            return [list setup_$d hold_$d delay_$d delay_$g pulse_$g inputs leakage]
        }
        clkmux {
            set s [dict get $description select]
            set r [dict get $description reset]
            set kinds {}
            foreach clock [dict get $description clocks] {
                lappend kinds setup_${s}_$clock hold_${s}_$clock recovery_${r}_$clock removal_${r}_$clock
            }
            foreach clock [dict get $description clocks] {
                lappend kinds delay_$clock
            }
            return [list {*}$kinds clear_$r inputs leakage]
        }
    }
    error "char/ knows no cell kind [dict get $description kind] (cell $cell)"
}

# CPU seconds of this process and of its children that have ended, from /proc/self/stat.
proc char::cpu {} {
    set stream [open /proc/self/stat]
    set text [read $stream]
    close $stream
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    # Fields 14 to 17 of stat: utime, stime, cutime, cstime, in clock ticks.
    set ticks [tcl::mathop::+ {*}[lrange $fields 11 14]]
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}

proc char::stage {name script} {
    set start [cpu]
    set wall [clock milliseconds]
    puts "char: stage $name"
    uplevel 1 $script
    puts [format "char: stage %s took %.2f CPU minutes (%.2f minutes wall)" $name \
        [expr {([cpu] - $start) / 60.0}] [expr {([clock milliseconds] - $wall) / 60000.0}]]
}

proc char::usage {} {
    return "usage: tclsh char/char.tcl \[--schematic\] \[--corners C1,C2\] \[--cells CELL,...\] \[--jobs N\]"
}

proc char::pick {all given what} {
    if {$given eq ""} {
        return $all
    }
    foreach name [split $given ,] {
        if {$name ni $all} {
            error "char: no $what $name; there are: [join $all {, }]"
        }
    }
    return [split $given ,]
}

# The job's dict, as the worker reads it: of a clock mux's job, also its pin (delay, clear,
# constraints) and clock (constraints), from the job's name.
proc char::job {corner cell kind netlist} {
    set netlist [file normalize $netlist]
    set description [config::cell $cell]
    set job [dict create name [dict get $corner name]/$cell/$kind kind [lindex [split $kind _] 0] \
        cell $cell corner $corner netlist $netlist pdk $::env(PDK_ROOT) description $description \
        ports [config::ports $netlist $cell]]
    if {[dict get $description kind] eq "clkmux"} {
        set rest [join [lrange [split $kind _] 1 end] _]
        if {[dict get $job kind] in {setup hold recovery removal}} {
            set clock [lindex [split $rest _] end]
            dict set job clock $clock
            set rest [string range $rest 0 end-[expr {[string length $clock] + 1}]]
        }
        if {$rest ne ""} {
            dict set job pin $rest
        }
    } elseif {[string match delay_* $kind]} {
        dict set job pin [lindex [split $kind _] 1]
    }
    return $job
}

proc char::main {argv} {
    set options [dict create --corners "" --cells "" --jobs ""]
    set schematic [expr {"--schematic" in $argv}]
    set given $argv
    set argv [lsearch -all -inline -exact -not $argv --schematic]
    if {[llength $given] - [llength $argv] > 1} {
        error [usage]
    }
    config::schematic $schematic
    # Where the run's netlists, jobs and Liberty files go.
    set under [expr {$schematic ? "schematic/" : ""}]
    if {[llength $argv] % 2} {
        error [usage]
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error [usage]
        }
        dict set options $key $value
    }
    set count [dict get $options --jobs]
    if {$count eq "" && [info exists ::env(IXSAFE_CHAR_JOBS)]} {
        set count $::env(IXSAFE_CHAR_JOBS)
    }
    if {$count eq ""} {
        set count [exec nproc]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "char: the worker count $count is not a whole number of 1 or more"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "char: PDK_ROOT is not set"
    }
    set all [config::corners]
    set names {}
    foreach corner $all {
        lappend names [dict get $corner name]
    }
    set corners {}
    foreach name [pick $names [dict get $options --corners] corner] {
        lappend corners [lindex $all [lsearch $names $name]]
    }
    set cells [pick [config::cells] [dict get $options --cells] cell]
    foreach cell $cells {
        config::cell $cell
    }
    set command [string trim "tclsh char/char.tcl $given"]
    puts "char: $command: [llength $cells] cell(s) at [llength $corners] corner(s), $count worker(s)"

    if {$schematic} {
        stage netlist {
            foreach cell $cells {
                set path [config::netlist $cell build/schematic/$cell.spice]
                puts "char: wrote $path"
                dict set netlists $cell $path
            }
        }
    } else {
        stage extract {
            foreach cell $cells {
                set path build/extracted/$cell.spice
                file delete -force $path
                puts [exec signoff extract signoff/ixsafe.toml $cell 2>@1]
                if {![file exists $path]} {
                    error "char: signoff extract wrote no $path"
                }
                set stream [open $path]
                set first [gets $stream]
                close $stream
                if {![string match "* $cell, extracted by*" $first]} {
                    error "char: $path was not written by signoff extract"
                }
                dict set netlists $cell $path
            }
        }
    }

    stage simulate {
        file mkdir build/char/$under
        set lines {}
        set ranks 0
        foreach cell $cells {
            set ranks [expr {max($ranks, [llength [kinds $cell]])}]
        }
        # The longest jobs first, so that the pool ends together.
        for {set rank 0} {$rank < $ranks} {incr rank} {
            foreach corner $corners {
                foreach cell $cells {
                    set kind [lindex [kinds $cell] $rank]
                    if {$kind eq ""} continue
                    set dir build/char/$under[dict get $corner name]/$cell/$kind
                    file delete -force $dir
                    file mkdir $dir
                    set stream [open $dir/job.tcl w]
                    puts $stream [job $corner $cell $kind [dict get $netlists $cell]]
                    close $stream
                    lappend lines $dir
                }
            }
        }
        set stream [open build/char/${under}jobs.txt w]
        puts $stream [join $lines \n]
        close $stream
        puts "char: [llength $lines] jobs in build/char/${under}jobs.txt"
        pool::run build/char/${under}jobs.txt $count
    }

    stage write {
        file mkdir build/lib/$under
        foreach corner $corners {
            set entries {}
            foreach cell $cells {
                set results {}
                foreach kind [kinds $cell] {
                    set dir build/char/$under[dict get $corner name]/$cell/$kind
                    spice::log_text $dir $dir/session.log
                    set path $dir/result.tcl
                    if {![file exists $path]} {
                        error "char: there is no result $path"
                    }
                    set stream [open $path]
                    dict set results $kind [read $stream]
                    close $stream
                }
                dict set entries $cell [list [config::cell $cell] [config::area $cell] $results]
            }
            set path build/lib/${under}ixsafe__[dict get $corner name].lib
            set stream [open $path.tmp w]
            puts $stream [liberty::text $corner $entries $command $schematic]
            close $stream
            file rename -force $path.tmp $path
            puts "char: wrote $path"
        }
    }
}

if {[catch {char::main $argv} message]} {
    puts stderr $message
    exit 1
}

# char/char.tcl: characterises the library's cells into build/lib/ixsafe__CORNER.lib.
#
#   tclsh char/char.tcl [--corners C1,C2] [--cells CELL,...] [--jobs N]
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

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here config.tcl]
source [file join $here liberty.tcl]
source [file join $here pool.tcl]

namespace eval char {}

# The jobs of a cell, the longest first: of a latch, setup and hold of its data pin, the delays
# from its data and enable pins, the enable's pulse width, its inputs, its leakage.
proc char::kinds {cell} {
    set description [config::cell $cell]
    set d [dict get $description data]
    set g [dict get $description enable]
    return [list setup_$d hold_$d delay_$d delay_$g pulse_$g inputs leakage]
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
    return "usage: tclsh char/char.tcl \[--corners C1,C2\] \[--cells CELL,...\] \[--jobs N\]"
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

# The job's dict, as the worker reads it.
proc char::job {corner cell kind} {
    set netlist [file normalize build/extracted/$cell.spice]
    set description [config::cell $cell]
    set job [dict create name [dict get $corner name]/$cell/$kind kind [lindex [split $kind _] 0] \
        cell $cell corner $corner netlist $netlist pdk $::env(PDK_ROOT) description $description \
        ports [config::ports $netlist $cell]]
    if {[string match delay_* $kind]} {
        dict set job pin [lindex [split $kind _] 1]
    }
    return $job
}

proc char::main {argv} {
    set options [dict create --corners "" --cells "" --jobs ""]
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
    set command [string trim "tclsh char/char.tcl $argv"]
    puts "char: $command: [llength $cells] cell(s) at [llength $corners] corner(s), $count worker(s)"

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
        }
    }

    stage simulate {
        file mkdir build/char
        set lines {}
        # The longest jobs first, so that the pool ends together.
        foreach rank {0 1 2 3 4 5 6} {
            foreach corner $corners {
                foreach cell $cells {
                    set kind [lindex [kinds $cell] $rank]
                    if {$kind eq ""} continue
                    set dir build/char/[dict get $corner name]/$cell/$kind
                    file delete -force $dir
                    file mkdir $dir
                    set stream [open $dir/job.tcl w]
                    puts $stream [job $corner $cell $kind]
                    close $stream
                    lappend lines $dir
                }
            }
        }
        set stream [open build/char/jobs.txt w]
        puts $stream [join $lines \n]
        close $stream
        puts "char: [llength $lines] jobs in build/char/jobs.txt"
        pool::run build/char/jobs.txt $count
    }

    stage write {
        file mkdir build/lib
        foreach corner $corners {
            set entries {}
            foreach cell $cells {
                set results {}
                foreach kind [kinds $cell] {
                    set dir build/char/[dict get $corner name]/$cell/$kind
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
            set path build/lib/ixsafe__[dict get $corner name].lib
            set stream [open $path.tmp w]
            puts $stream [liberty::text $corner $entries $command]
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

# char/worker.tcl: runs one job of the job file in its own folder: tclsh char/worker.tcl DIR.
# Reads DIR/job.tcl (a dict that char/char.tcl wrote), runs its ngspice session (a latch's jobs
# from char/jobs.tcl, a clock mux's from char/clkmux.tcl), and writes
# DIR/result.tcl, or DIR/error.txt and exit status 1 with a message that names the job.

source [file join [file dirname [info script]] jobs.tcl]

namespace eval worker {}

# CPU seconds of this worker and of its ngspice, once ended (fields 14 to 17 of /proc/self/stat).
proc worker::cpu {} {
    set stream [open /proc/self/stat]
    set text [read $stream]
    close $stream
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    return [expr {double([tcl::mathop::+ {*}[lrange $fields 11 14]]) / [exec getconf CLK_TCK]}]
}

proc worker::main {dir} {
    set stream [open [file join $dir job.tcl]]
    set job [read $stream]
    close $stream
    file delete -force [file join $dir result.tcl] [file join $dir error.txt]
    set kind [dict get $job kind]
    if {[dict exists $job description kind] && [dict get $job description kind] eq "clkmux"} {
        switch -- $kind {
            delay   { set result [mux::delay $job $dir [dict get $job pin]] }
            clear   { set result [mux::clear $job $dir] }
            setup - hold - recovery - removal {
                set result [mux::constraint $job $dir $kind [dict get $job pin] [dict get $job clock]]
            }
            inputs  { set result [mux::inputs $job $dir] }
            leakage { set result [mux::leakage $job $dir] }
            default { error "[dict get $job name]: no job of kind $kind for a clock mux" }
        }
    } else {
        switch -- $kind {
            delay   { set result [jobs::delay $job $dir [dict get $job pin]] }
            setup   { set result [jobs::constraint $job $dir setup] }
            hold    { set result [jobs::constraint $job $dir hold] }
            pulse   { set result [jobs::pulse $job $dir] }
            inputs  { set result [jobs::inputs $job $dir] }
            leakage { set result [jobs::leakage $job $dir] }
            default { error "[dict get $job name]: no job of kind $kind" }
        }
    }
    set stream [open [file join $dir result.tmp] w]
    puts $stream $result
    close $stream
    file rename -force [file join $dir result.tmp] [file join $dir result.tcl]
    puts [format "done %s in %.1f CPU seconds" $dir [cpu]]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh char/worker.tcl JOB_FOLDER"
    exit 2
}
if {[catch {worker::main [lindex $argv 0]} message]} {
    set stream [open [file join [lindex $argv 0] error.txt] w]
    puts $stream $message
    close $stream
    puts stderr "FAIL [lindex $argv 0]: $message"
    exit 1
}

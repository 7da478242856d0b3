# char/pool.tcl: the worker pool. Runs the jobs of a job file (one job folder a line), at most
# count at a time, each as its own process (tclsh char/worker.tcl DIR, one ngspice thread), in
# the order of the file. After the first failure it starts no more jobs, waits for those that
# run, and stops with the message of the failed job. Each worker's output goes to DIR/worker.log.

namespace eval pool {
    variable WORKER [file join [file dirname [file normalize [info script]]] worker.tcl]
    variable running 0
    variable failures {}
    variable done 0
    variable total 0
}

# Reads a worker's output; at its end, records the job as done or failed.
proc pool::finished {chan dir log} {
    variable running
    variable failures
    variable done
    variable total
    variable last
    set text [read $chan]
    puts -nonewline $log $text
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            set last($chan) [string trim $line]
        }
    }
    if {![eof $chan]} {
        return
    }
    close $log
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        set found [file join $dir error.txt]
        if {[file exists $found]} {
            set stream [open $found]
            set message [string trim [read $stream]]
            close $stream
        }
        lappend failures "$dir: $message"
    } elseif {![file exists [file join $dir result.tcl]]} {
        lappend failures "$dir: the worker ended without a result"
    }
    incr done
    puts "char: $done of $total: [expr {[info exists last($chan)] ? $last($chan) : $dir}]"
    unset -nocomplain last($chan)
    incr running -1
}

# Runs the jobs listed in the job file with count workers. Returns nothing; stops on a failure.
proc pool::run {jobfile count} {
    variable WORKER
    variable running
    variable failures
    variable done
    variable total
    set stream [open $jobfile]
    set dirs [split [string trim [read $stream]] \n]
    close $stream
    set total [llength $dirs]
    set running 0
    set done 0
    set failures {}
    while {[llength $dirs] || $running} {
        while {$running < $count && [llength $dirs] && ![llength $failures]} {
            set dir [lindex $dirs 0]
            set dirs [lrange $dirs 1 end]
            file delete -force [file join $dir result.tcl] [file join $dir error.txt]
            set log [open [file join $dir worker.log] w]
            set chan [open [list | env OMP_NUM_THREADS=1 [info nameofexecutable] $WORKER $dir 2>@1] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list pool::finished $chan $dir $log]
            incr running
        }
        if {[llength $failures] && !$running} {
            break
        }
        if {$running} {
            vwait ::pool::running
        }
    }
    if {[llength $failures]} {
        error "char: [llength $failures] job(s) failed; the first: [lindex $failures 0]"
    }
}

# char/session.tcl: one ngspice session of a job. Writes the job's deck and .spiceinit into its
# folder, starts ngspice there in pipe mode (one thread), loads the models once, then sends
# batches of commands (alter, tran, meas ...) and reads each batch's output up to a marker.
# Everything sent and read goes to session.log in the folder. An error line, a failed, missing
# or NaN measure, or ngspice ending early stops the run with a message that names the job.
# (ngspice -b exits 1 on a control-only deck, so the output is read, not the exit status.)

source [file join [file dirname [info script]] measure.tcl]

namespace eval spice {
    variable MARK "@@char-batch-done@@"
    # Lines that make a session's results worthless (as signoff's own reading of ngspice takes
    # them); a warning that ngspice recovers from, such as gmin stepping, is not among them.
    variable ERROR {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|[Uu]nable to open|Message: .*(failed to|cannot open|mismatched)|^\s*Too (few|many) parameters for subcircuit|ngspice stopped}
    variable FAILED {^\s*\.?meas\S*\s+\S+\s+(\S+)\s.*failed!|^\s*Error: measure\s+(\S+)}
    variable INIT {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
    variable count 0
}

# Stops with a message naming the job at the first error line of text, or failed measure.
proc spice::check {job text} {
    variable FAILED
    variable ERROR
    foreach line [split $text \n] {
        if {[regexp -- $FAILED $line -> one two]} {
            error "$job: ngspice measure [string trim $one$two] failed: [string trim $line]"
        }
        if {[regexp -- $ERROR $line]} {
            error "$job: ngspice error: [string trim $line]"
        }
    }
}

# {name value ...} of the measures named, read from the output of the batch that made them.
# Each must be there once, as a number; anything else stops the run.
proc spice::measures {job text names} {
    check $job $text
    set found {}
    foreach line [split $text \n] {
        # ngspice pads a name to 20 characters before the '=': a longer one has no space there
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s+(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                if {[dict exists $found $name]} {
                    error "$job: ngspice printed measure $name twice"
                }
                dict set found $name $value
            }
        }
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$job: ngspice gave no value for measure $name"
        }
        set value [dict get $found $name]
        if {![ch::is_number $value]} {
            error "$job: ngspice gave measure $name as $value, not a number"
        }
        dict set values $name $value
    }
    return $values
}

# The text of a finished session's log, checked: it must be there, hold something, and hold no
# error line. The write stage reads every job's log so before it writes a Liberty file.
proc spice::log_text {job path} {
    if {![file exists $path]} {
        error "$job: there is no ngspice log $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {[string trim $text] eq ""} {
        error "$job: the ngspice log $path is empty"
    }
    check $job $text
    return $text
}

# The .subckt line of cell in a netlist file must have these ports (case and spacing aside); who
# starts each message (the bench that asks).
proc spice::check_ports {who netlist cell ports} {
    if {![file exists $netlist]} {
        error "$who: there is no netlist $netlist"
    }
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $text -> found]} {
        error "$who: $netlist holds no subcircuit $cell"
    }
    if {[string tolower [join [regexp -all -inline {\S+} $found]]] ne [string tolower [join $ports]]} {
        error "$who: $cell in $netlist has the ports '[string trim $found]', not '[join $ports]'"
    }
}

# What signoff gives a bench's command (signoff help spec): {header netlist dir corner vdd} from
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD. Each must be set,
# the supply a positive number and the model header a file; who starts each message.
proc spice::bench_env {who} {
    set found {}
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR corner SIGNOFF_CORNER vdd SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$who: $name is not set (the bench runs under signoff, which sets it)"
        }
        dict set found $key $::env($name)
    }
    set vdd [dict get $found vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "$who: SIGNOFF_VDD is '$vdd', not a supply"
    }
    if {![file exists [dict get $found header]]} {
        error "$who: there is no model header [dict get $found header]"
    }
    return $found
}

# The job that a session was started for (it starts every message of the session).
proc spice::job {session} {
    upvar #0 $session state
    return $state(job)
}

# Starts ngspice on deck (the text of a netlist with its sources, no .control) in folder dir.
# Returns the session's name; the session then takes batches from spice::batch.
proc spice::start {job dir deck} {
    variable INIT
    variable count
    file mkdir $dir
    set stream [open [file join $dir .spiceinit] w]
    foreach line [split [string trim $INIT] \n] {
        puts $stream [string trim $line]
    }
    close $stream
    set stream [open [file join $dir deck.sp] w]
    puts $stream $deck
    close $stream
    set session [namespace current]::session[incr count]
    upvar #0 $session state
    set state(job) $job
    set state(log) [open [file join $dir session.log] w]
    set here [pwd]
    cd $dir
    # Give readline a wide screen: with no TERM (as in CI) it echoes a command wider than 80
    # columns scrolled sideways behind a carriage return, which splits the line for a reader.
    try {
        set state(chan) [open [list | env SPICE_USERINIT_DIR=[pwd] OMP_NUM_THREADS=1 COLUMNS=100000 \
            stdbuf -oL -eL ngspice -p deck.sp 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $state(chan) -buffering line -translation lf
    # The first batch holds nothing: its output is that of loading the deck and the models.
    set text [batch $session {}]
    if {![regexp -line {^Circuit: } $text]} {
        error "$job: ngspice did not read the deck [file join $dir deck.sp]"
    }
    return $session
}

# Sends lines to the session and returns their output, checked for errors.
proc spice::batch {session lines} {
    variable MARK
    upvar #0 $session state
    foreach line $lines {
        puts $state(log) "> $line"
        puts $state(chan) $line
    }
    puts $state(chan) "echo $MARK"
    flush $state(chan)
    set out {}
    while {1} {
        if {[gets $state(chan) line] < 0} {
            puts $state(log) [join $out \n]
            flush $state(log)
            error "$state(job): ngspice ended in the middle of a batch; its last lines: [join [lrange $out end-4 end] { | }]"
        }
        if {[string match "*$MARK" $line] && ![string match "*echo *" $line]} {
            break
        }
        lappend out $line
    }
    set text [join $out \n]
    puts $state(log) $text
    flush $state(log)
    check $state(job) $text
    return $text
}

# Sends lines and reads the measures named from their output.
proc spice::run {session lines names} {
    upvar #0 $session state
    return [measures $state(job) [batch $session $lines] $names]
}

# Ends the session.
proc spice::stop {session} {
    upvar #0 $session state
    puts $state(chan) quit
    flush $state(chan)
    while {[gets $state(chan) line] >= 0} {
        puts $state(log) $line
    }
    # ngspice's exit status says nothing useful in pipe mode; its output was read instead.
    catch {close $state(chan)}
    close $state(log)
    unset state
}

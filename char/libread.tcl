# char/libread.tcl: a Liberty reader, for char/specify.tcl (the project's Liberty) and
# benches/kit_procs.tcl (the kit's). lib::parse PATH returns the library group: groups, simple
# attributes (name : value ;) and complex ones (name (args) ;), comments and line continuations
# left out. A group is a dict: type, args, attrs {name value}, complex {name {arg ...}}, groups
# {group ...}. Anything it cannot read stops it with the file and the group named.

namespace eval lib {
    variable tok {}
    variable pos 0
    variable file {}
    variable where {}
}

proc lib::peek {} { variable tok; variable pos; return [lindex $tok $pos] }
proc lib::take {} { variable tok; variable pos; set t [lindex $tok $pos]; incr pos; return $t }
proc lib::at_end {} { variable tok; variable pos; return [expr {$pos >= [llength $tok]}] }
proc lib::word {t} { return [regexp {^[^(){}:;,"]+$} $t] }
proc lib::quoted {t} { return [regexp {^".*"$} $t] }
proc lib::unquote {t} { if {[quoted $t]} { return [string range $t 1 end-1] }; return $t }

proc lib::bad {msg} {
    variable file; variable where; variable tok; variable pos
    set near [join [lrange $tok [expr {max(0, $pos - 4)}] [expr {$pos + 2}]] " "]
    set in [expr {[llength $where] ? " in [join $where { / }]" : ""}]
    error "$file: cannot parse the Liberty$in: $msg (near: $near)"
}

# Reads statements up to the "}" that closes the group (closing 1) or the end of the file (0).
proc lib::body {closing} {
    variable where
    set attrs [dict create]
    set complex [dict create]
    set groups {}
    while 1 {
        if {[at_end]} {
            if {$closing} { bad "a group is not closed" }
            break
        }
        set t [take]
        if {$t eq "\}"} {
            if {!$closing} { bad "a \} closes no group" }
            break
        }
        if {$t eq ";"} continue
        if {![word $t]} { bad "expected a name, found '$t'" }
        set sep [take]
        if {$sep eq ":"} {
            set value {}
            while {![at_end] && [peek] ne ";" && [peek] ne "\}"} {
                set v [take]
                if {![word $v] && ![quoted $v]} { bad "unexpected '$v' in the value of $t" }
                lappend value [unquote $v]
            }
            if {![llength $value]} { bad "$t has no value" }
            if {[peek] eq ";"} { take }
            dict set attrs $t [join $value " "]
        } elseif {$sep eq "("} {
            set args {}
            while 1 {
                if {[at_end]} { bad "$t ( is not closed" }
                set a [take]
                if {$a eq ")"} break
                if {$a eq ","} continue
                if {![word $a] && ![quoted $a]} { bad "unexpected '$a' in $t (...)" }
                lappend args [unquote $a]
            }
            if {[peek] eq "\{"} {
                take
                lappend where "$t ([join $args {, }])"
                lassign [body 1] a c g
                set where [lrange $where 0 end-1]
                lappend groups [dict create type $t args $args attrs $a complex $c groups $g]
            } else {
                if {[peek] eq ";"} { take }
                dict set complex $t $args
            }
        } else {
            bad "expected : or ( after $t, found '$sep'"
        }
    }
    return [list $attrs $complex $groups]
}

# The library group of a Liberty file.
proc lib::parse {path} {
    variable tok; variable pos; variable file; variable where
    set file $path
    if {![file isfile $path]} { error "$path: no such file" }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\[ \t]*\r?\n} $text { } text
    set tok [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+|"} $text]
    set pos 0
    set where {}
    lassign [body 0] attrs complex groups
    set libs [lmap g $groups { if {[dict get $g type] ne "library"} continue; set g }]
    if {[llength $libs] != 1} { error "$path: cannot parse the Liberty: expected one library group, found [llength $libs]" }
    return [lindex $libs 0]
}

proc lib::children {group type} {
    return [lmap g [dict get $group groups] { if {[dict get $g type] ne $type} continue; set g }]
}

proc lib::attr {group name {default ""}} {
    if {[dict exists $group attrs $name]} { return [dict get $group attrs $name] }
    return $default
}

# magic/views.tcl: writes the GDS and LEF views of ixsafe cells from their Magic layouts.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         magic/views.tcl CELL ...          (or the cells, space-separated, in the variable CELLS)
#
# Run from the project's root. For each cell it loads cells/*/CELL.mag (exactly one must match)
# and writes build/gds/CELL.gds and build/lef/CELL.lef. The LEF is Magic's `lef write` without
# -hide, so the router sees whole li1 pins, headed by a comment naming the command that wrote it.
#
# The .mag's own values are used; the script sets these only where the .mag lacks them:
#   properties LEFclass CORE, LEFsite unithd, LEFsymmetry "X Y R90";
#   port class, use and shape by pin name, as in the kit's LEF of sky130_fd_sc_hd__dlxtp_1:
#   D input signal, GATE input clock, Q output signal, VPWR and VPB inout power,
#   VGND and VNB inout ground, VPWR and VGND shape abutment.
# A value in the .mag that differs from these is an error, and so is a port with no class or use
# that is not in that list. Ports are never made here: every pin must be a port in the .mag.
# GDS_FILE, GDS_START and GDS_END are dropped, so the GDS is always written from the drawing.
#
# Exits 1, after a line starting "views.tcl: ERROR", when a cell is not named, its .mag is missing
# or unreadable (anything Magic prints on stderr while loading or writing counts), it has no
# FIXED_BBOX or misses a rail port, or a view is not written. Stops at the first such cell.

set rcfile {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}

# Pin defaults by name: {class use shape}; "" leaves the shape as drawn.
array set pin_default {
    D    {input signal {}}
    GATE {input clock {}}
    Q    {output signal {}}
    VPWR {bidirectional power abutment}
    VGND {bidirectional ground abutment}
    VPB  {bidirectional power {}}
    VNB  {bidirectional ground {}}
}
set rails {VPWR VGND VPB VNB}
set lef_default {LEFclass CORE LEFsite unithd LEFsymmetry {X Y R90}}

# Runs a Magic command and fails if it raised an error or printed anything on stderr,
# which is where Magic reports a bad .mag while still going on.
proc checked {what script} {
    set ::views_stderr {}
    rename ::puts ::views_puts
    proc ::puts {args} {
        if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
            lappend ::views_stderr [string trim [lindex $args end]]
        }
        ::views_puts {*}$args
    }
    set rc [catch {uplevel 1 $script} msg]
    rename ::puts {}
    rename ::views_puts ::puts
    if {$rc} { error "$what: $msg" }
    set said [lsearch -all -inline -not $::views_stderr {}]
    # Magic 8.3.629 prints this for every MASKHINTS_* property it reads, the kit's own
    # sky130_fd_sc_hd__tapvpwrvgnd_1.mag included, and keeps all four values: the GDS it then
    # writes carries the implant and npc boxes of the hints (checked on ixsafe__dlhr_1's GDS).
    set said [lsearch -all -inline -not -exact $said \
        {Mask-hint property number of values is not divisible by four.  Truncated.}]
    if {[llength $said]} { error "$what: Magic said: [join $said { / }]" }
}

proc cells_named {} {
    global argv env
    set me [file normalize [info script]]
    set cells {}
    set after 0
    foreach a $argv {
        if {$after} { lappend cells $a } elseif {[file normalize $a] eq $me} { set after 1 }
    }
    if {![llength $cells] && [info exists env(CELLS)]} { set cells [split [string trim $env(CELLS)]] }
    set cells [lsearch -all -inline -not $cells {}]
    if {![llength $cells]} { error "no cell named: give cells after the script or in CELLS" }
    return $cells
}

proc port_names {} {
    set names {}
    set first [port first]
    if {$first < 0} { return {} }
    for {set i $first} {$i <= [port last]} {incr i} {
        if {![catch {port $i name} n] && $n ne "" && [lsearch -exact $names $n] < 0} { lappend names $n }
    }
    return $names
}

# Sets a port's attribute from the defaults if the .mag has none; fails if it has another one.
proc port_attr {cell name attr want} {
    set have [port $name $attr]
    if {$have eq "default" || $have eq ""} {
        if {$want eq ""} {
            error "$cell: port $name has no $attr in the .mag and none is known for that name"
        }
        port $name $attr $want
        puts "views.tcl: $cell: port $name $attr set to $want (not in the .mag)"
    } elseif {$want ne "" && $have ne $want} {
        error "$cell: port $name has $attr $have in the .mag, expected $want"
    }
}

proc write_views {cell} {
    global pin_default rails lef_default rcfile
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} { error "bad cell name '$cell'" }
    set gds build/gds/$cell.gds
    set lef build/lef/$cell.lef
    file delete -force $gds $lef
    set found [glob -nocomplain -types f cells/*/$cell.mag]
    if {[llength $found] != 1} {
        error "$cell: expected one layout cells/*/$cell.mag in [pwd], found [llength $found]"
    }
    set mag [file normalize [lindex $found 0]]
    puts "views.tcl: $cell: loading $mag"
    checked "$cell: loading $mag" { load $mag }
    if {[cellname list self] ne $cell} { error "$cell: Magic loaded '[cellname list self]' from $mag" }
    select top cell

    # Size of the cell: the .mag's FIXED_BBOX, which lef write takes as SIZE.
    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} { error "$cell: $mag has no FIXED_BBOX property" }

    foreach {key want} $lef_default {
        set have [property $key]
        if {$have eq ""} {
            property $key $want
            puts "views.tcl: $cell: property $key set to '$want' (not in the .mag)"
        } elseif {$have ne $want} {
            error "$cell: property $key is '$have' in the .mag, expected '$want'"
        }
    }
    foreach key {GDS_FILE GDS_START GDS_END} {
        if {[property $key] ne ""} {
            property $key {}
            puts "views.tcl: $cell: property $key dropped, the GDS is written from the drawing"
        }
    }

    set names [port_names]
    foreach r $rails {
        if {[lsearch -exact $names $r] < 0} { error "$cell: $mag has no port $r (ports: $names)" }
    }
    foreach name $names {
        if {[info exists pin_default($name)]} {
            lassign $pin_default($name) class use shape
        } else {
            lassign {{} {} {}} class use shape
        }
        port_attr $cell $name class $class
        port_attr $cell $name use $use
        if {$shape ne ""} { port_attr $cell $name shape $shape }
    }

    file mkdir build/gds build/lef
    # Creation dates 1970-01-01; Magic 8.3 still stamps the modification dates with the time.
    gds nodatestamp yes
    gds undefined disallow
    checked "$cell: gds write" { gds write $gds }
    checked "$cell: lef write" { lef write $lef }
    foreach f [list $gds $lef] {
        if {![file exists $f] || [file size $f] == 0} { error "$cell: Magic wrote no $f" }
    }

    # Head the LEF with the command that wrote it; LEF takes # comments.
    set fd [open $lef r]
    set body [read $fd]
    close $fd
    set fd [open $lef w]
    puts $fd "# Written by magic/views.tcl (Magic's lef write, no -hide) from cells/[file tail [file dirname $mag]]/$cell.mag:"
    puts $fd "#   magic -dnull -noconsole -rcfile $rcfile magic/views.tcl $cell"
    puts $fd "# Do not edit: change the layout and run it again."
    puts -nonewline $fd $body
    close $fd
    puts "views.tcl: $cell: wrote $gds $lef"
}

if {[catch {
    foreach cell [cells_named] { write_views $cell }
} msg]} {
    puts stderr "views.tcl: ERROR: $msg"
    exit 1
}
exit 0

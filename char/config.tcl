# char/config.tcl: what the characteriser reads before it simulates: the corners of the locked
# limits file, the cells of the sign-off configuration, each cell's area from its layout, and
# what kind of cell each is (its pins and named inner nodes), which the project states here.
# With config::schematic, corners and cells come from the schematic probe's configuration
# instead, and each cell's netlist is its schematic cells/*/CELL.cdl (config::netlist).

namespace eval config {
    variable CONFIG signoff/ixsafe.toml
    variable LIMITS signoff/ixsafe.limits.toml
    # The cells char/ knows. kind latch: data, enable (transparent while high) and output pins;
    # supplies and the node each is tied to; inner nodes of the layout and their level in a state
    # of D, GATE and Q (for the operating points of the leakage states). kind clkmux: clocks
    # (side 0, side 1), select (0 selects side 0), reset (active low) and output pins; supplies;
    # for each state that char/ sets up, the level of each input pin, of the output, of the
    # stored nodes sl s0 e0 s1 e1 and of the nodes that hold them (their inverses: slb, and in
    # each side xsideN.y = !sN and xsideN.enb = !eN, which are 1 in reset).
    variable CELLS {
        ixsafe__dlhr_1 {
            kind latch
            data D
            enable GATE
            output Q
            supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
            nodes {x1 !Q x2 Q x3 !Q x4 Q c !Q gn !GATE gp GATE dn !D t !D dp D}
        }
        ixsafe__clkmux2gf_1 {
            kind clkmux
            clocks {A0 A1}
            select S
            reset RESET_B
            output X
            supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
            nodes {
                settled0 {A0 0 A1 0 S 0 RESET_B 1 X 0 sl 0 s0 1 e0 1 s1 0 e1 0
                          slb 1 xside0.y 0 xside0.enb 0 xside1.y 1 xside1.enb 1}
                settled1 {A0 0 A1 0 S 1 RESET_B 1 X 0 sl 1 s0 0 e0 0 s1 1 e1 1
                          slb 0 xside0.y 1 xside0.enb 1 xside1.y 0 xside1.enb 0}
                reset    {A0 0 A1 0 S 0 RESET_B 0 X 0 sl 0 s0 0 e0 0 s1 0 e1 0
                          slb 1 xside0.y 1 xside0.enb 1 xside1.y 1 xside1.enb 1}
            }
        }
    }
    # The schematic probe (char/char.tcl --schematic): its configuration names the corners and
    # the cells; each cell's figure of area, which has no layout to come from, is AREA.
    variable SCHEMATIC signoff/clkmux_schematic.toml
    variable AREA {ixsafe__clkmux2gf_1 0}
    # Where the figure comes from, for the Liberty file's header.
    variable AREA_TEXT "0, set in char/config.tcl: there is no layout (FIXED_BBOX) to give a figure, and signoff's liberty check, with no layout view to compare, took 0 as it took a positive figure"
    variable schematic 0
}

# One value of a TOML line: a "string", a number, or a one-line array of strings; else an error.
proc config::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> word]} {
        return $word
    }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)\s*(#.*)?$} $text -> number] && [string is double -strict $number]} {
        return $number
    }
    if {[regexp {^\[((\s*"[^"\\]*"\s*,?)*)\]\s*(#.*)?$} $text -> inner]} {
        return [regexp -all -inline {[^\s",]+} $inner]
    }
    error "$where: cannot read the value $text"
}

# The tables of a TOML file that are named in wanted, as a list of {name {key value ...}}: one
# entry for each [name] or [[name]]. Lines of other tables are passed over unread.
proc config::tables {path wanted} {
    if {![file exists $path]} {
        error "there is no file $path"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set found {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line -> name]} {
            if {$current ne ""} {
                lappend found [list $current $keys]
            }
            set current [expr {$name in $wanted ? $name : ""}]
            set keys {}
        } elseif {$current ne "" && [regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            dict set keys $key [value $text "$path:$number"]
        }
    }
    if {$current ne ""} {
        lappend found [list $current $keys]
    }
    return $found
}

# Sets the schematic probe on (1) or off (0): the configuration read for corners and cells.
proc config::schematic {on} {
    variable schematic
    variable SCHEMATIC
    variable CONFIG
    variable LIMITS
    if {$on ni {0 1}} {
        error "config::schematic takes 0 or 1, not '$on'"
    }
    set schematic $on
    if {$on} {
        set CONFIG $SCHEMATIC
        set LIMITS $SCHEMATIC
    }
}

# The corners, each {name process vdd temp}, in the order of the limits file (of the schematic
# probe's configuration, with config::schematic 1).
proc config::corners {} {
    variable LIMITS
    set corners {}
    foreach table [tables $LIMITS corner] {
        set keys [lindex $table 1]
        foreach key {name process vdd temp} {
            if {![dict exists $keys $key]} {
                error "$LIMITS: a \[\[corner\]\] has no $key"
            }
        }
        if {[dict get $keys process] ni {tt ss ff sf fs}} {
            error "$LIMITS: corner [dict get $keys name] has process [dict get $keys process]"
        }
        lappend corners [dict filter $keys key name process vdd temp]
    }
    if {![llength $corners]} {
        error "$LIMITS has no \[\[corner\]\]"
    }
    return $corners
}

# The cells of [library] cells in the sign-off configuration.
proc config::cells {} {
    variable CONFIG
    foreach table [tables $CONFIG library] {
        if {[dict exists [lindex $table 1] cells]} {
            return [dict get [lindex $table 1] cells]
        }
    }
    error "$CONFIG has no \[library\] cells"
}

# What char/ knows of a cell: its kind, pins, supplies and inner nodes.
proc config::cell {name} {
    variable CELLS
    if {![dict exists $CELLS $name]} {
        error "char/ has no description of cell $name (char/config.tcl)"
    }
    return [dict get $CELLS $name]
}

# The cell's layout: cells/*/CELL.mag, which must be one file.
proc config::layout {name} {
    set found [glob -nocomplain cells/*/$name.mag]
    if {[llength $found] != 1} {
        error "cell $name has [llength $found] layouts cells/*/$name.mag"
    }
    return [lindex $found 0]
}

# The cell's area in um2, from FIXED_BBOX of its layout (sky130A: 0.01 um times magscale); on
# the schematic, the figure of AREA.
proc config::area {name} {
    variable schematic
    variable AREA
    if {$schematic} {
        if {![dict exists $AREA $name]} {
            error "char/ has no figure of area for cell $name on its schematic (config::AREA)"
        }
        return [dict get $AREA $name]
    }
    set path [layout $name]
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regexp -line {^tech sky130A$} $text]} {
        error "$path is not a sky130A layout"
    }
    set scale 1.0
    if {[regexp -line {^magscale ([0-9]+) ([0-9]+)$} $text -> up down]} {
        set scale [expr {double($up) / $down}]
    }
    if {![regexp -line {^string FIXED_BBOX (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $text -> x0 y0 x1 y1]} {
        error "$path has no FIXED_BBOX"
    }
    set unit [expr {0.01 * $scale}]
    return [expr {($x1 - $x0) * $unit * ($y1 - $y0) * $unit}]
}

# The ports of the netlist's .subckt CELL line, in order.
proc config::ports {netlist name} {
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "$netlist has no .subckt $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The cell's schematic: cells/*/CELL.cdl, which must be one file.
proc config::cdl {name} {
    set found [glob -nocomplain cells/*/$name.cdl]
    if {[llength $found] != 1} {
        error "cell $name has [llength $found] schematics cells/*/$name.cdl"
    }
    return [lindex $found 0]
}

# The text of a CDL netlist for ngspice: each M device line becomes an X line (the kit's devices
# are subcircuits); nothing else changes.
proc config::cdl_spice {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^[Mm]} $line]} {
            set line X$line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Writes the cell's schematic as ngspice reads it into path, and returns the path.
proc config::netlist {name path} {
    set source [cdl $name]
    set stream [open $source]
    set text [read $stream]
    close $stream
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $text]} {
        error "$source has no .subckt $name"
    }
    file mkdir [file dirname $path]
    set stream [open $path.tmp w]
    puts -nonewline $stream "* $name, from $source by char/config.tcl (M lines as X lines)\n[cdl_spice $text]"
    close $stream
    file rename -force $path.tmp $path
    return $path
}

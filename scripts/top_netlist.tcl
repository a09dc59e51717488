#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# top_netlist.tcl : keeps one subcircuit of a hierarchical netlist
# ----------------------------------------------------------------------------
if {[llength $argv] != 2} {
    puts stderr "usage: top_netlist.tcl NETLIST SUBCIRCUIT"
    exit 2
}
lassign $argv path name
set handle [open $path r]
set text [read $handle]
close $handle

set keep 0
set found 0
foreach line [split $text \n] {
    if {[regexp -nocase "^\\.subckt\\s+$name\\M" $line]} {
        set keep 1
        set found 1
    }
    if {$keep} {
        puts $line
    }
    if {$keep && [regexp -nocase {^\.ends} $line]} {
        set keep 0
    }
}
if {!$found} {
    puts stderr "top_netlist: no subcircuit $name in $path"
    exit 1
}

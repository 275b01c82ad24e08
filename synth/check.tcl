if {$argc != 4} {
    error "usage: yosys -p \"tcl synth/check.tcl LIBERTY RTL TOP NETLIST\""
}
lassign $argv liberty rtl top netlist
foreach path [list $liberty $rtl $netlist] {
    if {![file isfile $path]} { error "no such file: $path" }
}

source [file join [file dirname [file normalize [info script]]] lists.tcl]

# LIBRARY CELLS
stage "cell check"
yosys read_liberty -lib $liberty
set library_cells [modules]
if {[llength $library_cells] == 0} { error "no cells in $liberty" }
yosys design -reset

# NETLIST CELLS
yosys read_verilog $netlist
if {$top ni [modules]} { error "$netlist has no module $top" }
if {[llength [lines_of select -list =$top/p:* =$top/m:* %u]] > 0} {
    error "$netlist holds processes or memories, a netlist must be cells only"
}

set counts [dict create]
foreach line [lines_of dump =$top/c:*] {
    if {[regexp {^\s*cell\s+(\S+)\s+\S+\s*$} $line -> type]} {
        dict incr counts [string trimleft $type "\\"]
    }
}
set listed [llength [lines_of select -list =$top/c:*]]
set parsed [tcl::mathop::+ 0 {*}[dict values $counts]]
if {$parsed != $listed} { error "read $parsed cells of $top but yosys lists $listed" }

set foreign {}
dict for {type count} $counts {
    if {$type ni $library_cells} { lappend foreign "$type ($count)" }
}
if {[llength $foreign] > 0} {
    error "cells outside [file tail $liberty]: [join $foreign {, }]"
}
yosys design -reset

# PROOF
stage "proof of equivalence with the RTL"
yosys read_verilog $rtl
yosys prep -top $top
yosys rename $top gold
yosys setattr -mod -unset top gold

yosys read_liberty -ignore_miss_func $liberty
set models [modules]
dict for {type count} $counts {
    if {$type ni $models} { error "no function for $type in [file tail $liberty]" }
}

yosys read_verilog $netlist
yosys rename $top gate
yosys hierarchy -check
# Undriven nets would enter the miter as x, which the proof does not model
yosys check -assert gate

yosys miter -equiv -flatten -make_assert gold gate miter
yosys select -assert-count 1 miter/t:\$assert
yosys sat -verify -prove-asserts -show-ports miter

puts "cells: $counts"

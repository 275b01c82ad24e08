if {$argc != 4} {
    error "usage: yosys -p \"tcl synth/map.tcl LIBERTY RTL TOP NETLIST\""
}
lassign $argv liberty rtl top netlist
foreach path [list $liberty $rtl] {
    if {![file isfile $path]} { error "no such file: $path" }
}

# ABC's SCL copy of the Liberty file is cached under TMPDIR by path and reused while it is not older
# than the file. A library rewritten within the same second would be mapped with its old cells, and
# every run therefore gets an empty cache of its own.
set ::env(TMPDIR) [file normalize [file rootname $netlist].tmp]
file delete -force $::env(TMPDIR)
file mkdir $::env(TMPDIR)

# Yosys keeps yosys-abc on a pipe and waits for readline's echo of each "source" command. Without a
# terminal type readline scrolls a line wider than COLUMNS (80 by default) sideways and the echo loses
# its start, and a user's key bindings can swallow the newline, so either hangs the mapping. A wide
# line and no inputrc keep the echo whole.
set ::env(COLUMNS) 4096
set ::env(INPUTRC) /dev/null

source [file join [file dirname [file normalize [info script]]] lists.tcl]

# LIBRARY CHECK
# ABC crashes on a library without a buffer, so its absence is reported here instead
stage "library check"
yosys read_liberty -ignore_miss_func $liberty
set buffers {}
foreach module [modules] {
    set inputs [lines_of select -list =$module/i:*]
    set outputs [lines_of select -list =$module/o:*]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} { continue }
    set input [lindex [split [lindex $inputs 0] /] end]
    set output [lindex [split [lindex $outputs 0] /] end]
    set follows 1
    foreach level {0 1} {
        set result [lindex [lines_of eval -set $input $level -show $output $module] end]
        if {![regexp "= 1'$level\\.\$" $result]} { set follows 0 }
    }
    if {$follows} { lappend buffers $module }
}
if {[llength $buffers] == 0} { error "no buffer cell in [file tail $liberty], and ABC cannot map without one" }
yosys design -reset

# SYNTHESIS
stage "synthesis"
yosys read_verilog $rtl
yosys synth -top $top

# MAPPING
stage "ABC mapping"
yosys abc -liberty [file normalize $liberty]
yosys opt_clean

# Internal cells are written as instances so that the check sees them
yosys write_verilog -noattr -noexpr $netlist
file delete -force $::env(TMPDIR)

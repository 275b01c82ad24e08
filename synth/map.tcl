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

# SYNTHESIS
puts "stage: synthesis"
yosys read_verilog $rtl
yosys synth -top $top

# MAPPING
puts "stage: ABC mapping"
yosys abc -liberty [file normalize $liberty]
yosys opt_clean

# Internal cells are written as instances so that the check sees them
yosys write_verilog -noattr -noexpr $netlist
file delete -force $::env(TMPDIR)

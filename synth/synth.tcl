if {$argc != 2 && $argc != 4} {
    error "usage: yosys -p \"tcl synth/synth.tcl LIBERTY OUTDIR \[DESIGN NETLIST\]\""
}
lassign $argv liberty outdir design netlist
set here [file dirname [file normalize [info script]]]
set designs {wordline_decoder adder}

if {$argc == 4} {
    if {$design ni $designs} { error "unknown design $design, expected one of: [join $designs {, }]" }
    set designs [list $design]
}
foreach argument $argv {
    if {[regexp {\s} $argument]} { error "paths with spaces are not supported: $argument" }
}
if {![file isfile $liberty]} { error "no such file: $liberty" }
if {$argc == 4 && ![file isfile $netlist]} { error "no such file: $netlist" }
file mkdir $outdir

# Seconds a stage may take before it is stopped and fails; mapping and proof take a few seconds
set stage_seconds 300
if {[info exists ::env(SYNTH_STAGE_SECONDS)]} { set stage_seconds $::env(SYNTH_STAGE_SECONDS) }
if {![string is double -strict $stage_seconds] || $stage_seconds <= 0} {
    error "SYNTH_STAGE_SECONDS must be a positive number of seconds, not '$stage_seconds'"
}

# Every stage runs in a yosys of its own, because a failing yosys command ends the process.
# timeout stops yosys-abc with it, since both are in the process group that timeout signals.
proc run_stage {script log arguments} {
    global stage_seconds
    set command [list timeout --kill-after=10 $stage_seconds yosys -q -l $log -p "tcl $script [join $arguments]"]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
            append output "\nERROR: stopped after $stage_seconds s without finishing"
        } elseif {[lindex $code 0] ne "CHILDSTATUS"} {
            append output "\nERROR: yosys did not run to the end ([lindex $code 0])"
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc reason {output log} {
    set stage "yosys"
    set message ""
    set notes {}
    foreach line [split $output "\n"] {
        if {[regexp {^stage: (.*)$} $line -> name]} {
            set stage $name
        } elseif {[regexp {^ERROR: (?:TCL interpreter returned an error: )?(.*)$} $line -> text]} {
            # The first error is the cause, a Tcl error about the failed command follows it
            if {$message eq ""} { set message $text }
        } elseif {[string trim $line] ne "" && ![regexp {^(Warning:|\*\*|child process exited)} $line]} {
            lappend notes [string trimright [string trim $line] .]
        }
    }
    if {$message eq ""} { set message "no error message" }

    # Yosys prints the raw wait status of ABC in hex
    if {[regexp {^ABC failed with status ([0-9A-F]+)$} $message -> hex]} {
        set status [scan $hex %x]
        if {$status & 0x7f} {
            append message " (ABC ended on signal [expr {$status & 0x7f}])"
        } else {
            append message " (ABC exited with [expr {$status >> 8}])"
        }
    }
    foreach note $notes { append message ", $note" }
    return "$stage failed: $message (log $log)"
}

proc cell_summary {counts} {
    set total 0
    set parts {}
    foreach type [lsort [dict keys $counts]] {
        set count [dict get $counts $type]
        incr total $count
        lappend parts "$type $count"
    }
    return "$total cells ([join $parts {, }])"
}

# DESIGNS
set failures 0
foreach design $designs {
    set rtl $here/$design.v
    set label "[file tail $liberty] $design:"

    if {$argc == 2} {
        set netlist $outdir/$design.v
        set log $outdir/$design.map.log
        file delete -force $netlist
        lassign [run_stage $here/map.tcl $log [list $liberty $rtl $design $netlist]] status output
        if {$status != 0 || ![file isfile $netlist]} {
            puts "$label FAILED, [reason $output $log]"
            incr failures
            continue
        }
        set verdict "mapped and proved equal"
    } else {
        set verdict "netlist [file tail $netlist] proved equal"
    }

    set log $outdir/$design.check.log
    lassign [run_stage $here/check.tcl $log [list $liberty $rtl $design $netlist]] status output
    if {$status != 0} {
        puts "$label FAILED, [reason $output $log]"
        incr failures
        continue
    }
    if {![regexp -line {^cells: (.*)$} $output -> counts] || [catch {dict size $counts}]} {
        puts "$label FAILED, the check gave no cell counts (log $log)"
        incr failures
        continue
    }
    puts "$label [cell_summary $counts], $verdict"
}

if {$failures > 0} { exit 1 }

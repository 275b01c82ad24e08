proc lines_of {args} {
    set lines {}
    foreach line [split [yosys tee -q -s result.string {*}$args] "\n"] {
        if {[string trim $line] ne ""} { lappend lines $line }
    }
    return $lines
}

proc modules {} {
    return [lines_of select -list-mod =*]
}

# Flushed, so that a stage stopped by its bound is still named
proc stage {name} {
    puts "stage: $name"
    flush stdout
}

# make bench: wall times of both runs, then the CPU lines that justa characterise prints
FILENAME ~ /wall/ { wall[$1] = $3 - $2; next }
/table entries, ngspice/ {
    entries += $3
    ngspice += $7
    justa += $10
}
END {
    if (!("first" in wall) || !("second" in wall) || entries == 0) {
        print "error: the bench logs hold no figures" > "/dev/stderr"
        exit 1
    }
    printf "bench on %d cores: %d table entries\n", cores, entries
    printf "first run %.1f s wall, %.1f CPU-s (ngspice %.1f, justa %.1f)\n", wall["first"], ngspice + justa, ngspice, justa
    printf "CPU share inside ngspice %.1f%%\n", 100 * ngspice / (ngspice + justa)
    printf "CPU-seconds per table entry %.3f\n", (ngspice + justa) / entries
    printf "second, unchanged run %.2f s wall, %.4f of the first\n", wall["second"], wall["second"] / wall["first"]
}

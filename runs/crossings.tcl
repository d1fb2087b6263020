#!/usr/bin/env tclsh
# Crossing runs

set config runs/crossings.toml
set corners {slow_cold_high fast_hot_low fast_cold_high fast_slow_rc_hot fast_slow_rc_cold slow_fast_rc_cold}
set benches {mix supply block_ifbuf block_bias}
if {[llength $argv] > 0} { set benches $argv }

# run each bench at each crossing
set failed 0
foreach bench $benches {
    puts "## $bench\n"
    foreach corner $corners {
        puts stderr "crossings: $bench at $corner"
        set command "signoff sim $config $bench --corner $corner"
        if {[catch {exec {*}$command 2>@1} output]} {
            puts "- $corner: FAILED (`$command`)"
            incr failed
            continue
        }

        # keep the figure line and the row verdicts
        set figures ""
        set rows {}
        foreach line [split $output "\n"] {
            if {[string match "$bench $corner: *" $line]} {
                set figures [string range $line [string length "$bench $corner: "] end]
            } elseif {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
                lappend rows "$row [lindex [split $verdict :] 0]"
            }
        }
        if {$figures eq ""} {
            puts "- $corner: no figures printed (`$command`)"
            incr failed
            continue
        }
        puts "- $corner: $figures"
        foreach row $rows { puts "  - $row" }
    }
    puts ""
}
if {$failed} {
    puts stderr "crossings: $failed runs failed"
    exit 1
}

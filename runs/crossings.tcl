#!/usr/bin/env tclsh
# Crossing runs

set config runs/crossings.toml
set corners {slow_cold_high fast_hot_low fast_cold_high fast_slow_rc_hot fast_slow_rc_cold slow_fast_rc_cold}
array set figures {
    mix {cg_db}
    supply {pdc_mw vce_max_v vmos_max_v}
    block_ifbuf {gain_db droop_db cin_ff s22_max_db rin_min_ohm vce_max_v vce_min_v mos_max_v}
    block_bias {rf_bias_error lo_bias_error vce_max mos_v_max}
}
set benches {mix supply block_ifbuf block_bias}
if {[llength $argv] > 0} { set benches $argv }

# read one figure from a run's logs
proc figure {folder name} {
    foreach log {post.log run.log} {
        if {![file exists $folder/$log]} { continue }
        set handle [open $folder/$log]
        set text [read $handle]
        close $handle
        if {[regexp -line "^$name = (\\S+)\\s*$" $text -> value]} { return $value }
    }
    error "no $name in $folder"
}

# run each bench at each crossing and print a table
set failed 0
foreach bench $benches {
    puts "### $bench\n"
    puts "| Corner | [join $figures($bench) { | }] | Rows |"
    puts "|---[string repeat {|---} [llength $figures($bench)]]|---|"
    foreach corner $corners {
        puts stderr "crossings: $bench at $corner"
        set command "signoff sim $config $bench --corner $corner"
        if {[catch {exec {*}$command 2>@1} output]} {
            puts "| $corner | FAILED: `$command` |"
            incr failed
            continue
        }

        # collect the row verdicts and the figures
        set verdicts {}
        foreach line [split $output "\n"] {
            if {[regexp {^row (\S+), (met|missed)} $line -> row verdict]} {
                lappend verdicts "$row $verdict"
            }
        }
        set folder build/signoff/zinshm_crossings.sim.$bench/spec/$bench/$corner
        set values {}
        foreach name $figures($bench) {
            if {[catch {figure $folder $name} value]} {
                set value "missing"
                incr failed
            }
            lappend values $value
        }
        if {$verdicts eq ""} { set verdicts [list "no row"] }
        puts "| $corner | [join $values { | }] | [join $verdicts {, }] |"
    }
    puts ""
}
if {$failed} {
    puts stderr "crossings: $failed runs or figures failed"
    exit 1
}
puts stderr "crossings: done"

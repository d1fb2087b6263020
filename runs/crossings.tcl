#!/usr/bin/env tclsh
# Crossing runs

set config runs/crossings.toml
set corners {slow_cold_high fast_hot_low fast_cold_high fast_slow_rc_hot fast_slow_rc_cold slow_fast_rc_cold}
array set figures {
    mix {cg_db}
    supply {pdc_mw vce_max_v vmos_max_v doubler_vbc_max_v}
    ramp {vce_max_v vmos_max_v cas_g_v iref_dc_v rf_p_dc_v rf_n_dc_v lo_p_dc_v lo_n_dc_v if_p_dc_v if_n_dc_v}
    powerdown {vce_open_v vmos_open_v vce_leak_v vmos_leak_v vce_late_v vmos_late_v}
    stability {gamma_rf_diff_db gamma_rf_cm_db gamma_lo_diff_db gamma_lo_cm_db gamma_if_p_db gamma_if_n_db gamma_max_db}
    block_ifbuf {gain_db droop_db cin_ff s22_max_db gamma_max_db rin_min_ohm vce_max_v vce_min_v mos_max_v}
    block_bias {rf_bias_error lo_bias_error vce_max mos_v_max}
}
set benches {mix supply ramp powerdown stability block_ifbuf block_bias}
if {[llength $argv] > 0} { set benches $argv }
foreach bench $benches {
    if {![info exists figures($bench)]} {
        puts stderr "crossings: no figures listed for the bench $bench"
        exit 1
    }
}

# read the rows that hold at named corners alone, from the configuration and its includes
# signoff sim --corner runs such a row at the crossing as well, so its verdict is printed apart.
proc own_corners {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    set table ""
    set row ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[\[?([\w.]+)\]\]?\s*$} $line -> table]} {
            set row ""
            continue
        }
        if {$table eq "" && [regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set found [dict merge $found [own_corners $included]]
        }
        if {$table ne "spec"} { continue }
        regexp {^name\s*=\s*"([^"]+)"} $line -> row
        if {[regexp {^corners\s*=\s*\[([^\]]*)\]} $line -> list]} {
            if {$row eq ""} { error "$path: corners before the name of a row" }
            dict set found $row [regsub -all {[",]} $list { }]
        }
    }
    return $found
}
set restricted [own_corners $config]

# read one figure from a run's logs
proc figure {folder name} {
    foreach log {post.log run.log} {
        if {![file exists $folder/$log]} { continue }
        set handle [open $folder/$log]
        set text [read $handle]
        close $handle
        if {[regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            if {[string is double -strict $value]} { return [format %.5g $value] }
            return $value
        }
    }
    error "no $name in $folder"
}

# run each bench at each crossing, one ngspice run at a time, and print a table
set failed 0
set missed {}
foreach bench $benches {
    puts "### $bench\n"
    puts "| Corner | [join $figures($bench) { | }] | Rows |"
    puts "|---[string repeat {|---} [llength $figures($bench)]]|---|"
    foreach corner $corners {
        puts stderr "crossings: $bench at $corner"
        set folder build/crossings/$bench/$corner
        set command "signoff sim -j 1 $config $bench --corner $corner --out $folder"
        set status 0
        if {[catch {exec {*}$command 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\n?child process exited abnormally$} $output {} output
        }

        # collect the run's summary and the row verdicts
        set summary ""
        set verdicts {}
        set broken 0
        set misses 0
        foreach line [split $output "\n"] {
            regexp "^$bench $corner: (.*)$" $line -> summary
            if {![regexp {^row (\S+), ([^:]+):} $line -> row verdict]} { continue }
            if {$verdict ni {met missed}} {
                incr broken
            } elseif {$verdict eq "missed"} {
                incr misses
            }
            if {[dict exists $restricted $row]} {
                lappend verdicts "$row $verdict (held at [join [dict get $restricted $row] {, }] alone)"
            } else {
                lappend verdicts "$row $verdict"
                if {$verdict eq "missed"} { lappend missed "$row at $corner" }
            }
        }

        # report a run that failed, or one that gave no verdict for a row
        # signoff sim exits 1 for a missed row as well, so only an exit without a miss is a failure.
        if {$status == -1 || $broken || ($status != 0 && !$misses)} {
            if {$summary eq ""} { set summary [lindex [split [string trim $output] "\n"] end] }
            puts "| $corner | FAILED: `$command`, [string map {| \\|} $summary] |"
            puts stderr "crossings: $bench at $corner FAILED"
            incr failed
            continue
        }

        # collect the figures
        set values {}
        foreach name $figures($bench) {
            if {[catch {figure $folder/spec/$bench/$corner $name} value]} {
                puts stderr "crossings: $value"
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

# give the verdict
foreach miss $missed { puts stderr "crossings: missed $miss" }
if {$failed} { puts stderr "crossings: $failed runs or figures failed" }
if {$failed || [llength $missed]} { exit 1 }
puts stderr "crossings: done, every row met"

#!/usr/bin/env tclsh
# Conversion gain sweeps

set config runs/sweeps.toml
set corners {tt slow_hot_fast_rc}
set jobs 3
set columns {corner frf_ghz flo_ghz prf_dbm plo_dbm if_ghz tones cg_db status}

# A multi-tone line must agree with a single tone within this, in dB.
set agreement_db 0.1

proc range {first last step} {
    set values {}
    for {set index 0} {$first + $index * $step <= $last + $step / 1000.0} {incr index} {
        lappend values [expr {$first + $index * $step}]
    }
    return $values
}

proc ghz {hertz} { return [format %g [expr {$hertz / 1e9}]] }

proc point {frf flo prf plo {tones 1}} {
    return [dict create frf $frf flo $flo prf $prf plo $plo tones $tones]
}

proc same_value {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1.0)}]
}

# Each reason becomes one CSV field, so it may hold no comma, line break or comment sign.
proc reason {text} {
    regsub {; see \S+$} $text {} text
    return [string map {, ; \n { } \" ' # _} [string trim $text]]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run one bench over one parameter at every corner, with signoff spreading the runs over its jobs.
# Returns the console lines, which hold the reason for every run that failed.
# Each entry of fixed, such as frf=65e9, holds another parameter of the bench for the whole sweep.
proc run_bench {name bench parameter values {fixed {}}} {
    global config corners jobs commands console running progress_timer
    set out build/sweeps/$name
    set listed [join [lmap value $values {format %g $value}] ,]
    set held [concat {*}[lmap setting $fixed {list --at $setting}]]
    set command [list signoff sim $config $bench --corner [join $corners ,] {*}$held \
                     --at $parameter=$listed -j $jobs --out $out]
    lappend commands $command
    puts stderr "sweeps: [join $command]"

    # signoff prints its lines only at the end, so count the measured runs meanwhile
    set console {}
    set running 1
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list take_line $pipe]
    report_progress $out [expr {[llength $corners] * [llength $values]}]
    vwait running
    after cancel $progress_timer
    return $console
}

proc take_line {pipe} {
    global console running
    if {[gets $pipe line] >= 0} {
        puts stderr "  $line"
        lappend console $line
    } elseif {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        set running 0
    }
}

# Keep the timer so that run_bench can cancel it, or it goes on counting the folder of an earlier bench.
proc report_progress {out total} {
    global running progress_timer
    set progress_timer ""
    if {!$running} { return }
    set measured [llength [glob -nocomplain $out/spec/*/*/post.log]]
    puts stderr "sweeps: $measured of $total runs measured"
    set progress_timer [after 60000 [list report_progress $out $total]]
}

# find the run folder of one corner and value
# signoff names the folder after every parameter in alphabetical order, so the held ones may stand
# on either side of the swept one.
proc run_folder {name bench corner parameter value} {
    set held {(?:_[a-z]+_[-+.0-9e]+)*}
    foreach folder [glob -nocomplain -type d build/sweeps/$name/spec/$bench/${corner}_*${parameter}_*] {
        if {![regexp "^[list $corner]${held}_[list $parameter]_(\[^_\]+)${held}\$" [file tail $folder] -> suffix]} { continue }
        if {[string is double -strict $suffix] && [same_value $suffix $value]} { return $folder }
    }
    return ""
}

# the console line that signoff printed for one run
proc console_line {lines bench corner parameter value} {
    foreach line $lines {
        if {[regexp "^[list $bench] [list $corner] (?:\\S+ )*[list $parameter]=(\[^\\s:\]+)(?: \[a-z\]+=\[^\\s:\]+)*: (.*)\$" $line -> seen text]
                && [string is double -strict $seen] && [same_value $seen $value]} {
            return $text
        }
    }
    return ""
}

# Read a run folder: figures from post.log, the error lines, and whether the netlist was extracted.
proc read_run {folder} {
    set figures [dict create]
    set errors {}
    if {$folder eq ""} { return [list $figures [list "no run folder"] 0] }
    set extracted 0
    if {[file exists $folder/cells.spice]
            && [regexp {(?n)^\* zinshm, extracted by } [read_file $folder/cells.spice]]} {
        set extracted 1
    }
    if {[file exists $folder/post.log]} {
        foreach line [split [read_file $folder/post.log] "\n"] {
            if {[regexp {^(\w+) = (\S+)\s*$} $line -> figure value] && [string is double -strict $value]} {
                dict set figures $figure $value
            } elseif {[regexp {^error: (.*)$} $line -> text]} {
                lappend errors $text
            }
        }
    }
    return [list $figures $errors $extracted]
}

# Check that the run drove what the sweep asked for.
proc check_records {folder drive} {
    if {$folder eq "" || ![file exists $folder/records.txt]} { return "" }
    set found 0
    foreach line [split [read_file $folder/records.txt] "\n"] {
        if {[llength $line] == 0} { continue }
        set record [dict create]
        foreach pair [lrange $line 1 end] {
            lassign [split $pair =] key value
            dict set record $key $value
        }
        foreach key {flo prf plo} {
            if {![dict exists $record $key] || ![same_value [dict get $record $key] [dict get $drive $key]]} {
                return "the run did not drive $key=[dict get $drive $key]"
            }
        }
        if {[dict exists $record frf] && [same_value [dict get $record frf] [dict get $drive frf]]} {
            set found 1
        }
    }
    if {!$found} { return "the run did not drive frf=[dict get $drive frf]" }
    return ""
}

proc row {corner drive gain status} {
    set frf [dict get $drive frf]
    set flo [dict get $drive flo]
    return [list $corner [ghz $frf] [ghz $flo] [format %g [dict get $drive prf]] \
                [format %g [dict get $drive plo]] [ghz [expr {$frf - 2 * $flo}]] \
                [dict get $drive tones] $gain $status]
}

# Collect the single-tone runs of one bench: one row for each corner and value.
proc single_rows {name bench parameter values drive_of lines} {
    global corners failed
    set rows {}
    foreach corner $corners {
        foreach value $values {
            set drive [$drive_of $value]
            set folder [run_folder $name $bench $corner $parameter $value]
            lassign [read_run $folder] figures errors extracted
            set problem [check_records $folder $drive]
            if {[dict exists $figures cg_db] && $extracted && $problem eq ""} {
                lappend rows [row $corner $drive [dict get $figures cg_db] ok]
                continue
            }
            if {$problem ne ""} {
                set text $problem
            } elseif {[dict exists $figures cg_db]} {
                set text "the run did not simulate the extracted core"
            } elseif {[llength $errors]} {
                set text [join $errors "; "]
            } else {
                set text [console_line $lines $bench $corner $parameter $value]
                if {$text eq ""} { set text "no figure and no message" }
            }
            lappend rows [row $corner $drive "" "FAILED [reason $text]"]
            incr failed
        }
    }
    return $rows
}

# sweep drives
proc lo_drive {plo} { return [point 60e9 29e9 -30 $plo] }
proc lo7_drive {plo} { return [point 65e9 29e9 -30 $plo] }
proc lo57_drive {plo} { return [point 57e9 27.5e9 -30 $plo] }
proc lo66_drive {plo} { return [point 66e9 32e9 -30 $plo] }
proc compression_drive {prf} { return [point 60e9 29e9 $prf 5] }
proc rf_drive {frf} { return [point $frf [expr {($frf - 2e9) / 2}] -30 5] }
proc check_drive {frf} { return [point $frf 29e9 -30 5] }

# IF lines of each multi-tone group, as benches/sweep_if.sp places them
set tone_level -40
set tone_count 13
proc group_drives {group} {
    global tone_level tone_count
    set drives {}
    for {set k 0} {$k < $tone_count} {incr k} {
        set frf [expr {58e9 + 0.5e9 + 0.25e9 * ($tone_count * ($group - 1) + $k)}]
        lappend drives [point $frf 29e9 $tone_level 5 $tone_count]
    }
    return $drives
}

# Collect the multi-tone runs: one row for each line, and a note on each run's free bins.
proc multitone_rows {name groups lines} {
    global corners failed notes
    set rows {}
    foreach corner $corners {
        foreach group $groups {
            set folder [run_folder $name sweep_if $corner group $group]
            lassign [read_run $folder] figures errors extracted
            if {[dict exists $figures im_margin_db] && [dict exists $figures im_bin_ghz]} {
                lappend notes [format "group %d at %s: strongest free bin (%g GHz) %.1f dB below the weakest line" \
                                   $group $corner [dict get $figures im_bin_ghz] [dict get $figures im_margin_db]]
            } elseif {[dict exists $figures im_margin_db]} {
                lappend notes "group $group at $corner: no free bin holds any power"
            } else {
                lappend notes "group $group at $corner: no free-bin figure"
            }
            foreach drive [group_drives $group] {
                set f_if [ghz [expr {[dict get $drive frf] - 2 * [dict get $drive flo]}]]
                set figure cg_if[string map {. p} $f_if]_db
                set problem [check_records $folder $drive]
                if {[dict exists $figures $figure] && $extracted && $problem eq ""} {
                    lappend rows [row $corner $drive [dict get $figures $figure] ok]
                    continue
                }
                set own [lsearch -all -inline -glob $errors "IF $f_if GHz: *"]
                set shared [lsearch -all -inline -not -glob $errors "IF * GHz: *"]
                if {$problem ne ""} {
                    set text $problem
                } elseif {[dict exists $figures $figure]} {
                    set text "the run did not simulate the extracted core"
                } elseif {[llength $own]} {
                    set text [string range [lindex $own 0] [string length "IF $f_if GHz: "] end]
                } elseif {[llength $shared]} {
                    set text [join $shared "; "]
                } else {
                    set text [console_line $lines sweep_if $corner group $group]
                    if {$text eq ""} { set text "no figure and no message" }
                }
                lappend rows [row $corner $drive "" "FAILED [reason $text]"]
                incr failed
            }
        }
    }
    return $rows
}

# Compare the multi-tone lines with the single-tone checks, and fail every line of a corner that
# disagrees, because then no line of that corner can be trusted.
proc compare_checks {rows checks} {
    global agreement_db failed notes
    set verdicts [dict create]
    foreach check $checks {
        lassign [lmap index {0 5 7 8} {lindex $check $index}] corner f_if single status
        set line [lsearch -inline -exact -index 5 [lsearch -all -inline -exact -index 0 $rows $corner] $f_if]
        if {$status ne "ok" || $line eq "" || [lindex $line 8] ne "ok"} {
            lappend notes "IF $f_if GHz at $corner: no comparison, a run failed"
            dict lappend verdicts $corner "IF $f_if GHz not compared"
            continue
        }
        set difference [expr {[lindex $line 7] - $single}]
        set agrees [expr {abs($difference) <= $agreement_db}]
        lappend notes [format "IF %s GHz at %s: multi-tone %+.3f dB from the single tone (%s)" \
                           $f_if $corner $difference [expr {$agrees ? "agrees" : "disagrees"}]]
        if {!$agrees} {
            dict lappend verdicts $corner [format "multi-tone differs by %+.3f dB at IF %s GHz" $difference $f_if]
        }
    }
    set checked {}
    foreach row $rows {
        set corner [lindex $row 0]
        if {[dict exists $verdicts $corner] && [lindex $row 8] eq "ok"} {
            lset row 8 "FAILED [reason [join [dict get $verdicts $corner] {; }]]"
            incr failed
        }
        lappend checked $row
    }
    return $checked
}

# The results folder is left out, because each sweep rewrites a tracked file there.
proc git_line {} {
    set commit [exec git rev-parse --short HEAD]
    if {[catch {exec git status --porcelain --untracked-files=no -- . :!results} changes] || $changes ne ""} {
        return "$commit with uncommitted changes"
    }
    return $commit
}

proc tools_line {} {
    set signoff [exec signoff --version]
    regexp {ngspice-\S+} [exec ngspice --version] ngspice
    return "$signoff, $ngspice"
}

# Write the points as a plain CSV file and, beside it, the run record.
proc write_results {path title rows started} {
    global argv0 argv commands columns notes failed
    set base [file rootname $path]

    set handle [open $base.csv.tmp w]
    puts $handle [join $columns ,]
    foreach row $rows { puts $handle [join $row ,] }
    close $handle

    set handle [open $base.txt.tmp w]
    puts $handle "title: $title"
    puts $handle "command: tclsh $argv0 [join $argv]"
    foreach command $commands { puts $handle "run: [join $command]" }
    puts $handle "commit: [git_line]"
    puts $handle "date: [clock format $started -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    puts $handle "netlist: extracted by Magic from build/gds/zinshm.gds (capacitance only), MOS fingers merged by layout/merge.tcl, as every run's cells.spice states, with the route model of benches/routes.spice"
    puts $handle "tools: [tools_line]"
    puts $handle "wall time: [format %.1f [expr {([clock seconds] - $started) / 60.0}]] min"
    puts $handle "failed: $failed of [llength $rows] points"
    foreach note $notes { puts $handle "note: $note" }
    close $handle

    file rename -force $base.csv.tmp $base.csv
    file rename -force $base.txt.tmp $base.txt
    puts stderr "sweeps: wrote $base.csv and $base.txt, $failed of [llength $rows] points failed"
}

# read the sweep and the job count
set usage "usage: tclsh runs/sweeps.tcl lo|if|rf|compression \[-j JOBS\]"
set sweep [lindex $argv 0]
switch -- [llength $argv] {
    1 {}
    3 {
        if {[lindex $argv 1] ne "-j" || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 1} {
            puts stderr $usage
            exit 2
        }
        set jobs [lindex $argv 2]
    }
    default {
        puts stderr $usage
        exit 2
    }
}

# run one sweep
set started [clock seconds]
set commands {}
set notes {}
set failed 0
file mkdir build/sweeps results

switch -- $sweep {
    lo {
        set values [range -2 10 1]
        set lines [run_bench lo sweep_point plo $values]
        set rows [single_rows lo sweep_point plo $values lo_drive $lines]
        set lines [run_bench lo7 sweep_point plo $values {frf=65e9}]
        set rows [concat $rows [single_rows lo7 sweep_point plo $values lo7_drive $lines]]
        set lines [run_bench lo66 sweep_point plo $values {frf=66e9 flo=32e9}]
        set rows [concat $rows [single_rows lo66 sweep_point plo $values lo66_drive $lines]]
        # Run RF 57 GHz on sweep_rf, because its LO of 27.5 GHz needs 2 ns windows, which the 5 ns of
        # sweep_point cannot hold after the settling. sweep_rf runs 6 ns and tunes the LO from the RF.
        set lines [run_bench lo57 sweep_rf plo $values {frf=57e9}]
        set rows [concat $rows [single_rows lo57 sweep_rf plo $values lo57_drive $lines]]
        set title "Conversion gain against LO available power, RF 60 and 65 GHz at LO 29 GHz (IF 2 and 7 GHz), RF 66 GHz at LO 32 GHz and RF 57 GHz at LO 27.5 GHz (IF 2 GHz), RF -30 dBm"
        set path results/lo_sweep.csv
    }
    compression {
        set values [concat {-40 -30 -24} [range -20 -4 2]]
        set lines [run_bench compression sweep_point prf $values]
        set rows [single_rows compression sweep_point prf $values compression_drive $lines]
        set title "Conversion gain against RF available power, RF 60 GHz, LO 29 GHz at +5 dBm"
        set path results/compression_sweep.csv
    }
    rf {
        set values [range 57e9 66e9 1e9]
        set lines [run_bench rf sweep_rf frf $values]
        set rows [single_rows rf sweep_rf frf $values rf_drive $lines]
        set title "Conversion gain against RF, RF -30 dBm, LO tuned to hold IF 2 GHz at +5 dBm"
        set path results/rf_sweep.csv
    }
    if {
        set groups {1 2 3}
        set lines [run_bench if sweep_if group $groups]
        set rows [multitone_rows if $groups $lines]
        set values {60e9 64e9}
        set lines [run_bench if_check sweep_point frf $values]
        set checks [single_rows if_check sweep_point frf $values check_drive $lines]
        set rows [concat [compare_checks $rows $checks] $checks]
        set title "Conversion gain against IF, LO 29 GHz at +5 dBm, from runs of $tone_count RF tones at $tone_level dBm each (tones $tone_count) and single-tone checks at -30 dBm (tones 1)"
        set path results/if_sweep.csv
    }
    default {
        puts stderr $usage
        exit 2
    }
}

write_results $path $title $rows $started

# refresh the summary
if {[catch {exec python3 runs/sweep_summary.py > results/summary.md} message]} {
    puts stderr "sweeps: no summary: $message"
    exit 1
}
puts stderr "sweeps: wrote results/summary.md"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# zinshm model bench

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
    return $::env($name)
}

proc fail {message} {
    puts "error: $message"
    exit 1
}

proc progress {message} {
    puts stderr "model: $message"
}

set root [pwd]
set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set corner [need SIGNOFF_CORNER]

# Transistor runs: name, RF, LO, RF power, stop, grouped into one deck a folder
# check60 is the comparison point and feeds no fit. An RF power of off runs the LO alone for the
# 2LO level, with the RF source held at zero into its 50 ohm. The two drives bracket the 1 dB
# points that the compression bench finds at the corners (-8.0 to -11.2 dBm).
set drives {-12 -8}
set groups [list \
    {{fit58 58e9 28e9 -30 4n} {fit62 62e9 30e9 -30 4n}} \
    {{fit66 66e9 32e9 -30 4n} {pole65 65e9 29e9 -30 4n}} \
    [list [list low62 62e9 30e9 [lindex $drives 0] 5n] {check60 60e9 29e9 -30 4n}] \
    [list [list high62 62e9 30e9 [lindex $drives 1] 5n] {lo2 0 29e9 off 4n}]]

proc write_deck {path runs} {
    global corner header netlist root
    set deck [open $path w]
    puts $deck "* zinshm model fit runs at $corner"
    puts $deck ".include $header"
    foreach piece {network.spice routes.spice testbench.spice tones.spice} {
        puts $deck ".include $root/benches/$piece"
    }
    puts $deck ".include $netlist"
    puts $deck ".control"
    puts $deck "save v(ifl_p) v(ifl_n) v(rf_p) v(rf_n) i(vrfp) i(vrfn)"
    puts $deck "echo \"\" > records.txt"
    foreach run $runs {
        lassign $run name frf flo prf stop
        puts $deck "alterparam flo = $flo"
        if {$prf eq "off"} {
            puts $deck "reset"
            puts $deck "alter @vrf\[sin\] = \[ 0 0 60e9 \]"
            puts $deck "tran 0.25p $stop 0 0.25p"
            puts $deck "write $name.raw v(rf_p) v(rf_n) i(vrfp) i(vrfn)"
            puts $deck "echo \"$name.raw flo=\$&flo plo=\$&plo\" >> records.txt"
            continue
        }
        puts $deck "alterparam frf = $frf"
        puts $deck "alterparam prf = $prf"
        puts $deck "reset"
        puts $deck "tran 0.25p $stop 0 0.25p"
        puts $deck "write $name.raw v(ifl_p) v(ifl_n)"
        puts $deck "echo \"$name.raw frf=\$&frf flo=\$&flo prf=\$&prf plo=\$&plo\" >> records.txt"
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# run the decks one after another, because signoff gives a command bench a single core
cd $folder
set parts {}
set failed {}
foreach runs $groups {
    set part part[llength $parts]
    file mkdir $part
    write_deck $part/fit.sp $runs
    lappend parts $part
    progress "running $part at $corner"
    if {[catch {exec sh -c "cd $part && exec ngspice -b fit.sp > fit.log 2>&1"} message]} {
        lappend failed "$part: $message"
    }
}
if {[llength $failed] > 0} {
    fail "ngspice failed at $corner: [join $failed {; }]"
}

# check each log, then reduce each record
array set measured {}
foreach part $parts {
    set log [open $part/fit.log]
    set text [read $log]
    close $log
    foreach pattern {{^Error} {[Tt]imestep too small} {doAnalyses:}} {
        if {[regexp -line $pattern $text line]} { fail "ngspice at $corner in $part: $line" }
    }
    if {[catch {exec python3 $root/measure/figures.py records $folder/$part} output]} {
        fail "figures.py in $part: $output"
    }
    foreach line [split $output "\n"] {
        if {![regexp {^(\w+)\.(cg_db|lo2_rel_db) = (\S+)$} $line -> name kind value]} {
            fail "figures.py printed '$line'"
        }
        set measured($name) $value
    }
}
foreach name {fit58 fit62 fit66 pole65 low62 high62 check60 lo2} {
    if {![info exists measured($name)]} { fail "no figure for $name" }
}
progress "transistor gains: [join [lmap name {fit58 fit62 fit66 pole65 low62 high62 check60} {format "%s %.3f dB" $name $measured($name)}] {, }]"

# IF pole from IF 7 GHz against the IF 2 GHz curve at the same RF
# q(f) passes through the three fit points. D = (1 + 49/fp^2) / (1 + 4/fp^2).
proc through {f f1 g1 f2 g2 f3 g3} {
    expr {$g1 * ($f - $f2) * ($f - $f3) / (($f1 - $f2) * ($f1 - $f3))
        + $g2 * ($f - $f1) * ($f - $f3) / (($f2 - $f1) * ($f2 - $f3))
        + $g3 * ($f - $f1) * ($f - $f2) / (($f3 - $f1) * ($f3 - $f2))}
}
set droop [expr {[through 65 58 $measured(fit58) 62 $measured(fit62) 66 $measured(fit66)] - $measured(pole65)}]
# A flat or rising response gets a pole far out of band, because one pole cannot peak.
set ratio [expr {10 ** ($droop / 10.0)}]
if {$ratio >= 49.0 / 4} {
    fail "IF 7 GHz lies [format %.3f $droop] dB under the IF 2 GHz curve, more than any single pole gives"
}
if {$ratio <= 1.0} {
    progress "IF 7 GHz lies [format %.3f [expr {-$droop}]] dB above the IF 2 GHz curve, so the pole goes to 1 THz"
    set pole 1e12
} else {
    set pole [expr {1e9 * sqrt((49.0 - 4.0 * $ratio) / ($ratio - 1.0))}]
}

# RF curve with the pole taken out at IF 2 GHz
set lift [expr {10 * log10(1 + (2e9 / $pole) ** 2)}]
foreach name {fit58 fit62 fit66} {
    set gain($name) [expr {$measured($name) + $lift}]
}
set gain_db $gain(fit62)
set slope_db [expr {($gain(fit66) - $gain(fit58)) / 8.0}]
set curve_db [expr {($gain(fit66) + $gain(fit58) - 2 * $gain(fit62)) / 32.0}]

# third-order term, a = A (1 - c P) with P in mW, set by the measured 1 dB point
# The gain falls from fit62 at both drives, with the same RF and LO, so the pole and the RF curve
# stay out of it. The 1 dB point is read by straight lines through the two drops. Where the gain
# does not fall at the higher drive, c comes from that drive alone and may be negative (expansion).
set low_drop [expr {$measured(fit62) - $measured(low62)}]
set high_drop [expr {$measured(fit62) - $measured(high62)}]
lassign $drives low high
if {$high_drop <= 0 || $high_drop <= $low_drop} {
    progress "the gain falls [format %.3f $low_drop] and [format %.3f $high_drop] dB at $low and $high dBm, so c comes from $high dBm"
    set compression [expr {(1.0 - 10 ** (-$high_drop / 20.0)) / 10 ** ($high / 10.0)}]
} else {
    set ip1db [expr {$low + (1.0 - $low_drop) * ($high - $low) / ($high_drop - $low_drop)}]
    set compression [expr {0.108749 / 10 ** ($ip1db / 10.0)}]
}
set lo2_db $measured(lo2)

# run the model at the comparison point
set parameters [list +zinshm_gain_db=$gain_db +zinshm_center=62e9 +zinshm_slope_db=$slope_db \
    +zinshm_curve_db=$curve_db +zinshm_pole=$pole +zinshm_compression=$compression +zinshm_lo2_db=$lo2_db]
set handle [open parameters.txt w]
puts $handle [join $parameters "\n"]
close $handle
progress "fitted [join $parameters { }]"
if {[catch {exec iverilog -g2012 -o tb_zinshm.vvp $root/model/zinshm.sv $root/model/tb_zinshm.sv 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n tb_zinshm.vvp {*}$parameters > tb_zinshm.log 2>@1} message]} {
    fail "the model testbench failed at $corner (see tb_zinshm.log)"
}
set log [open tb_zinshm.log]
set text [read $log]
close $log
if {![regexp -line {^cg_60_db = (\S+)$} $text -> model_db] || ![string is double -strict $model_db]} {
    fail "the model testbench printed no cg_60_db"
}
if {![regexp -line {^tb_zinshm: all checks passed$} $text]} {
    fail "the model testbench did not finish its checks"
}

# figures
puts "cg_error_db = [format %.4f [expr {abs($model_db - $measured(check60))}]]"
puts "cg_model_db = [format %.4f $model_db]"
puts "cg_transistor_db = [format %.4f $measured(check60)]"
puts "gain_db = [format %.4f $gain_db]"
puts "slope_db = [format %.4f $slope_db]"
puts "curve_db = [format %.5f $curve_db]"
puts "pole_ghz = [format %.3f [expr {$pole / 1e9}]]"
puts "drop_low_db = [format %.4f $low_drop]"
puts "drop_high_db = [format %.4f $high_drop]"
puts "compression_per_mw = [format %.5f $compression]"
if {$compression > 0} {
    puts "ip1db_dbm = [format %.3f [expr {10 * log10(0.108749 / $compression)}]]"
}
puts "lo2_db = [format %.3f $lo2_db]"

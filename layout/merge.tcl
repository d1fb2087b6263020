#!/usr/bin/env tclsh
# zinshm extracted netlist merge

# Magic writes every MOS finger as its own device. Fingers that share model, gate, bulk, the pair of
# source and drain nets, length and width become one device with m fingers and the summed junction
# areas, which simulates about three times faster. Every other line is copied as it is, but for the
# smallest wire capacitors.
# Wire capacitors under 0.1 fF between two signal nets are split into one to gnd at each end, which
# keeps every net's capacitance and took about 40% off a transient: the sparse solve fills in with
# every coupling, and hundreds of tiny ones cost more than they move (0.007 dB of gain at tt).
# The count goes in m, not ng, because PSP takes an ng device as one multi-finger transistor with
# its own junction and stress geometry, which moved the gain at tt by 0.06 dB from Magic's fingers,
# while m keeps each finger's own and gives the same figures.

set mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set area_keys {ad as pd ps}
set ground gnd
set coupling_floor 1e-16
set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

proc fail {message} {
    puts stderr "merge: error: $message"
    exit 1
}

proc progress {message} {
    puts "merge: $message"
}

proc value {text} {
    global suffixes
    set text [string tolower $text]
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    foreach {suffix scale} $suffixes {
        set number [string range $text 0 end-[string length $suffix]]
        if {[string range $text end-[expr {[string length $suffix] - 1}] end] eq $suffix
                && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    fail "cannot read the value '$text'"
}

proc scaled {number scale suffix} {
    return "[format %.6g [expr {$number / $scale}]]$suffix"
}

if {[llength $argv] != 3} {
    fail "usage: merge.tcl EXTRACTED GDS OUTPUT"
}
lassign $argv input gds output
foreach path [list $input $gds] {
    if {![file exists $path]} { fail "$path does not exist" }
}

# Refuse a netlist extracted before the layout was last drawn
if {[file mtime $input] < [file mtime $gds]} {
    fail "$input is older than $gds, so it was not extracted from this layout"
}

# Read the netlist, joining continuation lines
set handle [open $input]
set lines {}
foreach line [split [read $handle] "\n"] {
    if {[string match "+*" $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle
if {[lsearch -regexp $lines {^\.ends}] < 0} { fail "$input has no .ends, so it is cut short" }
set header [lsearch -inline -regexp $lines {^\.subckt}]
if {$ground ni [regexp -all -inline {\S+} $header]} { fail "$input has no $ground port" }

# Group the MOS fingers, keeping the first line of each group as its place in the output
set order {}
set fingers 0
set split 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]

    # Split a small coupling capacitor to gnd at both ends
    if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4} {
        lassign $words name first second text
        if {$ground ni [list $first $second] && [value $text] < $coupling_floor} {
            lappend order [list line "${name}a $first $ground $text"] [list line "${name}b $second $ground $text"]
            incr split
            continue
        }
    }
    set model [lsearch -inline -exact -nocase $mos_models [lindex $words 5]]
    if {![string match -nocase x* [lindex $words 0]] || $model eq ""} {
        lappend order [list line $line]
        continue
    }
    lassign [lrange $words 1 4] drain gate source bulk
    array unset parameter
    set rest {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key text]} { fail "cannot read '$word' in: $line" }
        set key [string tolower $key]
        set parameter($key) [value $text]
        if {$key ni [concat $area_keys w l ng m]} { lappend rest $key=$text }
    }
    foreach key [concat $area_keys w l] {
        if {![info exists parameter($key)]} { fail "no $key in: $line" }
    }
    foreach key {m ng} {
        if {[info exists parameter($key)] && $parameter($key) != 1} { fail "$key is not 1 in: $line" }
    }
    set key [list [string tolower $model] $gate $bulk [lsort [list $drain $source]] \
        [format %.6g $parameter(l)] [format %.6g $parameter(w)] [lsort $rest]]
    incr fingers

    if {![info exists group($key)]} {
        set group($key) [dict create name [lindex $words 0] model $model drain $drain gate $gate \
            source $source bulk $bulk l $parameter(l) w $parameter(w) m 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 \
            rest $rest]
        lappend order [list mos $key]
    }

    # Add the areas to the terminal on the same net, whichever way round the finger was drawn
    set merged $group($key)
    set turned [expr {$drain ne [dict get $merged drain]}]
    dict set merged m [expr {[dict get $merged m] + 1}]
    foreach own $area_keys swapped {as ad ps pd} {
        set to [expr {$turned ? $swapped : $own}]
        dict set merged $to [expr {[dict get $merged $to] + $parameter($own)}]
    }
    set group($key) $merged
}

# Write the merged netlist
file mkdir [file dirname $output]
set handle [open $output.part w]
puts $handle "* generated by layout/merge.tcl from $input, MOS fingers merged"
set devices 0
foreach entry $order {
    lassign $entry kind item
    if {$kind eq "line"} {
        puts $handle $item
        continue
    }
    set merged $group($item)
    set words [list [dict get $merged name] [dict get $merged drain] [dict get $merged gate] \
        [dict get $merged source] [dict get $merged bulk] [dict get $merged model]]
    set count [dict get $merged m]
    lappend words w=[scaled [dict get $merged w] 1e-6 u] l=[scaled [dict get $merged l] 1e-6 u]
    foreach key {ad as} { lappend words $key=[scaled [expr {[dict get $merged $key] / $count}] 1e-12 p] }
    foreach key {pd ps} { lappend words $key=[scaled [expr {[dict get $merged $key] / $count}] 1e-6 u] }
    lappend words m=$count
    puts $handle [join [concat $words [dict get $merged rest]] " "]
    incr devices
}
close $handle
file rename -force $output.part $output
progress "$fingers MOS fingers in $input became $devices devices in $output"
progress "$split coupling capacitors under [format %g [expr {$coupling_floor * 1e15}]] fF were split to $ground"

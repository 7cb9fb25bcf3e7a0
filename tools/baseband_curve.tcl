#!/usr/bin/env tclsh
# ============================================================================
# baseband_curve.tcl  Gm against the baseband's impedance, for the datasheet
# ============================================================================

# Usage: tclsh tools/baseband_curve.tcl [--label TEXT] [--datasheet FILE]
#            OUT_FOLDER RUN_FOLDER...
# Reads the rbb bench's runs at typical (gm_ms from function_gm.tcl, one run
# for each rbb) and the psrr bench's Gm at 510 MHz at typical, the static
# Gm of the ac bench's circuit, from the run folders. Writes
# gm_baseband.png to OUT_FOLDER with gnuplot, and prints each point and the
# baseband impedance up to which Gm stays within 1 dB of the static Gm. With
# --datasheet, a sentence giving that impedance replaces the lines between
# the baseband markers of FILE.

source [file join [file dirname [file normalize [info script]]] doc_tables.tcl]

namespace eval baseband {
    variable capacitance 50e-12
    variable beat_hz     10e6
}

# Magnitude of rbb in parallel with the baseband capacitance at the beat
proc baseband::impedance {rbb} {
    variable capacitance
    variable beat_hz
    set susceptance [expr {2 * acos(-1) * $beat_hz * $capacitance}]
    return [expr {1.0 / hypot(1.0 / $rbb, $susceptance)}]
}

# The value of a figure printed as "name = number" in a log, or an error
proc baseband::figure {path name} {
    if {![file exists $path]} {error "no log at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> found]} {set value $found}
    }
    if {$value eq ""} {error "$path holds no $name"}
    if {![string is double -strict $value] || $value != $value || $value <= 0} {
        error "$path: $name is not a positive number: $value"
    }
    return $value
}

# Points {impedance rbb gm_ms} of the rbb runs at typical, by impedance, and
# the static Gm at 510 MHz of the psrr runs at typical
proc baseband::read_runs {folders} {
    set points {}
    set references {}
    foreach run $folders {
        if {![file isdirectory [file join $run spec]]} {error "no bench runs in $run"}
        foreach place [glob -nocomplain -types d -directory [file join $run spec rbb] typical*] {
            if {![regexp {^typical_rbb_([-+0-9.eE]+)$} [file tail $place] -> rbb]} {
                error "$place: not a run at typical with one rbb"
            }
            set gm [figure [file join $place post.log] gm_ms]
            lappend points [list [impedance $rbb] $rbb $gm]
        }
        foreach place [glob -nocomplain -types d -directory [file join $run spec psrr] typical*] {
            lappend references [figure [file join $place run.log] gm_510mhz_ms]
        }
    }
    if {[llength $points] < 2} {error "[llength $points] rbb runs at typical, expected two or more"}
    if {[llength $references] == 0} {error "no psrr run at typical for the static Gm"}
    set least [tcl::mathfunc::min {*}$references]
    set most [tcl::mathfunc::max {*}$references]
    if {$most > 1.001 * $least} {error "the psrr runs disagree on the static Gm: $least to $most mS"}
    return [list [lsort -real -index 0 $points] $least]
}

# The impedance at which Gm first leaves the band of 1 dB about the static
# Gm, interpolated in dB against the logarithm of the impedance. "< Z" when
# the first point is already outside, "> Z" when the last is still inside.
proc baseband::limit {points reference} {
    set band 1.0
    set previous {}
    foreach point $points {
        lassign $point impedance rbb gm
        set offset [expr {20 * log10($gm / $reference)}]
        if {abs($offset) > $band} {
            if {$previous eq ""} {return [format "< %.4g" $impedance]}
            lassign $previous z0 d0
            set edge [expr {$offset < 0 ? -$band : $band}]
            set fraction [expr {($edge - $d0) / ($offset - $d0)}]
            return [expr {pow(10, log10($z0) + $fraction * (log10($impedance) - log10($z0)))}]
        }
        set previous [list $impedance $offset]
    }
    return [format "> %.4g" [lindex $points end 0]]
}

# Datasheet sentence on the limit and the previous fixture's point
proc baseband::sentence {points reference edge label} {
    set text [format "In %s, Gm stays within 1 dB of the static Gm at 510 MHz, %.4g mS," $label $reference]
    if {[string is double -strict $edge]} {
        append text [format " for baseband impedances up to %.3g ohm at the 10 MHz beat." $edge]
    } elseif {[string index $edge 0] eq ">"} {
        append text " over the whole sweep, up to [string range $edge 2 end] ohm at the 10 MHz beat."
    } else {
        set text [format "In %s, Gm is more than 1 dB off the static Gm at 510 MHz, %.4g mS, at every baseband impedance of the sweep, from %s ohm at the 10 MHz beat." \
            $label $reference [string range $edge 2 end]]
    }
    foreach point $points {
        lassign $point impedance rbb gm
        if {$rbb == 1000} {
            append text [format " The previous fixture, 1 kohm and 50 pF per node (%.3g ohm), gives %.4g mS." $impedance $gm]
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

proc baseband::main {arguments} {
    set label ""
    set sheet ""
    while {[lindex $arguments 0] in {--label --datasheet}} {
        if {[lindex $arguments 0] eq "--label"} {
            set label [lindex $arguments 1]
        } else {
            set sheet [lindex $arguments 1]
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {error "usage: baseband_curve.tcl \[--label TEXT\] \[--datasheet FILE\] OUT_FOLDER RUN_FOLDER..."}
    set out [lindex $arguments 0]
    set runs [lrange $arguments 1 end]
    if {$label eq ""} {set label "signoff sim runs in [join $runs {, }]"}
    if {[auto_execok gnuplot] eq ""} {error "gnuplot is not on PATH"}

    lassign [read_runs $runs] points reference
    set edge [limit $points $reference]
    foreach point $points {
        lassign $point impedance rbb gm
        puts [format "baseband_curve: rbb %g ohm, |Z| %.4g ohm, Gm %.4g mS, %+.2f dB" \
            $rbb $impedance $gm [expr {20 * log10($gm / $reference)}]]
    }
    puts [format "baseband_curve: static Gm at 510 MHz %.4g mS; within 1 dB up to |Z| %s ohm" \
        $reference [expr {[string is double -strict $edge] ? [format %.3g $edge] : $edge}]]

    file mkdir $out
    set work [file join $out gm_baseband_data]
    file delete -force $work
    file mkdir $work
    set handle [open [file join $work points.txt] w]
    foreach point $points {puts $handle [join $point " "]}
    close $handle
    set low [expr {$reference * pow(10, -1 / 20.0)}]
    set script [file join $work curve.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 640,400 font 'Sans,10'
set output '[file join $out gm_baseband.png]'
set grid
set key bottom left
set label 1 'tools/baseband_curve.tcl, $label' at graph 1, graph -0.22 right font 'Sans,7' noenhanced
set bmargin 6
set title 'Gm through the switching mixer against the baseband impedance, typical'
set xlabel 'Baseband impedance at the 10 MHz beat, |rbb || 50 pF| (ohm)' noenhanced
set ylabel 'Gm (mS)'
set logscale x
set yrange \[0:*\]
plot '[file join $work points.txt]' using 1:3 with linespoints lw 2 pt 7 lc rgb '#1f4e9c' title 'function bench, 510 MHz tone', \\
     $reference with lines dt 2 lc rgb 'black' title 'ac Gm at 510 MHz', \\
     $low with lines dt 3 lw 2 lc rgb '#c0392b' title '1 dB below'
"
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {error "gnuplot: $message"}
    file delete -force $work
    if {![file exists [file join $out gm_baseband.png]]} {error "gnuplot wrote no gm_baseband.png"}
    puts "baseband_curve: wrote [file join $out gm_baseband.png]"

    if {$sheet ne ""} {
        set text [sentence $points $reference $edge $label]
        doc::place $sheet baseband ".. baseband begin" "\n\n" ".. baseband end" "[wrap $text]\n"
        puts "baseband_curve: wrote the limit into $sheet"
    }
}

# Lines of at most 76 characters
proc baseband::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {baseband::main $argv} message]} {
        puts stderr "baseband_curve: $message"
        exit 1
    }
}

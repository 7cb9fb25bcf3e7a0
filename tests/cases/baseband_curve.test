# ============================================================================
# baseband_curve.test  known answers for the baseband-impedance curve
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. tools baseband_curve.tcl]

# rbb runs of the given {rbb gm_ms} pairs and psrr runs of the given Gm
proc fake_run {name points references} {
    set run [makeDirectory $name]
    foreach {rbb gm} $points {
        set folder [file join $run spec rbb typical_rbb_$rbb]
        file mkdir $folder
        set handle [open [file join $folder post.log] w]
        puts $handle "gm_ms = $gm\npower_mw = 7.000"
        close $handle
    }
    set index 0
    foreach gm $references {
        set folder [file join $run spec psrr typical_rbb_$index]
        file mkdir $folder
        set handle [open [file join $folder run.log] w]
        puts $handle "gm_500mhz_ms = 51.0\ngm_510mhz_ms = $gm"
        close $handle
        incr index
    }
    return $run
}

test impedance-known {1 kohm with 50 pF at 10 MHz is 303.3 ohm, 3 ohm stays 3 ohm} -body {
    list [format %.2f [baseband::impedance 1000]] [format %.4f [baseband::impedance 3]]
} -result {303.31 2.9999}

test limit-interpolated {0 dB, -0.5 dB and -2.5 dB at 10, 100 and 1000 ohm cross -1 dB at 177.8 ohm} -body {
    set points [list [list 10 10 50.0] [list 100 100 [expr {50 * pow(10, -0.5 / 20)}]] \
        [list 1000 1000 [expr {50 * pow(10, -2.5 / 20)}]]]
    format %.1f [baseband::limit $points 50.0]
} -result 177.8

test limit-above {a point 2 dB above the static Gm leaves the band too} -body {
    set points [list [list 10 10 50.0] [list 100 100 [expr {50 * pow(10, 2.0 / 20)}]]]
    format %.2f [baseband::limit $points 50.0]
} -result 31.62

test limit-inside {a curve that stays within 1 dB gives its last impedance as a bound} -body {
    baseband::limit [list [list 10 10 50.0] [list 300 1000 46.0]] 50.0
} -result {> 300}

test limit-outside {a curve that starts outside gives its first impedance as a bound} -body {
    baseband::limit [list [list 10 10 40.0] [list 300 1000 30.0]] 50.0
} -result {< 10}

test runs-read {points are sorted by impedance and the static Gm is read} -setup {
    set run [fake_run run {1000.0 24.4 3.0 49.0 100.0 40.0} {50.5}]
} -body {
    lassign [baseband::read_runs [list $run]] points reference
    list [lmap point $points {lindex $point 1}] [lmap point $points {lindex $point 2}] $reference
} -cleanup {
    removeDirectory run
} -result {{3.0 100.0 1000.0} {49.0 40.0 24.4} 50.5}

test runs-two-folders {the static Gm may come from a second run folder} -setup {
    set run [fake_run run {1000.0 24.4 3.0 49.0} {}]
    set reference [fake_run reference {} {50.5}]
} -body {
    lindex [baseband::read_runs [list $run $reference]] 1
} -cleanup {
    removeDirectory run
    removeDirectory reference
} -result 50.5

test runs-no-reference {no psrr run fails} -setup {
    set run [fake_run run {1000.0 24.4 3.0 49.0} {}]
} -body {
    baseband::read_runs [list $run]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {no psrr run*}

test runs-disagree {psrr runs that disagree fail} -setup {
    set run [fake_run run {1000.0 24.4 3.0 49.0} {50.5 51.5}]
} -body {
    baseband::read_runs [list $run]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*disagree*}

test runs-garbled {a Gm that is not a number fails} -setup {
    set run [fake_run run {1000.0 nan 3.0 49.0} {50.5}]
} -body {
    baseband::read_runs [list $run]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*gm_ms is not a positive number*}

test runs-missing-log {a run whose post script wrote nothing fails} -setup {
    set run [fake_run run {1000.0 24.4 3.0 49.0} {50.5}]
    file delete [file join $run spec rbb typical_rbb_3.0 post.log]
} -body {
    baseband::read_runs [list $run]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {no log at*}

test runs-missing-folder {a folder with no runs fails} -body {
    baseband::read_runs /nonexistent/run
} -returnCodes error -match glob -result {no bench runs*}

test sentence-limit {the sentence gives the limit and the previous fixture's point} -body {
    set points [list [list 3.0 3.0 49.0] [list 303.31 1000.0 24.4]]
    baseband::sentence $points 50.52 20.4 "the run X"
} -result {In the run X, Gm stays within 1 dB of the static Gm at 510 MHz, 50.52 mS, for baseband impedances up to 20.4 ohm at the 10 MHz beat. The previous fixture, 1 kohm and 50 pF per node (303 ohm), gives 24.4 mS.}

test sentence-bounds {a limit beyond either end of the sweep is said so} -body {
    set points [list [list 3.0 3.0 49.0] [list 95.4 100.0 48.0]]
    list [baseband::sentence $points 50.0 "> 95.4" "run A"] [baseband::sentence $points 60.0 "< 3" "run B"]
} -result {{In run A, Gm stays within 1 dB of the static Gm at 510 MHz, 50 mS, over the whole sweep, up to 95.4 ohm at the 10 MHz beat.} {In run B, Gm is more than 1 dB off the static Gm at 510 MHz, 60 mS, at every baseband impedance of the sweep, from 3 ohm at the 10 MHz beat.}}

test wrap-lines {wrapped lines hold every word and stay within 76 characters} -body {
    set text [string repeat "word " 40]
    set wrapped [baseband::wrap [string trim $text]]
    list [expr {[tcl::mathfunc::max {*}[lmap line [split $wrapped \n] {string length $line}]] <= 76}] \
        [expr {[join [split $wrapped \n] " "] eq [string trim $text]}]
} -result {1 1}

cleanupTests

# ============================================================================
# tone.test  known answers for the tone measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. benches post tone.tcl]

# Synthetic tone
# A tone of the given frequency whose amplitude follows the envelope
# procedure, sampled every step from 0 to stop.
proc synthetic {frequency step stop envelope} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr {[$envelope $t] * sin(2 * acos(-1) * $frequency * $t + 0.3)}]
    }
    return [list $times $values]
}

proc flat {t} {return 2.5e-3}
proc rising {t} {
    # off until 100 ns, full amplitude from 700 ns on
    if {$t < 100e-9} {return 0.0}
    if {$t > 700e-9} {return 1.0}
    return [expr {($t - 100e-9) / 600e-9}]
}
proc falling {t} {
    # twice the final amplitude until 400 ns, then final
    if {$t < 400e-9} {return 2.0}
    return 1.0
}
proc settling {t} {
    # 2 dB low until 500 ns, 0.5 dB low until 900 ns
    if {$t < 500e-9} {return [expr {pow(10, -2 / 20.0)}]}
    if {$t < 900e-9} {return [expr {pow(10, -0.5 / 20.0)}]}
    return 1.0
}

# Amplitude
test amplitude-flat {a flat tone reads its own amplitude} -body {
    lassign [synthetic 200e6 25e-12 100e-9 flat] times values
    format %.4e [tone::amplitude $times $values 200e6 20e-9 70e-9]
} -result 2.5000e-03

test amplitude-other-bin {a 10 MHz bin over whole periods rejects a 200 MHz tone} -body {
    lassign [synthetic 200e6 25e-12 300e-9 flat] times values
    expr {[tone::amplitude $times $values 10e6 0 200e-9] < 1e-6}
} -result 1

test amplitude-uneven {uneven steps still give the amplitude} -body {
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < 60e-9} {
        lappend times $t
        lappend values [expr {3.0 * cos(2 * acos(-1) * 100e6 * $t)}]
        set t [expr {$t + (($k % 3) + 1) * 10e-12}]
        incr k
    }
    format %.3f [tone::amplitude $times $values 100e6 10e-9 50e-9]
} -result 3.000

test amplitude-outside {a window past the data is an error} -body {
    lassign [synthetic 200e6 25e-12 100e-9 flat] times values
    tone::amplitude $times $values 200e6 50e-9 150e-9
} -returnCodes error -match glob -result {*outside the data*}

# Settling
test settle-ramp {a ramp from 100 ns to 700 ns settles 535 ns after the edge} -body {
    # 1 dB below final is 0.891, reached at 100 + 0.891 * 600 = 634.6 ns, so
    # the last period outside the band ends at 635 ns, 535 ns after the edge.
    lassign [synthetic 200e6 25e-12 3e-6 rising] times values
    set t [tone::settle_time $times $values 200e6 100e-9 1.0]
    expr {abs($t - 535e-9) < 5.1e-9}
} -result 1

test settle-from-above {an amplitude that falls to final counts too} -body {
    lassign [synthetic 200e6 25e-12 2e-6 falling] times values
    format %.0f [expr {[tone::settle_time $times $values 200e6 0 1.0] * 1e9}]
} -result 400

test settle-band {a step that stays within the band is settled} -body {
    lassign [synthetic 200e6 25e-12 2e-6 settling] times values
    format %.0f [expr {[tone::settle_time $times $values 200e6 0 1.0] * 1e9}]
} -result 500

proc slow_tail {t} {
    # rises as 1 - 0.32 exp(-t / 1 us); 1.09 dB below final at 1 us
    return [expr {1.0 - 0.32 * exp(-$t / 1e-6)}]
}

test settle-slow-tail {a tail still rising by 0.25 dB over the last microsecond is not settled} -body {
    # The last ten periods of a 3 us run spread by only 0.01 dB
    lassign [synthetic 200e6 25e-12 3e-6 slow_tail] times values
    tone::settle_time $times $values 200e6 0 1.0
} -returnCodes error -match glob -result {the gain moves by 0.2* dB over the last 1 us*}

test settle-short {a run that ends too soon is an error} -body {
    lassign [synthetic 200e6 25e-12 50e-9 flat] times values
    tone::settle_time $times $values 200e6 0 1.0
} -returnCodes error -match glob -result {*periods after the edge*}

# Rising edges
# en low, up at 100 ns, down at 1.3 us and up again at 1.5 us, 100 ps edges
proc enable {t} {
    set level 1.2
    foreach {start rise} {100e-9 1 1.3e-6 -1 1.5e-6 1} {
        if {$t >= $start} {set on [expr {$rise > 0}]; set from $start}
    }
    if {![info exists on]} {return 0.0}
    set ramp [expr {min(1.0, ($t - $from) / 100e-12)}]
    return [expr {$level * ($on ? $ramp : 1.0 - $ramp)}]
}

proc samples {procedure stop step} {
    set times {}
    set values {}
    for {set k 0} {$k <= int(round($stop / $step))} {incr k} {
        lappend times [expr {$k * $step}]
        lappend values [$procedure [expr {$k * $step}]]
    }
    return [list $times $values]
}

test edge-second {the second rising edge is taken, not the first or the falling one} -body {
    lassign [samples enable 2e-6 25e-12] times values
    format %.2f [expr {1e9 * [tone::last_rising_edge $times $values]}]
} -result 1500.05

test edge-single {a single edge at 100 ns reads at its middle} -body {
    lassign [samples enable 1e-6 25e-12] times values
    format %.2f [expr {1e9 * [tone::last_rising_edge $times $values]}]
} -result 100.05

test edge-none {a signal that stays low has no edge} -body {
    tone::last_rising_edge {0 1e-9 2e-9} {0 0 0}
} -returnCodes error -match glob -result {*never rises*}

test edge-high {a signal that starts high and only falls has no rising edge} -body {
    tone::last_rising_edge {0 1e-9 2e-9 3e-9} {1.2 1.2 0 0}
} -returnCodes error -match glob -result {no rising edge*}

# Tables
test table-garbled {a row with text is an error} -setup {
    set path [makeFile "time x\n0 1\n1e-9 oops\n2e-9 3\n" garbled.dat]
} -body {
    tone::read_table $path
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result {*not a number*}

test table-missing {a missing table is an error} -body {
    tone::read_table /nonexistent/wake.dat
} -returnCodes error -match glob -result {no table*}

test table-short-row {a row with a value missing is an error} -setup {
    set path [makeFile "time x y\n0 1 2\n1e-9 2\n2e-9 3 4\n" short.dat]
} -body {
    tone::read_table $path
} -cleanup {
    removeFile short.dat
} -returnCodes error -match glob -result {*expected 3*}

cleanupTests

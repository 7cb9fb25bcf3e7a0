# ============================================================================
# post_scripts.test  known answers for the bench post-processing scripts
# ============================================================================

package require tcltest
namespace import ::tcltest::*
set post [file join [file dirname [file normalize [info script]]] .. .. benches post]

# Write a table of the given columns, each a procedure of time named as its
# column or given as {column procedure}
proc write_table {name stop step columns} {
    set text "time [join [lmap column $columns {lindex $column 0}] { }]\n"
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set row [list [format %.6e $t]]
        foreach column $columns {
            set procedure [lindex $column end]
            lappend row [format %.9e [$procedure $t]]
        }
        append text [join $row " "] \n
    }
    return [makeFile $text $name]
}

set pi [expr {acos(-1)}]
proc baseband {t} {expr {1.0e-3 * sin(2 * $::pi * 10e6 * $t + 0.2)}}
proc input {t}    {expr {10e-3 * sin(2 * $::pi * 510e6 * $t)}}
proc power {t}    {expr {6.0e-3 + 1e-3 * sin(2 * $::pi * 500e6 * $t)}}
proc output {t} {
    # 200 MHz tone at full amplitude from 400 ns
    set amplitude [expr {$t < 400e-9 ? 0.2 : 1.0}]
    expr {$amplitude * 1e-3 * sin(2 * $::pi * 200e6 * $t)}
}

# function_gm.tcl
# 1 mA at the beat is pi / sqrt(2) * 1 mA of RF current, over 2 * 10 mV.
test function-known {a known beat and input give 111.07 mS and 6 mW} -setup {
    set path [write_table function.dat 600e-9 10e-12 {baseband input power}]
} -body {
    exec tclsh [file join $post function_gm.tcl] $path
} -cleanup {
    removeFile function.dat
} -result "gm_ms = 111.072\npower_mw = 6.000"

test function-missing-column {a table without the power column fails} -setup {
    set path [write_table function.dat 600e-9 10e-12 {baseband input}]
} -body {
    exec tclsh [file join $post function_gm.tcl] $path
} -cleanup {
    removeFile function.dat
} -returnCodes error -match glob -result {*no column power*}

test function-short-run {a run that stops before the window fails} -setup {
    set path [write_table function.dat 300e-9 10e-12 {baseband input power}]
} -body {
    exec tclsh [file join $post function_gm.tcl] $path
} -cleanup {
    removeFile function.dat
} -returnCodes error -match glob -result {*outside the data*}

# wake_settle.tcl
# en rises at 100 ns in 100 ps
proc enable {t} {expr {1.2 * min(1.0, max(0.0, ($t - 100e-9) / 100e-12))}}

test wake-known {a tone that reaches full amplitude at 400 ns settles 300 ns after the 100 ns edge} -setup {
    set path [write_table wake.dat 1.5e-6 25e-12 {enable output}]
} -body {
    exec tclsh [file join $post wake_settle.tcl] $path
} -cleanup {
    removeFile wake.dat
} -result "edge_ns = 100.05\nsettle_ns = 300.0"

# en up at 100 ns, down from 1.3 to 1.5 us; the tone drops with it and
# reaches full amplitude again at 2.2 us
proc enable_twice {t} {
    if {$t >= 1.3e-6 && $t < 1.5e-6} {return 0.0}
    if {$t >= 1.5e-6} {return [expr {1.2 * min(1.0, ($t - 1.5e-6) / 100e-12)}]}
    enable $t
}
proc output_twice {t} {
    set amplitude [expr {$t < 400e-9 || ($t >= 1.3e-6 && $t < 2.2e-6) ? 0.2 : 1.0}]
    expr {$amplitude * 1e-3 * sin(2 * $::pi * 200e6 * $t)}
}

test wake-second-edge {a second wake is timed from the second rising edge, 700 ns} -setup {
    set path [write_table wake.dat 3.5e-6 25e-12 {{enable enable_twice} {output output_twice}}]
} -body {
    exec tclsh [file join $post wake_settle.tcl] $path
} -cleanup {
    removeFile wake.dat
} -result "edge_ns = 1500.05\nsettle_ns = 700.0"

test wake-no-enable {a table without the enable column fails} -setup {
    set path [write_table wake.dat 1.5e-6 25e-12 {output}]
} -body {
    exec tclsh [file join $post wake_settle.tcl] $path
} -cleanup {
    removeFile wake.dat
} -returnCodes error -match glob -result {*no column enable*}

# Amplitude still rising by 0.3 dB over the last 50 ns of a 1.5 us run
proc creeping {t} {
    set gain [expr {$t < 1.45e-6 ? 1.0 : pow(10, 0.3 * ($t - 1.45e-6) / 50e-9 / 20.0)}]
    expr {$gain * 1e-3 * sin(2 * $::pi * 200e6 * $t)}
}

test wake-not-settled {a tone whose last ten periods spread by 0.3 dB fails} -setup {
    rename output settled
    rename creeping output
    set path [write_table wake.dat 1.5e-6 25e-12 {enable output}]
} -body {
    exec tclsh [file join $post wake_settle.tcl] $path
} -cleanup {
    rename output creeping
    rename settled output
    removeFile wake.dat
} -returnCodes error -match glob -result {*spread by 0.2* dB, more than 0.1 dB*}

test wake-missing {no table fails} -body {
    exec tclsh [file join $post wake_settle.tcl] /nonexistent/wake.dat
} -returnCodes error -match glob -result {*no table*}

cleanupTests

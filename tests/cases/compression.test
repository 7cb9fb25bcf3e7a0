# ============================================================================
# compression.test  known answers for the p1db bench's post script
# ============================================================================

package require tcltest
namespace import ::tcltest::*
set post [file join [file dirname [file normalize [info script]]] .. .. benches post compression.tcl]

proc write_table {name stop step columns} {
    set text "time [join $columns { }]\n"
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set row [list [format %.6e $t]]
        foreach column $columns {lappend row [format %.9e [$column $t]]}
        append text [join $row " "] \n
    }
    return [makeFile $text $name]
}

# 0.2 V at the source, half of it at the pin, and 0.1 S times a cubic of the
# pin voltage with c3 = -4 / V^2. The fundamental is 0.1 (0.1 - 0.003) A, so
# 48.5 mS per volt of source and per two volts at the pin. The output is
# 0.9 of that before 1 us, a drift of 0.915 dB.
set pi [expr {acos(-1)}]
proc source {t} {expr {0.2 * sin(2 * $::pi * 500e6 * $t)}}
proc input {t}  {expr {0.5 * [source $t]}}
proc output {t} {
    set x [input $t]
    set scale [expr {$t < 1e-6 ? 0.9 : 1.0}]
    expr {$scale * 0.1 * ($x - 4.0 * $x * $x * $x)}
}
proc flat_output {t} {
    set x [input $t]
    expr {0.1 * ($x - 4.0 * $x * $x * $x)}
}

test compression-known {a known cubic reads 48.5 mS at -10 dBm with a 0.915 dB drift} -setup {
    set path [write_table compression.dat 1.2e-6 40e-12 {output input source}]
} -body {
    exec tclsh $post $path
} -cleanup {
    removeFile compression.dat
} -result "source_dbm = -10.000\ngain_ms = 48.5000\ngm_pin_ms = 48.5000\ndrift_db = 0.9151"

test compression-settled {an output that does not change has no drift} -setup {
    rename output cubic
    rename flat_output output
    set path [write_table compression.dat 1.2e-6 40e-12 {output input source}]
} -body {
    regexp {drift_db = (\S+)} [exec tclsh $post $path] -> drift
    expr {abs($drift) < 1e-4}
} -cleanup {
    removeFile compression.dat
    rename output flat_output
    rename cubic output
} -result 1

test compression-missing-column {a table without the source column fails} -setup {
    set path [write_table compression.dat 1.2e-6 40e-12 {output input}]
} -body {
    exec tclsh $post $path
} -cleanup {
    removeFile compression.dat
} -returnCodes error -match glob -result {*no column source*}

test compression-short-run {a run that stops before 1.2 us fails} -setup {
    set path [write_table compression.dat 1.1e-6 40e-12 {output input source}]
} -body {
    exec tclsh $post $path
} -cleanup {
    removeFile compression.dat
} -returnCodes error -match glob -result {*outside the data*}

test compression-garbled {a row with text fails} -setup {
    set path [makeFile "time output input source\n0 0 0 0\n1e-9 1e-3 oops 2e-3\n2e-9 0 0 0\n" compression.dat]
} -body {
    exec tclsh $post $path
} -cleanup {
    removeFile compression.dat
} -returnCodes error -match glob -result {*not a number*}

test compression-missing {no table fails} -body {
    exec tclsh $post /nonexistent/compression.dat
} -returnCodes error -match glob -result {*no table*}

cleanupTests

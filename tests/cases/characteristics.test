# ============================================================================
# characteristics.test  known answers for the characteristics table
# ============================================================================

package require tcltest
namespace import ::tcltest::*
set tool [file join [file dirname [file normalize [info script]]] .. .. tools characteristics.tcl]

# A run folder of ports and psrr runs at the three corners, each corner's
# figures offset by its index so that a mixed-up corner shows
proc fake_run {name} {
    set run [makeDirectory $name]
    set index 0
    foreach corner {typical slow fast} {
        set ports [file join $run spec ports $corner]
        file mkdir $ports
        set text "rfin_dc_v = 3.0e-01\n"
        foreach pin {rfin outp outn} {
            foreach f {100mhz 500mhz 1ghz} {
                append text "${pin}_r_${f}_ohm   =  [expr {200 + $index}]\n"
                append text "${pin}_c_${f}_ff   =  [expr {1500 + 100 * $index}]\n"
            }
        }
        append text "isolation_p_db = -3.2e+01\nisolation_n_db = -3.0e+01\n"
        set handle [open [file join $ports run.log] w]
        puts -nonewline $handle $text
        close $handle
        set psrr [file join $run spec psrr $corner]
        file mkdir $psrr
        set handle [open [file join $psrr run.log] w]
        puts $handle "gm_500mhz_ms = [expr {50 + $index}]\npsrr_1mhz_db  =  -3.5e+01\npsrr_100mhz_db  =  -1.4e+01"
        close $handle
        incr index
    }
    return $run
}

# p1db runs at one corner: power, gain and drift of each
proc fake_sweep {run corner sweep} {
    foreach {dbm gain drift} $sweep {
        set folder [file join $run spec p1db ${corner}_amp_$dbm]
        file mkdir $folder
        set handle [open [file join $folder post.log] w]
        puts $handle "source_dbm = $dbm\ngain_ms = $gain\ngm_pin_ms = $gain\ndrift_db = $drift"
        close $handle
    }
}

# Flat to -10 dBm, then 0.5 dB down per dB: 1 dB down at -8 dBm
set falling [list -30 50 0.01 -10 50 -0.02 -6 [expr {50 * pow(10, -2 / 20.0)}] 0.05 -2 30 0.3]

proc row {table label} {
    foreach line [split $table \n] {
        if {[string match "*\"$label\"*" $line]} {return [string trim $line]}
    }
    return "no row $label"
}

test p1db-interpolated {the gain 1 dB below the weakest tone's is found at -8 dBm} -setup {
    set run [fake_run run]
    foreach corner {typical slow fast} {fake_sweep $run $corner $falling}
} -body {
    set table [exec tclsh $tool $run]
    list [row $table "Input 1 dB compression, 500 MHz"] [row $table "Gain drift between p1db windows, largest"]
} -cleanup {
    removeDirectory run
} -result [list {"Input 1 dB compression, 500 MHz", "dBm", "-8", "-8", "-8", "p1db"} \
                {"Gain drift between p1db windows, largest", "dB", "0.05", "0.05", "0.05", "p1db"}]

test p1db-beyond {a sweep that never compresses by 1 dB says so} -setup {
    set run [fake_run run]
    foreach corner {typical slow} {fake_sweep $run $corner $falling}
    fake_sweep $run fast {-30 50 0 -20 49.5 0 -10 49 0}
} -body {
    row [exec tclsh $tool $run] "Input 1 dB compression, 500 MHz"
} -cleanup {
    removeDirectory run
} -result {"Input 1 dB compression, 500 MHz", "dBm", "-8", "-8", "> -10", "p1db"}

test corners-and-scale {each corner's figure lands in its column, scaled to the unit} -setup {
    set run [fake_run run]
    foreach corner {typical slow fast} {fake_sweep $run $corner $falling}
} -body {
    set table [exec tclsh $tool $run]
    list [row $table "outn pin capacitance, 0.5 GHz"] [row $table "Gm at 500 MHz"]
} -cleanup {
    removeDirectory run
} -result [list {"outn pin capacitance, 0.5 GHz", "pF", "1.5", "1.6", "1.7", "ports"} \
                {"Gm at 500 MHz", "mS", "50", "51", "52", "psrr"}]

test two-runs {the p1db runs may come from a second run folder} -setup {
    set run [fake_run run]
    set sweep [makeDirectory sweep]
    foreach corner {typical slow fast} {fake_sweep $sweep $corner $falling}
} -body {
    row [exec tclsh $tool $run $sweep] "Input 1 dB compression, 500 MHz"
} -cleanup {
    removeDirectory run
    removeDirectory sweep
} -result {"Input 1 dB compression, 500 MHz", "dBm", "-8", "-8", "-8", "p1db"}

test missing-figure {a run that printed no figure fails} -setup {
    set run [fake_run run]
    foreach corner {typical slow fast} {fake_sweep $run $corner $falling}
    set handle [open [file join $run spec psrr slow run.log] w]
    puts $handle "gm_500mhz_ms = 41\npsrr_1mhz_db = -31"
    close $handle
} -body {
    exec tclsh $tool $run
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*psrr slow printed no psrr_100mhz_db*}

test garbled-figure {a figure that is not a number fails} -setup {
    set run [fake_run run]
    foreach corner {typical slow fast} {fake_sweep $run $corner $falling}
    set handle [open [file join $run spec p1db typical_amp_-6 post.log] w]
    puts $handle "source_dbm = -6\ngain_ms = nan\ndrift_db = 0"
    close $handle
} -body {
    exec tclsh $tool $run
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*gain_ms is not a number*}

test missing-corner {a corner with no run fails} -setup {
    set run [fake_run run]
    foreach corner {typical slow fast} {fake_sweep $run $corner $falling}
    file delete -force [file join $run spec ports fast]
} -body {
    exec tclsh $tool $run
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*ports has 0 runs at fast*}

test short-sweep {fewer than three amplitudes fail} -setup {
    set run [fake_run run]
    foreach corner {typical slow} {fake_sweep $run $corner $falling}
    fake_sweep $run fast {-30 50 0 -6 40 0}
} -body {
    exec tclsh $tool $run
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*p1db has 2 runs at fast*}

test p1db-one-corner {a sweep declared at typical alone leaves the other corners not run} -setup {
    set run [fake_run run]
    fake_sweep $run typical $falling
} -body {
    row [exec tclsh $tool --p1db-corners typical $run] "Input 1 dB compression, 500 MHz"
} -cleanup {
    removeDirectory run
} -result {"Input 1 dB compression, 500 MHz", "dBm", "-8", "not run", "not run", "p1db"}

test p1db-declared-corner-missing {a declared corner without a sweep still fails} -setup {
    set run [fake_run run]
    fake_sweep $run typical $falling
} -body {
    exec tclsh $tool --p1db-corners typical,slow $run
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*p1db has 0 runs at slow*}

test missing-run {a folder with no runs fails} -body {
    exec tclsh $tool /nonexistent/run
} -returnCodes error -match glob -result {*no bench runs*}

test datasheet-table {the datasheet gets the table between its markers} -setup {
    set run [fake_run run]
    foreach corner {typical slow fast} {fake_sweep $run $corner $falling}
    set sheet [makeFile "Intro.\n\n.. characteristics begin: generated\n\nold table\n\n.. characteristics end\n\nAfter.\n" sheet.rst]
} -body {
    exec tclsh $tool --datasheet $sheet $run
    set handle [open $sheet]
    set text [read $handle]
    close $handle
    list [string match "*old table*" $text] [string match "*.. csv-table::*" $text] \
        [string match {*"Supply rejection, 100 MHz", "dB", "-14", "-14", "-14", "psrr"*} $text] \
        [string match "*.. characteristics end\n\nAfter.*" $text]
} -cleanup {
    removeDirectory run
    removeFile sheet.rst
} -result {0 1 1 1}

test datasheet-no-markers {a datasheet without the markers fails} -setup {
    set run [fake_run run]
    foreach corner {typical slow fast} {fake_sweep $run $corner $falling}
    set sheet [makeFile "Intro.\n" sheet.rst]
} -body {
    exec tclsh $tool --datasheet $sheet $run
} -cleanup {
    removeDirectory run
    removeFile sheet.rst
} -returnCodes error -match glob -result {*no characteristics markers*}

cleanupTests

#!/usr/bin/env tclsh
# ============================================================================
# characteristics.tcl  integration characteristics table from bench runs
# ============================================================================

# Usage: tclsh tools/characteristics.tcl [--datasheet FILE]
#            [--p1db-corners CORNERS] RUN_FOLDER...
# Reads the figures that the ports, psrr and p1db benches printed in each
# run's spec/BENCH/POINT/run.log and post.log, and writes a reStructuredText
# csv-table, between the characteristics markers of FILE or to standard
# output. signoff's values.csv holds only the figures of [[spec]] rows, and
# these benches have none. The 1 dB compression point is found across the
# amplitudes of the p1db runs at each corner. --p1db-corners names the
# corners that the p1db sweep ran at (all three by default); the others read
# "not run".

source [file join [file dirname [file normalize [info script]]] doc_tables.tcl]

proc fail {message} {
    puts stderr "characteristics: $message"
    exit 1
}

set corners {typical slow fast}

# Label, unit, bench, figure, scale
set rows {
    {"rfin DC level"                             V    ports  rfin_dc_v          1}
    {"rfin parallel resistance, 0.5 GHz"         ohm  ports  rfin_r_500mhz_ohm  1}
    {"rfin pin capacitance, 0.5 GHz"             pF   ports  rfin_c_500mhz_ff   1e-3}
    {"outp parallel resistance, 0.1 GHz"         ohm  ports  outp_r_100mhz_ohm  1}
    {"outp parallel resistance, 0.5 GHz"         ohm  ports  outp_r_500mhz_ohm  1}
    {"outp parallel resistance, 1 GHz"           ohm  ports  outp_r_1ghz_ohm    1}
    {"outp capacitance, 0.1 GHz"                 pF   ports  outp_c_100mhz_ff   1e-3}
    {"outp pin capacitance, 0.5 GHz"             pF   ports  outp_c_500mhz_ff   1e-3}
    {"outp capacitance, 1 GHz"                   pF   ports  outp_c_1ghz_ff     1e-3}
    {"outn parallel resistance, 0.1 GHz"         ohm  ports  outn_r_100mhz_ohm  1}
    {"outn parallel resistance, 0.5 GHz"         ohm  ports  outn_r_500mhz_ohm  1}
    {"outn parallel resistance, 1 GHz"           ohm  ports  outn_r_1ghz_ohm    1}
    {"outn capacitance, 0.1 GHz"                 pF   ports  outn_c_100mhz_ff   1e-3}
    {"outn pin capacitance, 0.5 GHz"             pF   ports  outn_c_500mhz_ff   1e-3}
    {"outn capacitance, 1 GHz"                   pF   ports  outn_c_1ghz_ff     1e-3}
    {"Reverse isolation outp to rfin, worst"     dB   ports  isolation_p_db     1}
    {"Reverse isolation outn to rfin, worst"     dB   ports  isolation_n_db     1}
    {"Input 1 dB compression, 500 MHz"           dBm  p1db   p1db_dbm           1}
    {"Gain drift between p1db windows, largest"  dB   p1db   drift_db           1}
    {"Gm at 500 MHz"                             mS   psrr   gm_500mhz_ms       1}
    {"Supply rejection, 1 MHz"                   dB   psrr   psrr_1mhz_db       1}
    {"Supply rejection, 100 MHz"                 dB   psrr   psrr_100mhz_db     1}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Figures printed as "name = number" in a log; the last one of a name wins.
# A value that is not a finite number is kept as text, and fails when used.
proc read_log {path} {
    set figures [dict create]
    if {![file exists $path]} {return $figures}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

# Every point of every bench in the runs: a list of {corner point figures}
# for each bench
proc read_runs {folders} {
    global corners
    set points [dict create]
    foreach run $folders {
        set spec [file join $run spec]
        if {![file isdirectory $spec]} {fail "no bench runs in $run"}
        foreach folder [lsort [glob -nocomplain -types d -directory $spec *]] {
            set bench [file tail $folder]
            foreach place [lsort [glob -nocomplain -types d -directory $folder *]] {
                set point [file tail $place]
                set corner [lindex [split $point _] 0]
                if {$corner ni $corners} {fail "$place: not a run at $corners"}
                if {[string match *sample* $point]} {fail "$place: a mismatch sample, expected none"}
                set figures [dict merge [read_log [file join $place run.log]] [read_log [file join $place post.log]]]
                dict lappend points $bench [list $corner $point $figures]
            }
        }
    }
    return $points
}

proc number {figures name where} {
    if {![dict exists $figures $name]} {fail "$where printed no $name"}
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$where: $name is not a number: $value"
    }
    return $value
}

# The one run of a bench at a corner
proc single {points bench corner} {
    if {![dict exists $points $bench]} {fail "no runs of bench $bench"}
    set found {}
    foreach entry [dict get $points $bench] {
        if {[lindex $entry 0] eq $corner} {lappend found $entry}
    }
    if {[llength $found] != 1} {fail "bench $bench has [llength $found] runs at $corner, expected one"}
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

# From the p1db runs at one corner: the available source power at which the
# gain has fallen 1 dB below that of the weakest tone, interpolated in dB,
# and the largest drift between the two windows of the runs up to the first
# one past that point. Returns {"> P" drift} when no run reaches it.
proc compression {points corner} {
    if {![dict exists $points p1db]} {fail "no runs of bench p1db"}
    set sweep {}
    foreach entry [dict get $points p1db] {
        lassign $entry at point figures
        if {$at ne $corner} continue
        set where "p1db $point"
        lappend sweep [list [number $figures source_dbm $where] \
            [expr {20 * log10([number $figures gain_ms $where])}] [number $figures drift_db $where]]
    }
    if {[llength $sweep] < 3} {fail "p1db has [llength $sweep] runs at $corner, expected three or more"}
    set sweep [lsort -real -index 0 $sweep]
    set target [expr {[lindex $sweep 0 1] - 1.0}]
    set drift 0.0
    foreach previous [lrange $sweep 0 end-1] entry [lrange $sweep 1 end] {
        lassign $previous p0 g0 d0
        lassign $entry p1 g1 d1
        set drift [expr {max($drift, abs($d0), abs($d1))}]
        if {$g1 < $target} {
            return [list [expr {$p0 + ($p1 - $p0) * ($g0 - $target) / ($g0 - $g1)}] $drift]
        }
    }
    return [list [format "> %.4g" [lindex $sweep end 0]] $drift]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

set target ""
set p1db_corners $corners
while {[lindex $argv 0] in {--datasheet --p1db-corners}} {
    if {[lindex $argv 0] eq "--datasheet"} {
        set target [lindex $argv 1]
    } else {
        set p1db_corners [split [lindex $argv 1] ,]
        foreach corner $p1db_corners {
            if {$corner ni $corners} {fail "--p1db-corners: no corner $corner"}
        }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 1} {fail "usage: characteristics.tcl \[--datasheet FILE\] \[--p1db-corners CORNERS\] RUN_FOLDER..."}
set points [read_runs $argv]

foreach corner $corners {
    if {$corner in $p1db_corners} {
        lassign [compression $points $corner] found($corner,p1db_dbm) found($corner,drift_db)
    } else {
        set found($corner,p1db_dbm) "not run"
        set found($corner,drift_db) "not run"
    }
}

set lines {}
foreach row $rows {
    lassign $row label unit bench name scale
    set cells {}
    foreach corner $corners {
        if {$bench eq "p1db"} {
            set value $found($corner,$name)
        } else {
            lassign [single $points $bench $corner] at point figures
            set value [expr {[number $figures $name "$bench $point"] * $scale}]
        }
        lappend cells [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
    }
    lappend lines [list $label $unit {*}$cells $bench]
}
set table [doc::csv_table {Characteristic Unit Typical Slow Fast Bench} $lines]

if {$target eq ""} {
    puts $table
} elseif {[catch {doc::place $target characteristics ".. characteristics begin" "\n\n" ".. characteristics end" $table} message]} {
    fail $message
}

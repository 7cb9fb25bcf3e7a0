#!/usr/bin/env tclsh
# ============================================================================
# model_table.tcl  model parameter table for the datasheet
# ============================================================================

# Usage: tclsh tools/model_table.tcl DATASHEET PARAMS_FOLDER
# Writes a reStructuredText csv-table of the parameters in
# PARAMS_FOLDER/{typical,slow,fast}.params between the parameter markers of
# DATASHEET.

source [file join [file dirname [file normalize [info script]]] doc_tables.tcl]

proc fail {message} {
    puts stderr "model_table: $message"
    exit 1
}

if {[llength $argv] != 2} {fail "usage: model_table.tcl DATASHEET PARAMS_FOLDER"}
lassign $argv sheet folder

# Display units
set units {
    gain_p        {mS       1e3}
    gain_n        {mS       1e3}
    delay_p       {ps       1e12}
    delay_n       {ps       1e12}
    f_high_pass_p {MHz      1e-6}
    f_high_pass_n {MHz      1e-6}
    f_low_pass_p  {GHz      1e-9}
    f_low_pass_n  {GHz      1e-9}
    cubic         {1/V^2    1}
    quintic       {1/V^4    1}
    noise_white   {nV/rtHz  1e9}
    noise_rise    {nV/rtHz  1e9}
    r_in          {ohm      1}
    c_in          {pF       1e12}
    i_on          {mA       1e3}
    i_off         {uA       1e6}
    wake_tau      {ns       1e9}
}

set corners {typical slow fast}
foreach corner $corners {
    set path [file join $folder $corner.params]
    if {![file exists $path]} {fail "no parameters at $path"}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            fail "$path: cannot read '$line'"
        }
        dict set values [lindex $line 0] $corner [lindex $line 1]
    }
    close $handle
}

set rows {}
dict for {name unit} $units {
    lassign $unit label factor
    set cells {}
    foreach corner $corners {
        if {![dict exists $values $name $corner]} {fail "$corner.params has no $name"}
        lappend cells [format %.4g [expr {[dict get $values $name $corner] * $factor}]]
    }
    lappend rows [list $name $label {*}$cells]
}
set table [doc::csv_table {Parameter Unit Typical Slow Fast} $rows]
if {[catch {doc::place $sheet parameter ".. parameters begin" "\n\n" ".. parameters end" $table} message]} {
    fail $message
}

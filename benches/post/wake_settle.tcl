#!/usr/bin/env tclsh
# ============================================================================
# wake_settle.tcl  wake-up settling time from the wake bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Bench timing
set tone_hz   200e6
set band_db   1.0

# Settling is counted from the last rising edge of en, so that a run which
# drops en and raises it again is timed from the second edge
if {[catch {
    set table [tone::read_table [tone::table_path $argv wake.dat]]
    lassign [tone::column $table enable] times enables
    lassign [tone::column $table output] times values
    set edge [tone::last_rising_edge $times $enables]
    set settle [tone::settle_time $times $values $tone_hz $edge $band_db]
} message]} {
    puts stderr "wake_settle: $message"
    exit 1
}
puts [format "edge_ns = %.2f" [expr {$edge * 1e9}]]
puts [format "settle_ns = %.1f" [expr {$settle * 1e9}]]

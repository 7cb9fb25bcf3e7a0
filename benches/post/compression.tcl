#!/usr/bin/env tclsh
# ============================================================================
# compression.tcl  gain at one tone amplitude from the p1db bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] tone.tcl]

# Tone and windows
# The gain is read over the last 200 ns of the run, and once more over the
# 200 ns before, so that a bias network still settling shows as a drift.
set rf_hz     500e6
set start_s   1.0e-6
set stop_s    1.2e-6
set early_s   0.8e-6

if {[catch {
    set table [tone::read_table [tone::table_path $argv compression.dat]]
    lassign [tone::column $table output] times output
    lassign [tone::column $table input] times input
    lassign [tone::column $table source] times source
    set emf  [tone::amplitude $times $source $rf_hz $start_s $stop_s]
    set pin  [tone::amplitude $times $input $rf_hz $start_s $stop_s]
    set late [tone::amplitude $times $output $rf_hz $start_s $stop_s]
    set early [tone::amplitude $times $output $rf_hz $early_s $start_s]
    if {$emf <= 0.0 || $pin <= 0.0} {error "no tone at the input"}
    if {$late <= 0.0 || $early <= 0.0} {error "no tone at the output"}
} message]} {
    puts stderr "compression: $message"
    exit 1
}

# Available power of the source, and the output current per volt of its EMF
puts [format "source_dbm = %.3f" [expr {10 * log10($emf * $emf / (8 * 50.0) / 1e-3)}]]
puts [format "gain_ms = %.4f" [expr {1e3 * $late / $emf}]]
puts [format "gm_pin_ms = %.4f" [expr {1e3 * $late / (2 * $pin)}]]
puts [format "drift_db = %.4f" [expr {20 * log10($late / $early)}]]

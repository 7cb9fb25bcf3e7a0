# ============================================================================
# tone.tcl  tone amplitudes from ngspice wrdata tables
# ============================================================================

namespace eval tone {}

# Table reader
# Expects wrdata written with wr_singlescale and wr_vecnames: a header line of
# names, then rows of numbers with time first. Anything else is an error.
proc tone::read_table {path} {
    if {![file exists $path]} {error "no table at $path"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {error "$path holds no data"}
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    set rows {}
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {error "$path: row of [llength $values] values, expected $columns"}
        foreach value $values {
            if {![string is double -strict $value]} {error "$path: not a number: $value"}
        }
        set time [lindex $values 0]
        if {$time < $previous} {error "$path: time runs backwards at $time"}
        set previous $time
        lappend rows $values
    }
    return [list $names $rows]
}

# Table path
# The one argument when given, else the named file in the run folder.
proc tone::table_path {arguments name} {
    if {[llength $arguments] == 1} {return [lindex $arguments 0]}
    if {[llength $arguments] > 1} {error "expected at most one table path"}
    if {![info exists ::env(SIGNOFF_DIR)]} {error "SIGNOFF_DIR is not set and no table was given"}
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc tone::column {table name} {
    lassign $table names rows
    set index [lsearch -exact $names $name]
    if {$index < 0} {error "no column $name in [join $names {, }]"}
    set times {}
    set values {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend values [lindex $row $index]
    }
    return [list $times $values]
}

# Last rising edge of a logic signal
# Time of the last upward crossing of half the signal's highest value,
# interpolated between samples. A signal that never rises through it is an
# error.
proc tone::last_rising_edge {times values} {
    if {[llength $values] < 2} {error "no samples of the edge"}
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0.0} {error "the signal never rises above zero"}
    set half [expr {$high / 2.0}]
    set edge {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            x0 [lrange $values 0 end-1] x1 [lrange $values 1 end] {
        if {$x0 < $half && $x1 >= $half} {
            set edge [expr {$t0 + ($half - $x0) / ($x1 - $x0) * ($t1 - $t0)}]
        }
    }
    if {$edge eq ""} {error "no rising edge through [format %.3g $half]"}
    return $edge
}

# Single-bin Fourier phasor
# Trapezoidal integral of x(t) exp(-j w t) over [start, stop], so the window
# should hold a whole number of periods. Returns the real and imaginary parts
# of P, where x(t) = Re(P exp(j w t)).
proc tone::phasor {times values frequency start stop} {
    if {$stop <= $start} {error "empty window $start to $stop"}
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "window $start to $stop lies outside the data"
    }
    # Samples of the window and one either side
    set first [expr {max(0, [lsearch -bisect -real -sorted $times $start])}]
    set last  [expr {[lsearch -bisect -real -sorted $times $stop] + 1}]
    set times  [lrange $times $first $last]
    set values [lrange $values $first $last]

    set omega [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imag 0.0
    set count 0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            x0 [lrange $values 0 end-1] x1 [lrange $values 1 end] {
        if {$t1 <= $start || $t0 >= $stop || $t1 == $t0} continue

        # Segment clipped to the window
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set slope [expr {($x1 - $x0) / ($t1 - $t0)}]
        set xa [expr {$x0 + $slope * ($a - $t0)}]
        set xb [expr {$x0 + $slope * ($b - $t0)}]
        set dt [expr {$b - $a}]
        set real [expr {$real + 0.5 * $dt * ($xa * cos($omega * $a) + $xb * cos($omega * $b))}]
        set imag [expr {$imag - 0.5 * $dt * ($xa * sin($omega * $a) + $xb * sin($omega * $b))}]
        incr count
    }
    if {$count < 8} {error "only $count steps in the window $start to $stop"}
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imag}]]
}

# Single-bin Fourier amplitude, the peak of the phasor
proc tone::amplitude {times values frequency start stop} {
    lassign [phasor $times $values $frequency $start $stop] real imag
    return [expr {hypot($real, $imag)}]
}

# Mean over a window
proc tone::mean {times values start stop} {
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "window $start to $stop lies outside the data"
    }
    set first [expr {max(0, [lsearch -bisect -real -sorted $times $start])}]
    set last  [expr {[lsearch -bisect -real -sorted $times $stop] + 1}]
    set sum 0.0
    foreach t0 [lrange $times $first $last-1] t1 [lrange $times $first+1 $last] \
            x0 [lrange $values $first $last-1] x1 [lrange $values $first+1 $last] {
        if {$t1 <= $start || $t0 >= $stop || $t1 == $t0} continue
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set slope [expr {($x1 - $x0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($b - $a) * (2 * $x0 + $slope * ($a + $b - 2 * $t0))}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# Settling of a tone's amplitude
# Amplitude over each whole period from the edge on. The final amplitude is
# the mean of the last ten periods, which must lie within final_spread_db of
# each other, or the run was too short to give a final value. Returns the time
# from the edge to the end of the last period whose amplitude lies outside the
# band of +/- band_db. Ten periods ending lag_s before the end must also lie
# within final_spread_db of the final, because a slow tail can keep the last
# ten periods close together and still leave the gain short of its final.
proc tone::settle_time {times values frequency edge band_db {final_spread_db 0.1} {lag_s 1e-6}} {
    set period [expr {1.0 / $frequency}]
    set end [lindex $times end]
    set count [expr {int(floor(($end - $edge) / $period))}]
    if {$count < 20} {error "only $count periods after the edge"}
    set amplitudes {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$edge + $k * $period}]
        lappend amplitudes [amplitude $times $values $frequency $start [expr {$start + $period}]]
    }
    set last_ten [lrange $amplitudes end-9 end]
    set final 0.0
    foreach a $last_ten {set final [expr {$final + $a / 10.0}]}
    if {$final <= 0.0} {error "no tone at the end of the run"}
    set least [tcl::mathfunc::min {*}$last_ten]
    set spread [expr {$least > 0 ? 20 * log10([tcl::mathfunc::max {*}$last_ten] / $least) : Inf}]
    if {$spread > $final_spread_db} {
        error [format "the last ten periods spread by %.3g dB, more than %g dB: not settled" $spread $final_spread_db]
    }

    # Drift over the last lag_s
    set lag_end [expr {int(floor(($end - $lag_s - $edge) / $period))}]
    if {$lag_end < 10} {error "the run ends too soon after the edge to check the drift"}
    set earlier 0.0
    foreach a [lrange $amplitudes [expr {$lag_end - 10}] [expr {$lag_end - 1}]] {
        set earlier [expr {$earlier + $a / 10.0}]
    }
    set drift [expr {$earlier > 0 ? abs(20 * log10($final / $earlier)) : Inf}]
    if {$drift > $final_spread_db} {
        error [format "the gain moves by %.3g dB over the last %g us, more than %g dB: not settled" \
            $drift [expr {$lag_s * 1e6}] $final_spread_db]
    }
    set low  [expr {$final * pow(10, -$band_db / 20.0)}]
    set high [expr {$final * pow(10,  $band_db / 20.0)}]
    set settled 0.0
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $amplitudes $k]
        if {$a < $low || $a > $high} {set settled [expr {($k + 1) * $period}]}
    }
    return $settled
}

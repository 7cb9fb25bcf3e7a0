#!/usr/bin/env tclsh
# ============================================================================
# noise_split.tcl  noise figure contributions by core device group
# ============================================================================

# Usage: noise_split.tcl [RAW NETLIST]
# Without arguments both are read from the run folder ($SIGNOFF_DIR).

# Core groups
# A core device belongs to the first group whose kind and nets match. Nets
# are those of the lnta_core subcircuit, which the extracted layout keeps,
# so one table serves the schematic and the extracted core.
#   name       kind  gate     other terminals that must all be present
set core_groups {
    mp_t       mos   vg_t     {}
    mp_d       mos   mbg      {x}
    mp_m       mos   mbg      {vss}
    mn_cg      mos   vg_cg    {}
    mn1        mos   vg_n1    {n1d}
    mn1c       mos   vg_cc    {}
    mp1        mos   vg_p1    {outn_i}
    mn_ls      mos   ib_ls    {}
    r_sink     res   -        {rfin vss}
    r_ts       res   -        {tsrc vdd}
    r_t        res   -        {vcmfb_p vg_t}
    r_bn       res   -        {vb_n vg_n1}
    r_bp       res   -        {vcmfb_n vg_p1}
    r_gcg      res   -        {vb_cg vg_cg}
    r_gcc      res   -        {vb_cg vg_cc}
    r_ls       res   -        {x mbg}
}
set other_groups {core_other amplifiers bias mixer other}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# ngspice ASCII raw file of one real plot: returns the variable names and
# one list of values a point
proc read_raw {path} {
    if {![file exists $path]} {error "no raw file at $path"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set count -1
    set points -1
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path: not a real plot ($flags)"
        }
        if {$line eq "Variables:"} {
            for {set k 0} {$k < $count} {incr k} {
                set fields [split [string trimleft [lindex $lines $index] \t] \t]
                incr index
                if {[llength $fields] < 3 || [lindex $fields 0] != $k} {
                    error "$path: variable $k unreadable"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {$line eq "Values:"} break
    }
    if {$count <= 0 || $points <= 0 || [llength $names] != $count} {
        error "$path: no variables or points"
    }

    set tokens [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    if {[llength $tokens] != $points * ($count + 1)} {
        error "$path: [llength $tokens] values, expected [expr {$points * ($count + 1)}]"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set start [expr {$point * ($count + 1)}]
        if {[lindex $tokens $start] != $point} {error "$path: point $point out of order"}
        set row [lrange $tokens [expr {$start + 1}] [expr {$start + $count}]]
        foreach value $row {
            if {![string is double -strict $value]} {error "$path: not a number: $value"}
        }
        lappend rows $row
    }
    return [list $names $rows]
}

# Devices of the lnta_core subcircuit: instance name (lower case) to kind
# and terminal nets. MOS lines are drain gate source bulk model; resistors,
# kit or plain, give their two ends first.
proc read_core {path} {
    if {![file exists $path]} {error "no netlist at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {\n\.subckt\s+lnta_core\s[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        error "$path: no lnta_core subcircuit"
    }
    set devices [dict create]
    foreach line [split [string map {"\n+" " "} $body] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} continue
        set name [string tolower [lindex $words 0]]
        switch -glob -- $name {
            x* {
                if {[llength $words] >= 6 && [string match sg13_lv_* [lindex $words 5]]} {
                    lassign [lrange $words 1 4] drain gate source
                    dict set devices $name [list mos $gate [list $drain $source]]
                } elseif {[llength $words] >= 5 && [lindex $words 4] in {rppd rhigh rsil}} {
                    dict set devices $name [list res - [lrange $words 1 2]]
                }
            }
            r* {dict set devices $name [list res - [lrange $words 1 2]]}
        }
    }
    if {[dict size $devices] == 0} {error "$path: lnta_core holds no devices"}
    return $devices
}

# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

proc core_group {device} {
    lassign $device kind gate nets
    foreach {name group_kind group_gate needs} $::core_groups {
        if {$kind ne $group_kind} continue
        if {$kind eq "mos" && $gate ne $group_gate} continue
        set all 1
        foreach net $needs {
            if {$net ni $nets} {set all 0}
        }
        if {$all} {return $name}
    }
    return core_other
}

# Group of one output-noise vector, or "" for a vector that is not a
# device's total (its parts, the spectra, the scale)
proc vector_group {vector devices} {
    if {[regexp {^onoise_n\.(.+)\.n(sg13_lv_nmos|sg13_lv_pmos|r1)$} $vector -> path]} {
    } elseif {[regexp {^onoise_r\.(.+)$} $vector -> path]} {
        if {[regexp {_(thermal|1overf)$} $path]} {return ""}
    } else {
        return ""
    }
    if {$path eq "xsrc.rsource"} {return source}
    if {[regexp {^xdut\.xcore\.([^.]+)$} $path -> instance]} {
        if {[dict exists $devices $instance]} {
            return [core_group [dict get $devices $instance]]
        }
        return core_other
    }
    if {[string match xdut.xcore.* $path]} {return core_other}
    if {[string match xdut.xcmfb.* $path]} {return amplifiers}
    if {[string match xdut.xbias.* $path]} {return bias}
    if {[string match xmix.* $path]} {return mixer}
    return other
}

# ----------------------------------------------------------------------------
# Contributions
# ----------------------------------------------------------------------------

if {[catch {
    if {[llength $argv] == 2} {
        lassign $argv raw_path netlist_path
    } elseif {[llength $argv] == 0} {
        if {![info exists ::env(SIGNOFF_DIR)]} {error "SIGNOFF_DIR is not set and no files were given"}
        set raw_path [file join $::env(SIGNOFF_DIR) noise_split.raw]
        set netlist_path [file join $::env(SIGNOFF_DIR) cells.spice]
    } else {
        error "usage: noise_split.tcl \[RAW NETLIST\]"
    }
    lassign [read_raw $raw_path] names rows
    set devices [read_core $netlist_path]

    set frequency_column [lsearch -exact $names frequency]
    set total_column [lsearch -exact $names onoise_spectrum]
    if {$frequency_column < 0 || $total_column < 0} {error "$raw_path: no frequency or onoise_spectrum"}

    # Summed densities squared, one list a group
    set columns [dict create]
    set column 0
    foreach vector $names {
        set group [vector_group $vector $devices]
        if {$group ne ""} {dict lappend columns $group $column}
        incr column
    }
    if {![dict exists $columns source]} {error "$raw_path: no contribution of the source resistor"}

    set results {}
    foreach row $rows {
        set frequency [lindex $row $frequency_column]
        set power [dict create]
        set summed 0.0
        dict for {group indices} $columns {
            set sum 0.0
            foreach index $indices {set sum [expr {$sum + pow([lindex $row $index], 2)}]}
            dict set power $group $sum
            set summed [expr {$summed + $sum}]
        }
        set source [dict get $power source]
        if {$source <= 0} {error "source noise is zero at $frequency Hz"}

        # The device totals must add up to the output noise, or a part was
        # counted twice or missed
        set total [expr {pow([lindex $row $total_column], 2)}]
        if {abs($summed - $total) > 0.01 * $total} {
            error [format "contributions add to %.4g of the output noise at %.4g Hz" [expr {$summed / $total}] $frequency]
        }
        lappend results [list $frequency $source $total $power]
    }
} message]} {
    puts stderr "noise_split: $message"
    exit 1
}

# Figures
# F - 1 of each group and the noise figure, at each frequency in MHz
foreach result $results {
    lassign $result frequency source total power
    set mhz [expr {int(round($frequency / 1e6))}]
    puts [format "f%d_nf_db = %.3f" $mhz [expr {10 * log10($total / $source)}]]
    foreach group [concat [lmap {name kind gate needs} $core_groups {set name}] $other_groups] {
        set value [expr {[dict exists $power $group] ? [dict get $power $group] / $source : 0.0}]
        puts [format "f%d_%s = %.4f" $mhz $group $value]
    }
}

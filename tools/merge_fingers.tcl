#!/usr/bin/env tclsh
# ============================================================================
# merge_fingers.tcl  extracted core with its gate fingers merged
# ============================================================================
#
# Usage: tclsh tools/merge_fingers.tcl EXTRACTED SCHEMATIC OUT
#
# Magic writes every gate finger as a device of its own. Fingers that share
# model, gate, bulk, the pair of source and drain nets and the length are
# one group, and a group is written as many devices as the schematic has
# instances on the same nets, each with its share of the fingers as m
# copies of one finger. The kit draws dl once per device and scales the
# threshold and mobility draws with the whole gate area, as it does for the
# schematic's instances. Junction areas and perimeters are summed finger by finger,
# swapped where Magic wrote a finger the other way round. A group that has
# no schematic instances on its nets, or whose total width differs from
# theirs by more than 1 %, or whose instances differ in width, is kept
# finger by finger and named on stderr.
# Every line that is not a MOS finger is copied unchanged.

namespace eval merge {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# SPICE numbers with the usual scale suffixes
proc merge::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {set value [expr {$value * [dict get $scale $suffix]}]}
    return $value
}

# Lines of a netlist with continuations joined
proc merge::logical_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A MOS instance line as a dict, or an empty string for any other line
proc merge::parse_mos {line} {
    variable mos_models
    set line [string trim [regsub {\$.*$} $line ""]]
    if {![regexp -nocase {^x} $line]} {return ""}
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || [lindex $words 5] ni $mos_models} {return ""}
    lassign $words name drain gate source bulk model
    set params [dict create ng 1 m 1 ad 0 as 0 pd 0 ps 0]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter '$word' of $name"
        }
        set key [string tolower $key]
        if {$key eq "pre_layout"} {
            dict set params $key $value
        } else {
            dict set params $key [number $value]
        }
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {error "$name has no $key"}
    }
    return [dict merge $params [dict create name $name drain $drain gate $gate \
        source $source bulk $bulk model $model]]
}

# Group key: model, gate, bulk, the unordered source and drain pair, length
proc merge::group_key {device} {
    set pair [lsort [list [dict get $device drain] [dict get $device source]]]
    return [list [dict get $device model] [dict get $device gate] \
        [dict get $device bulk] {*}$pair [format %.4g [dict get $device l]]]
}

# The schematic's MOS instances by group, from the subcircuit's lines
proc merge::schematic_groups {path} {
    set groups [dict create]
    foreach line [logical_lines $path] {
        set device [parse_mos $line]
        if {$device eq ""} continue
        dict lappend groups [group_key $device] $device
    }
    return $groups
}

# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

proc merge::um {value} {
    return [format %.6gu [expr {$value * 1e6}]]
}

proc merge::pm2 {value} {
    return [format %.6gp [expr {$value * 1e12}]]
}

# Fingers of one group shared out over the schematic's instances in order;
# merge::uneven has made sure that each is a single finger of one width.
# Each device takes the schematic instance's name and orientation and is
# written as one finger with m copies. The kit passes ng to the model as its
# finger count, which then drops a third of the gate's fringe capacitance
# against separate fingers, while m copies keep every finger as drawn.
proc merge::write_group {fingers instances} {
    set count [llength $instances]
    set per [expr {[llength $fingers] / $count}]
    set extra [expr {[llength $fingers] % $count}]
    set lines {}
    set next 0
    foreach instance $instances {
        set take [expr {$per + ([llength $lines] < $extra ? 1 : 0)}]
        set share [lrange $fingers $next [expr {$next + $take - 1}]]
        incr next $take
        set drain [dict get $instance drain]
        set copies [llength $share]
        set totals [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach finger $share {
            set flipped [expr {[dict get $finger drain] ne $drain}]
            foreach {key other} {ad as as ad pd ps ps pd} {
                set from [expr {$flipped ? $other : $key}]
                dict set totals $key [expr {[dict get $totals $key] + [dict get $finger $from]}]
            }
        }
        set reference [lindex $share 0]
        set line [format "%s %s %s %s %s %s" [dict get $instance name] $drain \
            [dict get $instance gate] [dict get $instance source] \
            [dict get $instance bulk] [dict get $instance model]]
        append line " w=[um [dict get $reference w]] l=[um [dict get $reference l]] m=$copies"
        foreach key {ad as} {
            append line " $key=[pm2 [expr {[dict get $totals $key] / $copies}]]"
        }
        foreach key {pd ps} {
            append line " $key=[um [expr {[dict get $totals $key] / $copies}]]"
        }
        if {[dict exists $reference pre_layout]} {
            append line " pre_layout=[dict get $reference pre_layout]"
        }
        lappend lines $line
    }
    return $lines
}

# Fingers of a group that are not all alike in width and count
proc merge::uneven {fingers} {
    set first [lindex $fingers 0]
    foreach finger $fingers {
        if {[dict get $finger ng] != 1 || [dict get $finger m] != 1} {return 1}
        if {abs([dict get $finger w] - [dict get $first w]) > 1e-4 * [dict get $first w]} {return 1}
    }
    return 0
}

# Schematic instances on the same nets that differ in width, which an even
# share of the fingers would not reproduce
proc merge::unequal_instances {instances} {
    set first [total_width [lrange $instances 0 0]]
    foreach instance $instances {
        if {abs([total_width [list $instance]] - $first) > 1e-4 * $first} {return 1}
    }
    return 0
}

proc merge::total_width {devices} {
    set width 0.0
    foreach device $devices {
        set width [expr {$width + [dict get $device w] * [dict get $device m]}]
    }
    return $width
}

proc merge::run {extracted schematic out} {
    foreach path [list $extracted $schematic] {
        if {![file readable $path]} {error "cannot read $path"}
    }
    set reference [schematic_groups $schematic]
    if {[dict size $reference] == 0} {error "no MOS instances in $schematic"}

    # Fingers by group, in order of first appearance
    set lines [logical_lines $extracted]
    set fingers [dict create]
    set kept {}
    set ends 0
    foreach line $lines {
        set device [parse_mos $line]
        if {$device eq ""} {
            if {[regexp -nocase {^\s*\.ends} $line]} {incr ends}
            lappend kept $line
            continue
        }
        dict lappend fingers [group_key $device] $device
    }
    if {$ends != 1} {error "$extracted holds $ends subcircuit ends, not one"}
    if {[dict size $fingers] == 0} {error "no MOS devices in $extracted"}

    set merged {}
    set count 0
    foreach key [dict keys $fingers] {
        set group [dict get $fingers $key]
        set instances [expr {[dict exists $reference $key] ? [dict get $reference $key] : {}}]
        set reason ""
        if {$instances eq ""} {
            set reason "no schematic instance on these nets"
        } else {
            set drawn [total_width $group]
            set wanted [total_width $instances]
            if {abs($drawn - $wanted) > 0.01 * $wanted} {
                set reason [format "width %.4g um against %.4g um in the schematic" \
                    [expr {$drawn * 1e6}] [expr {$wanted * 1e6}]]
            } elseif {[llength $group] < [llength $instances]} {
                set reason "fewer fingers than schematic instances"
            } elseif {[uneven $group]} {
                set reason "fingers of unequal width"
            } elseif {[unequal_instances $instances]} {
                set reason "schematic instances of unequal width"
            }
        }
        if {$reason ne ""} {
            puts stderr "merge_fingers: kept [llength $group] fingers of $key apart: $reason"
            foreach device $group {
                lappend merged [format_finger $device]
            }
            incr count [llength $group]
            continue
        }
        lappend merged {*}[write_group $group $instances]
        incr count [llength $instances]
    }

    # Merged devices go right after the subcircuit line
    set handle [open $out.tmp w]
    puts $handle "* Generated by tools/merge_fingers.tcl from $extracted: gate fingers merged"
    puts $handle "* into one device per schematic instance of [file tail $schematic]; do not edit"
    set placed 0
    foreach line $kept {
        puts $handle $line
        if {!$placed && [regexp -nocase {^\s*\.subckt} $line]} {
            puts $handle [join $merged \n]
            set placed 1
        }
    }
    close $handle
    if {!$placed} {
        file delete $out.tmp
        error "no subcircuit line in $extracted"
    }
    file rename -force $out.tmp $out
    return $count
}

# A finger kept apart, written back as Magic gave it
proc merge::format_finger {device} {
    set line [format "%s %s %s %s %s %s" [dict get $device name] [dict get $device drain] \
        [dict get $device gate] [dict get $device source] [dict get $device bulk] \
        [dict get $device model]]
    foreach key [dict keys $device] {
        if {$key in {name drain gate source bulk model}} continue
        set value [dict get $device $key]
        if {$key in {ad as}} {
            append line " $key=[pm2 $value]"
        } elseif {$key in {w l pd ps}} {
            append line " $key=[um $value]"
        } elseif {$key in {ng m}} {
            if {$value != 1} {append line " $key=[expr {int($value)}]"}
        } else {
            append line " $key=$value"
        }
    }
    return $line
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/merge_fingers.tcl EXTRACTED SCHEMATIC OUT"
        exit 2
    }
    if {[catch {merge::run {*}$argv} result]} {
        puts stderr "merge_fingers: $result"
        exit 1
    }
    puts "merge_fingers: [lindex $argv 2] holds $result MOS devices"
}

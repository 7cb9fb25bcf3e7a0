#!/usr/bin/env tclsh
# ============================================================================
# results_table.tcl  README results table from a sign-off run
# ============================================================================

# Usage: tclsh tools/results_table.tcl [--readme FILE | --datasheet FILE]
#            VALUES_CSV CONFIG...
# With --readme the Markdown table replaces the lines between the results
# markers of FILE, with --datasheet a reStructuredText csv-table does;
# otherwise the Markdown table goes to standard output.
# Rows and limits come from the [[spec]] blocks of the configuration files,
# figures from the values.csv that signoff writes beside its report. Each
# cell holds the worst value at that corner (mismatch samples included), and
# a dash marks a corner that the row does not run at, and "(miss)" follows a
# value that misses its limit.

source [file join [file dirname [file normalize [info script]]] doc_tables.tcl]

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

set target ""
set format markdown
if {[lindex $argv 0] in {--readme --datasheet}} {
    set format [expr {[lindex $argv 0] eq "--readme" ? "markdown" : "rst"}]
    set target [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {fail "usage: results_table.tcl \[--readme FILE | --datasheet FILE\] VALUES_CSV CONFIG..."}
set csv [lindex $argv 0]
set configs [lrange $argv 1 end]

# The key = value lines of every [[NAME]] block of a configuration's text
proc blocks {text name} {
    set found {}
    foreach block [regexp -all -inline -indices "\\\[\\\[$name\\\]\\\]" $text] {
        set rest [string range $text [expr {[lindex $block 1] + 1}] end]
        if {[regexp -indices {\n\[} $rest stop]} {set rest [string range $rest 0 [lindex $stop 0]]}
        set entry [dict create]
        foreach line [split $rest \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
                if {$key ne "corners"} {set value [string trim $value \"]}
                dict set entry $key $value
            }
        }
        lappend found $entry
    }
    return $found
}

# Rows from the configurations, and the cells simulated from their layout
set rows {}
set extracted {}
foreach path $configs {
    if {![file exists $path]} {fail "no configuration $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach entry [blocks $text spec] {
        set row [dict merge [dict create stretch false limit ""] $entry]
        foreach key {name figure unit} {
            if {![dict exists $row $key]} {fail "$path: a row has no $key"}
        }
        if {[dict exists $row min]} {dict set row limit ">= [dict get $row min]"}
        if {[dict exists $row max]} {dict set row limit "<= [dict get $row max]"}
        lappend rows $row
    }
    foreach cell [blocks $text cell] {
        if {[dict exists $cell layout] && [dict exists $cell parasitics]} {
            lappend extracted [dict get $cell name]
        }
    }
}
if {[llength $rows] == 0} {fail "no \[\[spec\]\] rows found"}

# Figures from the run
if {![file exists $csv]} {fail "no values at $csv; run signoff first"}
set handle [open $csv]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {fail "$csv: unexpected header"}
set worst [dict create]
set source [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {fail "$csv: cannot read '$line'"}
    lassign $fields name where value unit netlist
    if {![string is double -strict $value]} {fail "$csv: not a number in '$line'"}
    # A corner alone, or a mismatch sample of it: "slow sample 5" as signoff
    # writes it, or "slow_sample_5"
    if {![regexp {^([a-z][a-z0-9_]*?)(?:[ _]sample[ _]?\d+)?$} $where -> corner]} {
        fail "$csv: cannot read the corner in '$line'"
    }
    dict set source $name $netlist
    set key [list $name $corner]
    dict lappend worst $key $value
}

proc worst_of {values limit} {
    if {[string match ">=*" $limit]} {return [tcl::mathfunc::min {*}$values]}
    return [tcl::mathfunc::max {*}$values]
}

proc misses {value limit} {
    lassign $limit sense bound
    if {$sense eq ">="} {return [expr {$value < $bound}]}
    return [expr {$value > $bound}]
}

# Table rows
set lines {}
foreach row $rows {
    set name [dict get $row name]
    set cells {}
    foreach corner {typical slow fast} {
        set key [list $name $corner]
        if {[dict exists $row corners] && [string first "\"$corner\"" [dict get $row corners]] < 0} {
            lappend cells "-"
        } elseif {[dict exists $worst $key]} {
            set value [worst_of [dict get $worst $key] [dict get $row limit]]
            set cell [format %.4g $value]
            if {[misses $value [dict get $row limit]]} {append cell " (miss)"}
            lappend cells $cell
        } else {
            lappend cells "not run"
        }
    }
    set label $name
    if {[dict get $row stretch]} {append label " (stretch)"}
    set netlist [expr {[dict exists $source $name] ? [dict get $source $name] : "none"}]
    # signoff calls a netlist with any schematic cell "schematic"; the
    # cells that the configuration extracts from their layout are named
    if {$netlist eq "schematic" && [llength $extracted]} {
        set netlist "[join $extracted {, }] extracted, rest schematic"
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    # The model bench judges the real-number model, fitted to that netlist
    if {$bench eq "model" && $netlist ne "none"} {set netlist "model, fitted to $netlist"}
    lappend lines [list $label [dict get $row limit] [dict get $row unit] {*}$cells $netlist $bench]
}

# Formats
set header {Row Limit Unit Typical Slow Fast Netlist Bench}
if {$format eq "markdown"} {
    set table [list "| [join $header { | }] |" "|---|---|---|---|---|---|---|---|"]
    foreach line $lines {lappend table "| [join $line { | }] |"}
    set table [join $table \n]
} else {
    set table [doc::csv_table $header $lines]
}

if {$target eq ""} {
    puts $table
    exit 0
}
if {$format eq "markdown"} {
    set status [catch {doc::place $target results "<!-- results begin" "-->" "<!-- results end -->" "\n$table"} message]
} else {
    set status [catch {doc::place $target results ".. results begin" "\n\n" ".. results end" $table} message]
}
if {$status} {fail $message}

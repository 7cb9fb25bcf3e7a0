#!/usr/bin/env tclsh
# ============================================================================
# run_cases.tcl  known-answer cases for the bench measurements
# ============================================================================

# Each tests/cases/*.sp deck runs in ngspice on a stand-in with known figures.
# Header lines give what it must print:
#   * expect NAME VALUE TOLERANCE    figure within an absolute tolerance
#   * expect-error PATTERN           the run must fail or print no figure,
#                                    and its output must match the regular
#                                    expression PATTERN
# Each tests/cases/*.test file is a tcltest suite for the Tcl measurements.
# A case named in tests/cases/known_misses, with its reason after the name,
# is reported but does not fail.

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set root   [file dirname $here]

proc fail_setup {message} {
    puts stderr "run_cases: $message"
    exit 2
}

foreach tool {ngspice tclsh} {
    if {[auto_execok $tool] eq ""} {fail_setup "$tool is not on PATH"}
}
if {![info exists ::env(PDK_ROOT)]} {fail_setup "PDK_ROOT is not set"}
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file exists $spiceinit]} {fail_setup "no ngspice start-up file at $spiceinit"}

# Known misses
set misses [dict create]
set missfile [file join $cases known_misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set reason [string trim [string range $line [string length [lindex $line 0]] end]]
        if {$reason eq ""} {fail_setup "known miss [lindex $line 0] gives no reason"}
        dict set misses [lindex $line 0] $reason
    }
    close $handle
}

# Figures printed as "name = number"
proc read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {dict set figures $name $value}
        }
    }
    return $figures
}

proc run_deck {deck workdir} {
    global spiceinit
    file mkdir $workdir
    file copy -force $spiceinit [file join $workdir .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set status 0
    set start [pwd]
    cd $workdir
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set status 1
    }
    cd $start
    if {[regexp -line {^\s*Error} $output]} {set status 1}
    return [list $status $output]
}

proc check_deck {deck workdir} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set expects {}
    set want_error 0
    foreach line [split $text \n] {
        if {[regexp {^\*\s+expect\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name value tolerance]} {
            lappend expects $name $value $tolerance
        } elseif {[regexp {^\*\s+expect-error(.*)$} $line -> pattern]} {
            set want_error 1
            set pattern [string trim $pattern]
            if {$pattern eq ""} {return "expect-error names no message"}
        }
    }
    if {!$want_error && [llength $expects] == 0} {
        return "no expect line"
    }
    lassign [run_deck $deck $workdir] status output
    set figures [read_figures $output]
    if {$want_error} {
        if {$status == 0 && [dict size $figures] > 0} {
            return "ran cleanly and printed [dict keys $figures]"
        }
        if {![regexp -line -- $pattern $output]} {
            return "failed without the expected message /$pattern/"
        }
        return ""
    }
    if {$status != 0} {return "ngspice failed"}
    set problems {}
    foreach {name value tolerance} $expects {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
            continue
        }
        set got [dict get $figures $name]
        if {abs($got - $value) > $tolerance} {
            lappend problems "$name = $got, expected $value +/- $tolerance"
        }
    }
    return [join $problems "; "]
}

proc report {name problem} {
    global passed failed missed misses
    if {$problem eq ""} {
        incr passed
        puts "pass  $name"
    } elseif {[dict exists $misses $name]} {
        lappend missed $name
        puts "miss  $name: $problem (listed: [dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL  $name: $problem"
    }
}

proc check_suite {suite} {
    if {[catch {exec tclsh $suite 2>@1} output]} {
        return "suite failed: [lindex [split [string trim $output] \n] end]"
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        return "no tcltest summary"
    }
    if {$total == 0 || $skip > 0 || $fail > 0} {
        return "$fail of $total failed, $skip skipped"
    }
    return ""
}

# Run every case
set work [file join $root build tests]
file delete -force $work
set passed 0
set failed 0
set missed {}
foreach deck [lsort [glob -nocomplain -directory $cases *.sp]] {
    set name [file rootname [file tail $deck]]
    set problem [check_deck $deck [file join $work $name]]
    report $name $problem
}
foreach suite [lsort [glob -nocomplain -directory $cases *.test]] {
    report [file tail $suite] [check_suite $suite]
}

if {$missed ne ""} {puts "listed misses: $missed"}
puts "cases: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

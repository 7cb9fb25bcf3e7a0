# ============================================================================
# doc_tables.tcl  generated tables placed between document markers
# ============================================================================

namespace eval doc {}

# reStructuredText csv-table of a header and rows, each a list of cells
proc doc::csv_table {header rows} {
    set lines [list ".. csv-table::" "   :header: \"[join $header {", "}]\"" ""]
    foreach row $rows {lappend lines "   \"[join $row {", "}]\""}
    lappend lines ""
    return [join $lines \n]
}

# Replaces what lies between the end of the begin marker's opening (the first
# occurrence of close after begin) and the end marker with body. Fails when
# the file or a marker is missing; name says which markers in the message.
proc doc::place {path name begin_mark close end_mark body} {
    if {![file exists $path]} {error "no document at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set begin [string first $begin_mark $text]
    set end [string first $end_mark $text]
    if {$begin < 0 || $end < $begin} {error "$path has no $name markers"}
    set head_end [expr {[string first $close $text $begin] + [string length $close]}]
    set text "[string range $text 0 [expr {$head_end - 1}]]$body\n[string range $text $end end]"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

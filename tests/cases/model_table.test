# ============================================================================
# model_table.test  datasheet table of the model parameters
# ============================================================================

package require tcltest
namespace import ::tcltest::*
set cases [file dirname [file normalize [info script]]]
set tool [file join $cases .. .. tools model_table.tcl]

# Parameter folder of three corners; fast gets the given gain_p
proc corners {fast_gain} {
    global cases
    set folder [file join [temporaryDirectory] params]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $cases model_case.params]]
    set text [read $handle]
    close $handle
    foreach corner {typical slow fast} {
        set body $text
        if {$corner eq "fast"} {set body [regsub -line {^gain_p\s+.*$} $text "gain_p $fast_gain"]}
        set handle [open [file join $folder $corner.params] w]
        puts -nonewline $handle $body
        close $handle
    }
    return $folder
}

proc sheet {} {
    makeFile "Model.\n\n.. parameters begin: generated\n\nold\n\n.. parameters end\n" sheet.rst
}

proc read_sheet {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test table-values {gains in mS and the wake constant in ns, each corner in its column} -body {
    set path [sheet]
    exec tclsh $tool $path [corners 8.0e-02]
    set text [read_sheet $path]
    list [string match {*"gain_p", "mS", "40", "40", "80"*} $text] \
         [string match {*"wake_tau", "ns", "50", "50", "50"*} $text] \
         [string match {*"quintic", "1/V^4", "-100", "-100", "-100"*} $text] [string match "*old*" $text]
} -result {1 1 1 0}

test table-missing-corner {a missing corner file fails} -body {
    set folder [corners 4.0e-02]
    file delete [file join $folder slow.params]
    exec tclsh $tool [sheet] $folder
} -returnCodes error -match glob -result {*no parameters*}

test table-garbled {a line that is not a name and a number fails} -body {
    exec tclsh $tool [sheet] [corners twelve]
} -returnCodes error -match glob -result {*cannot read*}

file delete -force [file join [temporaryDirectory] params]
cleanupTests

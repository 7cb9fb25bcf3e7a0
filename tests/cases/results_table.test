# ============================================================================
# results_table.test  worst-value selection of the README table
# ============================================================================

package require tcltest
namespace import ::tcltest::*
set tool [file join [file dirname [file normalize [info script]]] .. .. tools results_table.tcl]

set config [makeFile {
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 30
unit   = "mS"

[[spec]]
name    = "noise"
figure  = "noise.nf_db"
max     = 4.5
unit    = "dB"
corners = ["typical"]
} rows.toml]

test worst-min-first {a min row takes the smaller sample, listed first} -body {
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,31,mS,schematic\ngain,typical_sample_1,29,mS,schematic\ngain,typical_sample_2,35,mS,schematic\nnoise,typical,4.1,dB,schematic\n" values.csv]
    lindex [split [exec tclsh $tool $csv $config] \n] 2
} -result {| gain | >= 30 | mS | 29 (miss) | not run | not run | schematic | ac |}

test worst-min-last {a min row takes the smaller sample, listed last} -body {
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,35,mS,schematic\ngain,typical_sample_1,31,mS,schematic\ngain,typical_sample_2,29,mS,schematic\nnoise,typical,4.1,dB,schematic\n" values.csv]
    lindex [split [exec tclsh $tool $csv $config] \n] 2
} -result {| gain | >= 30 | mS | 29 (miss) | not run | not run | schematic | ac |}

test worst-max-both-orders {a max row takes the larger value in either order} -body {
    set first [makeFile "row,where,value,unit,netlist\nnoise,typical,4.6,dB,schematic\nnoise,typical_sample_1,4.2,dB,schematic\n" first.csv]
    set last [makeFile "row,where,value,unit,netlist\nnoise,typical,4.2,dB,schematic\nnoise,typical_sample_1,4.6,dB,schematic\n" last.csv]
    list [lindex [split [exec tclsh $tool $first $config] \n] 3] [lindex [split [exec tclsh $tool $last $config] \n] 3]
} -result [list {| noise | <= 4.5 | dB | 4.6 (miss) | - | - | schematic | noise |} {| noise | <= 4.5 | dB | 4.6 (miss) | - | - | schematic | noise |}]

test worst-min-signoff-form {samples written as signoff writes them, the least in the middle} -body {
    set csv [makeFile "row,where,value,unit,netlist\ngain,slow,33,mS,schematic\ngain,slow sample 1,32,mS,schematic\ngain,slow sample 2,30.5,mS,schematic\ngain,slow sample 3,34,mS,schematic\nnoise,typical,4.1,dB,schematic\n" values.csv]
    lindex [split [exec tclsh $tool $csv $config] \n] 2
} -result {| gain | >= 30 | mS | not run | 30.5 | not run | schematic | ac |}

test garbled-corner {a corner that cannot be read fails} -body {
    set csv [makeFile "row,where,value,unit,netlist\ngain,slow temp=105,31,mS,schematic\n" values.csv]
    exec tclsh $tool $csv $config
} -returnCodes error -match glob -result {*cannot read the corner*}

test extracted-cell-named {a cell with layout and parasitics is named as extracted} -body {
    set extracted [makeFile "\[\[cell\]\]\nname = \"core\"\nlayout = \"build/core.gds\"\nparasitics = \"c\"\n\n\[\[cell\]\]\nname = \"bias\"\n" cells.toml]
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,31,mS,schematic\nnoise,typical,4.1,dB,schematic\n" values.csv]
    list [lindex [split [exec tclsh $tool $csv $config $extracted] \n] 2] [lindex [split [exec tclsh $tool $csv $config] \n] 2]
} -result [list {| gain | >= 30 | mS | 31 | not run | not run | core extracted, rest schematic | ac |} {| gain | >= 30 | mS | 31 | not run | not run | schematic | ac |}]

test garbled-value {a value that is not a number fails} -body {
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,abc,mS,schematic\n" values.csv]
    exec tclsh $tool $csv $config
} -returnCodes error -match glob -result {*not a number*}

test missing-values {a missing values file fails} -body {
    exec tclsh $tool /nonexistent/values.csv $config
} -returnCodes error -match glob -result {*no values*}

test model-bench-named {a row of the model bench names the model and its netlist} -body {
    set modelrows [makeFile "\[\[spec\]\]\nname = \"model\"\nfigure = \"model.gm_err_db\"\nmax = 0.5\nunit = \"dB\"\n" model.toml]
    set csv [makeFile "row,where,value,unit,netlist\nmodel,typical,0.02,dB,schematic\n" values.csv]
    lindex [split [exec tclsh $tool $csv $modelrows] \n] 2
} -result {| model | <= 0.5 | dB | 0.02 | not run | not run | model, fitted to schematic | model |}

test datasheet-table {the datasheet gets a csv-table between its markers} -body {
    set sheet [makeFile "Intro.\n\n.. results begin: generated\n\nold table\n\n.. results end\n\nAfter.\n" sheet.rst]
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,31,mS,schematic\nnoise,typical,4.1,dB,schematic\n" values.csv]
    exec tclsh $tool --datasheet $sheet $csv $config
    set handle [open $sheet]
    set text [read $handle]
    close $handle
    list [string match "*old table*" $text] [string match "*.. csv-table::*" $text] \
        [string match {*"gain", ">= 30", "mS", "31", "not run", "not run", "schematic", "ac"*} $text] \
        [string match "*.. results end\n\nAfter.*" $text]
} -result {0 1 1 1}

test datasheet-no-markers {a datasheet without markers fails} -body {
    set sheet [makeFile "No markers here.\n" bare.rst]
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,31,mS,schematic\n" values.csv]
    exec tclsh $tool --datasheet $sheet $csv $config
} -returnCodes error -match glob -result {*no results markers*}

test miss-marks-only-misses {a value at its limit is met and unmarked, one beyond it is marked} -body {
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,30,mS,schematic\nnoise,typical,4.5,dB,schematic\n" edge.csv]
    set met [lrange [split [exec tclsh $tool $csv $config] \n] 2 3]
    set csv [makeFile "row,where,value,unit,netlist\ngain,typical,29.99,mS,schematic\nnoise,typical,4.51,dB,schematic\n" edge.csv]
    list {*}$met {*}[lrange [split [exec tclsh $tool $csv $config] \n] 2 3]
} -result [list {| gain | >= 30 | mS | 30 | not run | not run | schematic | ac |} {| noise | <= 4.5 | dB | 4.5 | - | - | schematic | noise |} {| gain | >= 30 | mS | 29.99 (miss) | not run | not run | schematic | ac |} {| noise | <= 4.5 | dB | 4.51 (miss) | - | - | schematic | noise |}]

cleanupTests

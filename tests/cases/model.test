# ============================================================================
# model.test  the LNTA model in Icarus through its testbench
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set cases [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $cases]]
set work  [file join $root build tests model]
file delete -force $work
file mkdir $work

foreach tool {iverilog vvp patch} {
    if {[auto_execok $tool] eq ""} {error "$tool is not on PATH"}
}

# Compiled testbench around a model source; returns the image
proc build {name model args} {
    global cases work
    set image [file join $work $name.vvp]
    exec iverilog -g2012 {*}$args -o $image $model [file join $cases lnta_model_tb.sv] 2>@1
    return $image
}

# Exit status and output of one run
proc run {image args} {
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    return [list $status $output]
}

set model [file join $root model lnta.sv]
set tone  [build tone $model]
set noise [build noise $model -Plnta_model_tb.NOISE=1 -Plnta_model_tb.STEP_PS=5.0]

test tone {enable toggle and tone: gain, wake-up, unknowns and power-down hold} -body {
    lassign [run $tone +lnta_params=[file join $cases model_case.params] +tone_case] status output
    list $status [regexp -line {^PASS$} $output]
} -result {0 1}

test noise-white {white input noise gives its variance at the output} -body {
    lassign [run $noise +lnta_params=[file join $cases model_noise.params] +white_case] status output
    list $status [regexp -line {^PASS$} $output]
} -result {0 1}

test noise-rising {rising input noise gives its density near 0.9 GHz} -body {
    lassign [run $noise +lnta_params=[file join $cases model_rise.params] +rising_case] status output
    list $status [regexp -line {^PASS$} $output]
} -result {0 1}

test intermodulation {two tones give the product of the cubic and quintic} -body {
    lassign [run $tone +lnta_params=[file join $cases model_case.params] +intermodulation_case] status output
    list $status [regexp -line {^PASS$} $output]
} -result {0 1}

test missing-file {a missing parameter file stops the run} -body {
    lassign [run $tone +lnta_params=[file join $work none.params] +tone_case] status output
    list $status [regexp {no parameter file} $output]
} -result {1 1}

test missing-parameter {a file without one parameter stops the run} -body {
    set path [file join $work short.params]
    set handle [open [file join $cases model_case.params]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^wake_tau.*$} $text ""]
    close $handle
    lassign [run $tone +lnta_params=$path +tone_case] status output
    list $status [regexp {lacks parameters} $output]
} -result {1 1}

test missing-quintic {a file without the quintic stops the run} -body {
    set path [file join $work no_quintic.params]
    set handle [open [file join $cases model_case.params]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^quintic.*$} $text ""]
    close $handle
    lassign [run $tone +lnta_params=$path +tone_case] status output
    list $status [regexp {lacks parameters} $output]
} -result {1 1}

test infinite-quintic {an infinite quintic stops the run} -body {
    set path [file join $work infinite.params]
    set handle [open [file join $cases model_case.params]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^(quintic\s+).*$} $text {\1-1e999}]
    close $handle
    lassign [run $tone +lnta_params=$path +tone_case] status output
    list $status [regexp {out of range|has no number} $output]
} -result {1 1}

test garbled-parameter {a parameter without a number stops the run} -body {
    set path [file join $work garbled.params]
    set handle [open [file join $cases model_case.params]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^(gain_n\s+).*$} $text {\1twelve}]
    close $handle
    lassign [run $tone +lnta_params=$path +tone_case] status output
    list $status [regexp {has no number} $output]
} -result {1 1}

test gain-twice {the testbench fails a model whose gain is off its parameter} -body {
    set copy [file join $work planted]
    file mkdir [file join $copy model]
    file copy -force $model [file join $copy model lnta.sv]
    exec patch -s -d $copy -p1 < [file join $cases model_gain_twice.patch]
    set image [build planted [file join $copy model lnta.sv]]
    lassign [run $image +lnta_params=[file join $cases model_case.params] +tone_case] status output
    list [regexp {transconductance off its parameters} $output] [regexp -line {^PASS$} $output]
} -result {1 0}

test quintic-sign {the testbench fails a model whose quintic has the wrong sign} -body {
    set copy [file join $work planted_quintic]
    file mkdir [file join $copy model]
    file copy -force $model [file join $copy model lnta.sv]
    exec patch -s -d $copy -p1 < [file join $cases model_quintic_sign.patch]
    set image [build planted_quintic [file join $copy model lnta.sv]]
    lassign [run $image +lnta_params=[file join $cases model_case.params] +intermodulation_case] status output
    list [regexp {intermodulation off the cubic and quintic} $output] [regexp -line {^PASS$} $output]
} -result {1 0}

cleanupTests

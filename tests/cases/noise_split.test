# ============================================================================
# noise_split.test  known answers for the noise contribution split
# ============================================================================

package require tcltest
namespace import ::tcltest::*
set here   [file dirname [file normalize [info script]]]
set script [file join $here .. .. benches post noise_split.tcl]

# Stand-in deck
# A 50 ohm source drives a core that holds a 50 ohm sink at rfin and a
# 150 ohm resistor from rfin to the probed output, all at 290 K. The sink
# halves the signal and adds as much noise at rfin as the source, so its
# F - 1 is 1. The series resistor's noise reaches the output whole, 4 k T
# 150 against the source's 4 k T 50 / 4, so its F - 1 is 12, and no core
# group names its nets. F is 14, 11.461 dB.
set deck {* noise split stand-in
.subckt lnta_core rfin out vss
R_SINK  rfin  vss  50
R_OUT   rfin  out  150
.ends lnta_core
.subckt lnta rfin out vss
XCORE  rfin out vss  lnta_core
.ends lnta
.subckt rf_source rfin vsig
Rsource  vsig  rfin  50
.ends rf_source
XDUT   rfin out 0  lnta
XSRC   rfin vsig  rf_source
Rload  out  0  1e12 noisy=0
VSIG   vsig 0  dc 0 ac 1
.temp 16.85
.control
noise v(out) vsig lin 3 200meg 900meg 1
setplot noise1
set filetype=ascii
write noise_split.raw
.endc
.end
}

proc run_stand_in {folder deck} {
    file mkdir $folder
    set handle [open [file join $folder stand_in.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set start [pwd]
    cd $folder
    catch {exec ngspice -b stand_in.sp 2>@1} output
    cd $start
    return $output
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {error "no $name in:\n$text"}
    return $value
}

set work [file join [temporaryDirectory] noise_split_case]
run_stand_in $work $deck
set raw [file join $work noise_split.raw]
set netlist [file join $work stand_in.sp]

test split-known {the sink, an unlisted resistor and the noise figure} -body {
    set text [exec tclsh $script $raw $netlist]
    list [figure $text f550_r_sink] [figure $text f550_core_other] [figure $text f550_nf_db]
} -result {1.0000 12.0000 11.461}

test split-every-point {each of the three frequencies gets its figures} -body {
    set text [exec tclsh $script $raw $netlist]
    list [figure $text f200_r_sink] [figure $text f900_core_other] [figure $text f900_mixer]
} -result {1.0000 12.0000 0.0000}

test split-missing-raw {no raw file fails} -body {
    exec tclsh $script [file join $work none.raw] $netlist
} -returnCodes error -match glob -result {*no raw file*}

test split-no-core {a netlist without lnta_core fails} -setup {
    set other [makeFile "* nothing here\nR1 a b 1\n" other.sp]
} -body {
    exec tclsh $script $raw $other
} -cleanup {
    removeFile other.sp
} -returnCodes error -match glob -result {*no lnta_core*}

test split-garbled {a value that is not a number fails} -setup {
    set handle [open $raw]
    set text [read $handle]
    close $handle
    regsub {(Values:\n\s*0\t\S+\n\t)\S+} $text {\1garbled} text
    set bad [makeFile $text garbled.raw]
} -body {
    exec tclsh $script $bad $netlist
} -cleanup {
    removeFile garbled.raw
} -returnCodes error -match glob -result {*not a number*}

test split-no-source {a run without the source resistor's contribution fails} -setup {
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set bad [makeFile [string map {onoise_r.xsrc.rsource onoise_r.xsrc.rother} $text] nosource.raw]
} -body {
    exec tclsh $script $bad $netlist
} -cleanup {
    removeFile nosource.raw
} -returnCodes error -match glob -result {*no contribution of the source*}

test split-double-count {a device counted twice breaks the sum and fails} -setup {
    set handle [open $raw]
    set text [read $handle]
    close $handle
    # The sink's thermal part renamed as a second total
    set bad [makeFile [string map {onoise_r.xdut.xcore.r_sink_thermal onoise_r.xdut.xcore.r_sink2} $text] double.raw]
} -body {
    exec tclsh $script $bad $netlist
} -cleanup {
    removeFile double.raw
} -returnCodes error -match glob -result {*add to*}

file delete -force $work
cleanupTests

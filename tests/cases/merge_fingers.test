# ============================================================================
# merge_fingers.test  known answers for the finger merge
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. tools merge_fingers.tcl]

# Schematic: two CS units of 4 fingers, one diode of 2 fingers
set schematic [makeFile {
.subckt core in out bias vss
XMN_A  out  in   vss  vss  sg13_lv_nmos  w=8u  l=0.13u ng=4   $ unit 1 of 2
XMN_B  out  in   vss  vss  sg13_lv_nmos  w=8u  l=0.13u ng=4   $ unit 2 of 2
XMN_D  bias bias vss  vss  sg13_lv_nmos  w=4u  l=0.5u  ng=2
XR1    out  bias vss  rppd w=1u l=10u
.ends core
} schematic.sp]

# Extraction: eight CS fingers, the third written source first with
# unequal areas, two diode fingers, a resistor and a capacitor
set extracted [makeFile {* core, extracted
.subckt core in out bias vss
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X2 vss in out vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X6 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X7 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X8 bias bias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u
+ w=2u l=0.5u pre_layout=0
X9 bias bias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X10 out bias vss rppd l=10u w=1u
C0 out vss 1.5e-15
.ends core
} extracted.spice]

proc merged_lines {extracted schematic} {
    set out [file join [temporaryDirectory] merged.spice]
    file delete $out
    merge::run $extracted $schematic $out
    set handle [open $out]
    set text [read $handle]
    close $handle
    file delete $out
    return [split $text \n]
}

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return ""
}

proc param {line key} {
    foreach word $line {
        if {[regexp "^$key=(\\S+)\$" $word -> value]} {return [merge::number $value]}
    }
    return ""
}

test count {eight fingers become the schematic's two units, two the diode} -body {
    set out [file join [temporaryDirectory] merged.spice]
    set count [merge::run $extracted $schematic $out]
    file delete $out
    set count
} -result 3

test units {each unit holds four fingers of 2 um as m copies} -body {
    set lines [merged_lines $extracted $schematic]
    set a [device $lines XMN_A]
    set b [device $lines XMN_B]
    list [lrange $a 1 5] [expr {int([param $a m])}] [expr {int([param $b m])}] [format %.3g [expr {[param $a w] * 1e6}]]
} -result {{out in vss vss sg13_lv_nmos} 4 4 2}

test flipped {the finger written source first gives its areas the right way round} -body {
    set lines [merged_lines $extracted $schematic]
    set a [device $lines XMN_A]
    # X0, X1, X2 (flipped: drain area 1p, source 3p), X3
    list [format %.4g [expr {[param $a ad] * 1e12}]] [format %.4g [expr {[param $a as] * 1e12}]]
} -result {1 2.25}

test totals {areas summed over every finger stay those of the extraction} -body {
    set lines [merged_lines $extracted $schematic]
    set total 0.0
    foreach name {XMN_A XMN_B} {
        set line [device $lines $name]
        set total [expr {$total + [param $line as] * [param $line m]}]
    }
    format %.4g [expr {$total * 1e12}]
} -result 17

test diode {a continued line is read and the diode keeps its own length} -body {
    set d [device [merged_lines $extracted $schematic] XMN_D]
    list [expr {int([param $d m])}] [format %.3g [expr {[param $d l] * 1e6}]]
} -result {2 0.5}

test passives {resistors and capacitors are copied unchanged} -body {
    set lines [merged_lines $extracted $schematic]
    list [expr {"X10 out bias vss rppd l=10u w=1u" in $lines}] [expr {"C0 out vss 1.5e-15" in $lines}]
} -result {1 1}

test width_mismatch {a group wider than the schematic is kept finger by finger} -body {
    set wide [makeFile [string map {"w=2u l=0.5u pre_layout=0\nX10" "w=3u l=0.5u pre_layout=0\nX10"} \
        [viewFile extracted.spice]] wide.spice]
    set lines [merged_lines $wide $schematic]
    list [expr {[device $lines XMN_D] eq ""}] [expr {[device $lines X8] ne ""}] [expr {[device $lines X9] ne ""}]
} -result {1 1 1}

test unmatched {fingers on nets the schematic lacks are kept finger by finger} -body {
    set odd [makeFile [string map {"X9 bias bias vss" "X9 bias bias in"} [viewFile extracted.spice]] odd.spice]
    set lines [merged_lines $odd $schematic]
    list [expr {[device $lines X9] ne ""}] [format %.3g [expr {[param [device $lines X9] w] * 1e6}]]
} -result {1 2}

test unequal_units {units of unequal width on the same nets are kept finger by finger} -body {
    set mixed [makeFile [string map {"XMN_B  out  in   vss  vss  sg13_lv_nmos  w=8u  l=0.13u ng=4" \
        "XMN_B  out  in   vss  vss  sg13_lv_nmos  w=4u  l=0.13u ng=2" \
        "XMN_A  out  in   vss  vss  sg13_lv_nmos  w=8u  l=0.13u ng=4" \
        "XMN_A  out  in   vss  vss  sg13_lv_nmos  w=12u  l=0.13u ng=6"} [viewFile schematic.sp]] mixed.sp]
    set lines [merged_lines $extracted $mixed]
    list [expr {[device $lines XMN_A] eq ""}] [expr {[device $lines X0] ne ""}] [expr {[device $lines XMN_D] ne ""}]
} -result {1 1 1}

test missing {a missing extraction fails} -body {
    merge::run [file join [temporaryDirectory] none.spice] $schematic [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {cannot read *}

test garbled {an unreadable parameter fails} -body {
    set bad [makeFile [string map {"w=2u l=0.5u pre_layout=0\nX10" "w=2u l=zz pre_layout=0\nX10"} \
        [viewFile extracted.spice]] bad.spice]
    merge::run $bad $schematic [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {not a number: zz}

test no_ends {a cut-off extraction fails} -body {
    set cut [makeFile [string map {".ends core" ""} [viewFile extracted.spice]] cut.spice]
    merge::run $cut $schematic [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {*0 subcircuit ends*}

cleanupTests

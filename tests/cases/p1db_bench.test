# ============================================================================
# p1db_bench.test  the p1db deck and its post script on a known cubic
# ============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# The deck at one source amplitude on the cubic stand-in, then the post
# script on its table
proc run_bench {amplitude} {
    global here root
    set work [makeDirectory p1db_$amplitude]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
    set deck [makeFile [join [list \
        "* p1db bench on the cubic stand-in" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".param vdd=1.2" \
        ".include [file join $here stand_ins lnta_cubic.sp]" \
        ".include [file join $root benches rigs p1db.sp]" \
        ".param amp=$amplitude" \
        ".end"] \n] deck.sp $work]
    set ::env(PDK) ihp-sg13g2
    set start [pwd]
    cd $work
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $start
    if {$status || [regexp -line {^\s*Error} $output]} {error "ngspice failed: [lindex [split $output \n] end]"}
    return [exec tclsh [file join $root benches post compression.tcl] [file join $work compression.dat]]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {error "no $name in $text"}
    return $value
}

# 0.2 V at the source puts 0.1 V at the matched pin. The differential
# current is 2 x 25 mS x (0.1 - 0.75 x 4 x 0.001) = 4.85 mA, so 24.25 mS per
# volt of source and per two volts at the pin, at -10 dBm.
test p1db-cubic {the deck and post script read the known cubic's gain} -body {
    set text [run_bench 0.2]
    list [figure $text source_dbm] [format %.2f [figure $text gain_ms]] \
        [format %.2f [figure $text gm_pin_ms]] [expr {abs([figure $text drift_db]) < 0.01}]
} -cleanup {
    removeDirectory p1db_0.2
} -result {-10.000 24.25 24.25 1}

cleanupTests

# ============================================================================
# model_fit.test  known answers for the model fit
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root model fit.tcl]
source [file join $root benches post tone.tcl]

# Band from 0.1 to 1 GHz, 40 points a decade
proc band {} {
    set result {}
    for {set k 0} {$k <= 40} {incr k} {lappend result [expr {1e8 * pow(10, $k / 40.0)}]}
    return $result
}

# Transfer of gain g, corners fl and fh, delay tau and sign
proc synthetic {g fl fh tau sign} {
    set shape [dict create gain [expr {$sign * $g}] f_high_pass $fl f_low_pass $fh delay $tau]
    set result {}
    foreach f [band] {lappend result [fit::transconductance $shape $f]}
    return $result
}

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# ----------------------------------------------------------------------------
# Transconductance
# ----------------------------------------------------------------------------

test transfer-known {gain, poles and delay of a known transfer} -body {
    set fit [fit::transfer [band] [synthetic 0.045 2e6 1.8e9 20e-12 1]]
    list [near [dict get $fit gain] 0.045 0.005] [near [dict get $fit f_low_pass] 1.8e9 0.02] \
         [near [dict get $fit delay] 20e-12 0.05] [near [dict get $fit f_high_pass] 2e6 0.25]
} -result {1 1 1 1}

test transfer-double {twice the transconductance fits as twice the gain} -body {
    set one [fit::transfer [band] [synthetic 0.045 2e6 1.8e9 20e-12 1]]
    set two [fit::transfer [band] [synthetic 0.090 2e6 1.8e9 20e-12 1]]
    near [dict get $two gain] [expr {2 * [dict get $one gain]}] 0.001
} -result 1

test transfer-lengths {frequencies and transfers of unequal length fail} -body {
    fit::transfer [lrange [band] 0 end-1] [synthetic 0.045 2e6 1.8e9 20e-12 1]
} -returnCodes error -match glob -result {*differ in length*}

test transfer-rising {a transfer rising with frequency has no low-pass pole} -body {
    set rising {}
    foreach f [band] {lappend rising [list [expr {0.04 * (1 + $f / 1e9)}] 0.0]}
    fit::transfer [band] $rising
} -returnCodes error -match glob -result {*no low-pass*}

test transfer-antiphase {a transfer in antiphase fails} -body {
    fit::transfer [band] [synthetic 0.043 2e6 1.8e9 10e-12 -1]
} -returnCodes error -match glob -result {*antiphase*}

test delays-causal {delays that are both positive stay, a negative one moves both} -body {
    list [fit::causal_delays 3e-11 5e-12] [fit::causal_delays 1e-11 -4e-12] [fit::causal_delays -4e-12 1e-11]
} -result {{3e-11 5e-12 0.0} {1.4e-11 0.0 4e-12} {0.0 1.4e-11 4e-12}}

# ----------------------------------------------------------------------------
# Match and noise
# ----------------------------------------------------------------------------

test match-known {r_in and c_in of a parallel RC} -body {
    set impedances {}
    foreach f [band] {
        lappend impedances [fit::div {1.0 0.0} [list [expr {1 / 48.0}] [expr {2 * $fit::pi * $f * 1.5e-12}]]]
    }
    set fit [fit::match [band] $impedances]
    list [near [dict get $fit r_in] 48.0 1e-6] [near [dict get $fit c_in] 1.5e-12 1e-6]
} -result {1 1}

# Densities at the source of a known own noise at the pin behind a divider
proc densities {white rise frequencies ratio} {
    set source [expr {4 * $fit::boltzmann * 290 * 50}]
    set result {}
    foreach f $frequencies {
        set own [expr {$white * $white + pow($rise * $f / 1e9, 2)}]
        lappend result [expr {sqrt($source + $own / ($ratio * $ratio))}]
    }
    return $result
}

test noise-known {white and rising parts of a known input noise} -body {
    set frequencies {2e8 4e8 6e8 8e8}
    set fit [fit::noise $frequencies [densities 0.5e-9 0.2e-9 $frequencies 0.48] {0.48 0.48 0.48 0.48}]
    list [near [dict get $fit noise_white] 0.5e-9 1e-6] [near [dict get $fit noise_rise] 0.2e-9 1e-4]
} -result {1 1}

test noise-double {twice the own noise density fits as twice both parts} -body {
    set frequencies {2e8 4e8 6e8 8e8}
    set fit [fit::noise $frequencies [densities 1.0e-9 0.4e-9 $frequencies 0.48] {0.48 0.48 0.48 0.48}]
    list [near [dict get $fit noise_white] 1.0e-9 1e-6] [near [dict get $fit noise_rise] 0.4e-9 1e-4]
} -result {1 1}

test noise-falling {noise that falls over the band has no rising part} -body {
    set densities [lreverse [densities 0.5e-9 0.2e-9 {2e8 4e8 6e8 8e8} 0.48]]
    set fit [fit::noise {2e8 4e8 6e8 8e8} $densities {0.48 0.48 0.48 0.48}]
    list [dict get $fit noise_rise] [expr {[dict get $fit noise_white] > 0.5e-9}]
} -result {0.0 1}

test divider-known {50 ohm into 50 ohm halves; a capacitance of 50 ohm reactance gives 1/sqrt(5)} -body {
    set f 500e6
    set c [expr {1.0 / (2 * $fit::pi * $f * 50.0)}]
    list [format %.4f [fit::divider 50.0 0.0 $f]] [format %.4f [fit::divider 50.0 $c $f]]
} -result [list 0.5000 [format %.4f [expr {1 / sqrt(5)}]]]

test noise-below-source {a density below the source's own fails} -body {
    fit::noise {2e8 4e8} {0.5e-9 0.5e-9} {0.5 0.5}
} -returnCodes error -match glob -result {*below the source*}

test noise-figure {the fitted noise gives back its noise figure} -body {
    # own noise equal to the source's at the pin: 3.01 dB
    set source [expr {4 * $fit::boltzmann * 290 * 50}]
    set fit [dict create noise_white [expr {0.5 * sqrt($source)}] noise_rise 0.0]
    format %.2f [fit::noise_figure_db $fit 5e8 0.5]
} -result 3.01

# ----------------------------------------------------------------------------
# Third-order term and intercept
# ----------------------------------------------------------------------------

# Phasors of a cubic c and a quintic d at the input through transfers
# h_low and h_high
proc intermodulation {c v1 v2 h_low h_high {d 0.0}} {
    set first  [expr {pow([fit::magnitude $v1], 2)}]
    set second [expr {pow([fit::magnitude $v2], 2)}]
    set q_low  [expr {0.75 * $c + $d * (1.25 * $first + 1.875 * $second)}]
    set q_high [expr {0.75 * $c + $d * (1.25 * $second + 1.875 * $first)}]
    set low  [fit::scale [fit::mul [fit::mul [fit::mul $v1 $v1] [fit::conj $v2]] $h_low] $q_low]
    set high [fit::scale [fit::mul [fit::mul [fit::mul $v2 $v2] [fit::conj $v1]] $h_high] $q_high]
    return [list $low $high]
}

# Tones at the pin and transfers at the products
set v1     {0.02 0.01}
set v2     {-0.005 0.021}
set h_low  {0.04 -0.01}
set h_high {0.035 -0.02}
set weight_low  [expr {1.25 * 0.0005 + 1.875 * 0.000466}]
set weight_high [expr {1.25 * 0.000466 + 1.875 * 0.0005}]

test normalized-cubic {a known cubic gives 3/4 of its size and the larger product's weight} -body {
    lassign [intermodulation -2.5 $v1 $v2 $h_low $h_high] low high
    lassign [fit::normalized_product $v1 $v2 $low $high $h_low $h_high] q weight
    list [format %.4f [expr {$q / 0.75}]] [expr {abs($weight / $weight_low - 1) < 1e-9}]
} -result {2.5000 1}

test normalized-double {twice the products give twice the size, the same weight} -body {
    lassign [intermodulation 0.7 $v1 $v2 $h_low $h_high] low high
    lassign [fit::normalized_product $v1 $v2 [fit::scale $low 2] [fit::scale $high 2] $h_low $h_high] q weight
    list [format %.4f [expr {$q / 0.75}]] [expr {abs($weight / $weight_low - 1) < 1e-9}]
} -result {1.4000 1}

test normalized-worst {unequal products give the larger, with its own weight, in either order} -body {
    set low2  [lindex [intermodulation 2.0 $v1 $v2 $h_low $h_high] 0]
    set high3 [lindex [intermodulation 3.0 $v1 $v2 $h_low $h_high] 1]
    set low3  [lindex [intermodulation 3.0 $v1 $v2 $h_low $h_high] 0]
    set high2 [lindex [intermodulation 2.0 $v1 $v2 $h_low $h_high] 1]
    lassign [fit::normalized_product $v1 $v2 $low2 $high3 $h_low $h_high] q_a weight_a
    lassign [fit::normalized_product $v1 $v2 $low3 $high2 $h_low $h_high] q_b weight_b
    list [format %.4f [expr {$q_a / 0.75}]] [format %.4f [expr {$q_b / 0.75}]] \
         [expr {abs($weight_a / $weight_high - 1) < 1e-9}] [expr {abs($weight_b / $weight_low - 1) < 1e-9}]
} -result {3.0000 3.0000 1 1}

test normalized-quintic {a quintic adds its weight times its size} -body {
    lassign [intermodulation -2.5 $v1 $v2 $h_low $h_high -900.0] low high
    lassign [fit::normalized_product $v1 $v2 $low $high $h_low $h_high] q weight
    format %.4f [expr {$q - 0.75 * 2.5 - 900.0 * $weight}]
} -result 0.0000

# Normalized products of a cubic c and a quintic d at two tone levels,
# the second tone 0.9 times the first and in quadrature
proc two_levels {c d low_volts high_volts} {
    global h_low h_high
    set result {}
    foreach volts [list $low_volts $high_volts] {
        set first  [list $volts 0.0]
        set second [list 0.0 [expr {0.9 * $volts}]]
        lassign [intermodulation $c $first $second $h_low $h_high $d] low high
        lappend result [fit::normalized_product $first $second $low $high $h_low $h_high]
    }
    return $result
}

proc coefficients {pair} {
    lmap value $pair {format %.4g $value}
}

test cubic-quintic-known {a compressive cubic and quintic of one sign come back} -body {
    lassign [two_levels -12.0 -800.0 0.0025 0.025] lower upper
    coefficients [fit::cubic_quintic $lower $upper -1]
} -result {-12 -800}

test cubic-quintic-opposite {a quintic against the cubic comes back with its sign} -body {
    lassign [two_levels -12.0 300.0 0.0025 0.025] lower upper
    coefficients [fit::cubic_quintic $lower $upper -1]
} -result {-12 300}

test cubic-quintic-expanding {an expanding cubic and quintic come back positive} -body {
    lassign [two_levels 5.0 150.0 0.0025 0.025] lower upper
    coefficients [fit::cubic_quintic $lower $upper 1]
} -result {5 150}

test cubic-quintic-cubic {a cubic alone gives no quintic} -body {
    lassign [two_levels -12.0 0.0 0.0025 0.025] lower upper
    lassign [fit::cubic_quintic $lower $upper -1] cubic quintic
    list [format %.4g $cubic] [expr {abs($quintic) < 1e-9}]
} -result {-12 1}

test cubic-quintic-double {twice the products give twice both terms} -body {
    lassign [two_levels -12.0 -800.0 0.0025 0.025] lower upper
    set lower [list [expr {2 * [lindex $lower 0]}] [lindex $lower 1]]
    set upper [list [expr {2 * [lindex $upper 0]}] [lindex $upper 1]]
    coefficients [fit::cubic_quintic $lower $upper -1]
} -result {-24 -1600}

test cubic-quintic-order {the runs give the same terms in either order} -body {
    lassign [two_levels -12.0 -800.0 0.0025 0.025] lower upper
    list [coefficients [fit::cubic_quintic $lower $upper -1]] [coefficients [fit::cubic_quintic $upper $lower -1]]
} -result {{-12 -800} {-12 -800}}

test cubic-quintic-null {products that reach zero below the lower run hold no cubic} -body {
    fit::cubic_quintic {1.0 1e-4} {5.0 2e-4} -1
} -returnCodes error -match glob -result {*fall to zero*}

test cubic-quintic-missing {a missing, garbled or repeated run or a bad sign fails} -body {
    list [catch {fit::cubic_quintic {9.0} {9.5 2e-3} -1}] [catch {fit::cubic_quintic {9.0 abc} {9.5 2e-3} -1}] \
         [catch {fit::cubic_quintic {0.0 1e-4} {9.5 2e-3} -1}] [catch {fit::cubic_quintic {9.0 2e-3} {9.5 2e-3} -1}] \
         [catch {fit::cubic_quintic {9.0 1e-4} {9.5 2e-3} 0}]
} -result {1 1 1 1 1}

test worst-product {the larger of two unequal products, in either order} -body {
    list [fit::worst_product 1e-5 3e-5] [fit::worst_product 3e-5 1e-5]
} -result {3e-5 3e-5}

test worst-product-missing {a zero, negative or garbled product fails} -body {
    list [catch {fit::worst_product 0.0 1e-5}] [catch {fit::worst_product 1e-5 -2e-5}] \
         [catch {fit::worst_product 1e-5 nan}] [catch {fit::worst_product {} 1e-5}]
} -result {1 1 1 1}

test compressive-both-ways {tones below their small-signal gain compress, above it expand} -body {
    set v1 {0.02 0.0}
    set v2 {0.0 0.02}
    set h1 {0.05 -0.01}
    set h2 {0.048 -0.012}
    set low1  [fit::scale [fit::mul $v1 $h1] 0.95]
    set low2  [fit::scale [fit::mul $v2 $h2] 0.95]
    set high1 [fit::scale [fit::mul $v1 $h1] 1.05]
    set high2 [fit::scale [fit::mul $v2 $h2] 1.05]
    list [fit::compressive $v1 $v2 $low1 $low2 $h1 $h2] [fit::compressive $v1 $v2 $high1 $high2 $h1 $h2]
} -result {1 0}

test intercept-known {fundamental 40 dB over the third order extrapolates tenfold} -body {
    format %.4f [fit::intercept 0.01 1.0 1e-4]
} -result 1.0000

test intercept-missing {no intermodulation fails} -body {
    fit::intercept 0.01 1.0 0.0
} -returnCodes error -match glob -result {*no intermodulation*}

test available-power {1 V at the pin behind a divider of one half is 10 dBm available} -body {
    format %.3f [fit::available_dbm 1.0 0.5]
} -result 10.000

# ----------------------------------------------------------------------------
# Two-tone runs
# ----------------------------------------------------------------------------

# Samples of two equal cosines of amplitude a at f1 and f2 and of their
# image through g (x + c x^3 + d x^5), every step seconds from start over
# length
proc cubic_run {a c g f1 f2 start length step {d 0.0}} {
    set times {}
    set inputs {}
    set outputs {}
    set count [expr {round($length / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * $step}]
        set x [expr {$a * cos(2 * $fit::pi * $f1 * $t + 0.3) + $a * cos(2 * $fit::pi * $f2 * $t - 1.1)}]
        lappend times $t
        lappend inputs $x
        lappend outputs [expr {$g * ($x + $c * $x ** 3 + $d * $x ** 5)}]
    }
    return [list $times $inputs $outputs]
}

test beat-window {tones 10 MHz apart on 10 MHz multiples read over 100 ns} -body {
    lassign [fit::beat_window 490e6 500e6 300e-9] start stop
    list [format %.1f [expr {1e9 * $start}]] [format %.1f [expr {1e9 * $stop}]]
} -result {300.0 400.0}

test beat-window-fraction {tones off whole periods of their beat are refused} -body {
    fit::beat_window 495e6 505e6 300e-9
} -returnCodes error -match glob -result {*not whole periods*}

test beat-window-equal {equal tones make no beat} -body {
    fit::beat_window 500e6 500e6 0
} -returnCodes error -match glob -result {*no beat*}

test sampled-window {samples spanning the window give its ends, short ones fail} -body {
    set times {}
    for {set k 0} {$k <= 400} {incr k} {lappend times [format %.6e [expr {1.89299e-6 + $k * 5e-12}]]}
    lassign [fit::sampled_window $times 2e-9] start stop
    list [expr {$start == [lindex $times 0] && $stop == [lindex $times end]}] \
         [catch {fit::sampled_window [lrange $times 0 end-2] 2e-9}] [catch {fit::sampled_window {1e-9} 2e-9}]
} -result {1 1 1}

test two-tone-known {a known cubic gives its size and its intercept} -body {
    lassign [cubic_run 0.01 -4.0 0.05 490e6 500e6 300e-9 100e-9 5e-12] times inputs outputs
    set products [fit::two_tone $times $inputs $outputs 490e6 500e6 300e-9 400e-9]
    set size [dict with products {
        expr {[lindex [fit::normalized_product $v1 $v2 $lower $upper {0.05 0.0} {0.05 0.0}] 0] / 0.75}
    }]
    set compressive [dict with products {fit::compressive $v1 $v2 $y1 $y2 {0.05 0.0} {0.05 0.0}}]
    # sqrt(4 / (3 * 4)) V into 50 ohm, -0.792 dBm, less 9/4 c a^2 of compression
    set expected [expr {10 * log10(4.0 / 12 * (1 - 9e-4) / 400 / 1e-3)}]
    list [format %.4f $size] $compressive [expr {abs([fit::two_tone_dbm 0.01 $products] - $expected) < 0.01}]
} -result {4.0000 1 1}

test two-tone-sign {an expanding cubic reads as expanding, with the same size} -body {
    lassign [cubic_run 0.01 4.0 0.05 490e6 500e6 300e-9 100e-9 5e-12] times inputs outputs
    set products [fit::two_tone $times $inputs $outputs 490e6 500e6 300e-9 400e-9]
    set normalized [dict with products {fit::normalized_product $v1 $v2 $lower $upper {0.05 0.0} {0.05 0.0}}]
    list [format %.4f [expr {[lindex $normalized 0] / 0.75}]] \
         [dict with products {fit::compressive $v1 $v2 $y1 $y2 {0.05 0.0} {0.05 0.0}}]
} -result {4.0000 0}

test two-tone-double {twice the cubic lowers the intercept by 3.01 dB} -body {
    lassign [cubic_run 0.01 -4.0 0.05 490e6 500e6 300e-9 100e-9 5e-12] times inputs outputs
    set one [fit::two_tone_dbm 0.01 [fit::two_tone $times $inputs $outputs 490e6 500e6 300e-9 400e-9]]
    lassign [cubic_run 0.01 -8.0 0.05 490e6 500e6 300e-9 100e-9 5e-12] times inputs outputs
    set two [fit::two_tone_dbm 0.01 [fit::two_tone $times $inputs $outputs 490e6 500e6 300e-9 400e-9]]
    format %.2f [expr {$one - $two}]
} -result 3.01

test two-tone-quintic {runs at two levels give back a known cubic and quintic} -body {
    set runs {}
    foreach a {0.005 0.05} {
        lassign [cubic_run $a -4.0 0.05 490e6 500e6 300e-9 100e-9 5e-12 -300.0] times inputs outputs
        set products [fit::two_tone $times $inputs $outputs 490e6 500e6 300e-9 400e-9]
        lappend runs [dict with products {fit::normalized_product $v1 $v2 $lower $upper {0.05 0.0} {0.05 0.0}}]
        set compressive [dict with products {fit::compressive $v1 $v2 $y1 $y2 {0.05 0.0} {0.05 0.0}}]
    }
    coefficients [fit::cubic_quintic {*}$runs [expr {$compressive ? -1 : 1}]]
} -result {-4 -300}

test two-tone-outside {a window beyond the samples fails} -body {
    lassign [cubic_run 0.01 -4.0 0.05 490e6 500e6 300e-9 50e-9 5e-12] times inputs outputs
    fit::two_tone $times $inputs $outputs 490e6 500e6 300e-9 400e-9
} -returnCodes error -match glob -result {*outside the data*}

test growth-cubic {a cubic's products grow 3 dB per dB, levels in either order} -body {
    set a 0.0158114
    set b 0.05
    set third_a [expr {0.75 * 4 * $a ** 3}]
    set third_b [expr {0.75 * 4 * $b ** 3}]
    list [format %.3f [fit::third_order_growth $a $third_a $b $third_b 0.2]] \
         [format %.3f [fit::third_order_growth $b $third_b $a $third_a 0.2]]
} -result {3.000 3.000}

test growth-square {products growing 2 dB per dB are refused} -body {
    fit::third_order_growth 0.0158114 1e-6 0.05 1e-5 0.2
} -returnCodes error -match glob -result {*2.00 dB per dB*}

test growth-double {one product off by a factor of 2 is refused, at either level} -body {
    set a 0.0158114
    set b 0.05
    set third_a [expr {0.75 * 4 * $a ** 3}]
    set third_b [expr {0.75 * 4 * $b ** 3}]
    list [catch {fit::third_order_growth $a [expr {2 * $third_a}] $b $third_b 0.2}] \
         [catch {fit::third_order_growth $a $third_a $b [expr {2 * $third_b}] 0.2}]
} -result {1 1}

# Products growing by the given dB per 10 dB from 5 to 28.1 mV per tone
proc grown {per_10_db} {
    set a 0.005
    set b 0.0281171
    set third_a 1e-8
    set third_b [expr {$third_a * pow($b / $a, $per_10_db / 10.0)}]
    return [list $a $third_a $b $third_b]
}

test growth-range {growth inside 30 +/- 1 dB per 10 dB passes, in either level order} -body {
    lassign [grown 30.8] a third_a b third_b
    set up [fit::third_order_growth $a $third_a $b $third_b 0.1]
    lassign [grown 29.2] a third_a b third_b
    set down [fit::third_order_growth $b $third_b $a $third_a 0.1]
    list [format %.2f [expr {10 * $up}]] [format %.2f [expr {10 * $down}]]
} -result {30.80 29.20}

test growth-outside {growth of 31.2 or 28.8 dB per 10 dB fails, in either level order} -body {
    set result {}
    foreach per_10_db {31.2 28.8} {
        lassign [grown $per_10_db] a third_a b third_b
        lappend result [catch {fit::third_order_growth $a $third_a $b $third_b 0.1}] \
                       [catch {fit::third_order_growth $b $third_b $a $third_a 0.1}]
    }
    set result
} -result {1 1 1 1}

test growth-quintic {products with a quintic that adds 2 dB at 28.1 mV fail} -body {
    lassign [grown 30.0] a third_a b third_b
    fit::third_order_growth $a $third_a $b [expr {$third_b * pow(10, 2.0 / 20)}] 0.1
} -returnCodes error -match glob -result {*3.13 dB per dB*}

test growth-missing {a missing, garbled or repeated level fails} -body {
    list [catch {fit::third_order_growth 0.0158 0.0 0.05 1e-5 0.2}] \
         [catch {fit::third_order_growth 0.0158 1e-7 abc 1e-5 0.2}] \
         [catch {fit::third_order_growth 0.05 1e-7 0.05 1e-5 0.2}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Wake-up and the parameter file
# ----------------------------------------------------------------------------

test wake-tau {an envelope reaching 1 dB of final at 221.9 ns has a 100 ns constant} -body {
    format %.1f [expr {1e9 * [fit::wake_tau 221.87e-9 1.0]}]
} -result 100.0

test wake-zero {no settling time fails} -body {
    fit::wake_tau 0 1.0
} -returnCodes error -match glob -result {*not positive*}

test parameters-garbled {a parameter that is not a number is not written} -body {
    fit::write_parameters [file join [temporaryDirectory] garbled.params] {} {gain_p nan?}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Phasor
# ----------------------------------------------------------------------------

test phasor-phase {a cosine of known phase gives its phasor, sign included} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend times $t
        lappend values [expr {0.3 * cos(2 * $fit::pi * 500e6 * $t - 0.6)}]
    }
    lassign [tone::phasor $times $values 500e6 0 20e-9] re im
    list [format %.4f $re] [format %.4f $im]
} -result [list [format %.4f [expr {0.3 * cos(-0.6)}]] [format %.4f [expr {0.3 * sin(-0.6)}]]]

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

test bench-no-header {the model bench fails when its header is missing} -body {
    set folder [file join [temporaryDirectory] bench]
    file mkdir $folder
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder none.spice] \
        SIGNOFF_NETLIST=[file join $folder none.spice] SIGNOFF_CORNER=typical \
        tclsh [file join $root model model_bench.tcl] 2>@1} output]
    file delete -force $folder
    list $status [string match "*no file*none.spice*" $output]
} -result {1 1}

test bench-no-folder {the model bench fails outside a sign-off run} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root model model_bench.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests

# ============================================================================
# fit.tcl  model parameters from transistor simulations
# ============================================================================

namespace eval fit {
    variable pi        [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable source_ohm 50.0
}

# ----------------------------------------------------------------------------
# Complex numbers as {real imag}
# ----------------------------------------------------------------------------

proc fit::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {error "division by zero"}
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fit::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc fit::conj {a} {return [list [lindex $a 0] [expr {-[lindex $a 1]}]]}
proc fit::magnitude {a} {return [expr {hypot([lindex $a 0], [lindex $a 1])}]}
proc fit::angle {a} {return [expr {atan2([lindex $a 1], [lindex $a 0])}]}
proc fit::scale {a k} {return [list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]]}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

# Weighted fit of y = sum_k c_k basis_k(x); rows is a list of {weight y
# basis...}. Returns the coefficients.
proc fit::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 2}]
    if {[llength $rows] < $n} {error "[llength $rows] points for $n coefficients"}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {set m($i,$j) 0.0}
    }
    foreach row $rows {
        set w [lindex $row 0]
        set y [lindex $row 1]
        set basis [lrange $row 2 end]
        for {set i 0} {$i < $n} {incr i} {
            set bi [lindex $basis $i]
            for {set j 0} {$j < $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $w * $w * $bi * [lindex $basis $j]}]
            }
            set m($i,$n) [expr {$m($i,$n) + $w * $w * $bi * $y}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs($m($r,$col)) > abs($m($pivot,$col))} {set pivot $r}
        }
        if {abs($m($pivot,$col)) < 1e-300} {error "singular fit"}
        if {$pivot != $col} {
            for {set j 0} {$j <= $n} {incr j} {
                set t $m($col,$j)
                set m($col,$j) $m($pivot,$j)
                set m($pivot,$j) $t
            }
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $col} continue
            set f [expr {$m($r,$col) / $m($col,$col)}]
            for {set j $col} {$j <= $n} {incr j} {
                set m($r,$j) [expr {$m($r,$j) - $f * $m($col,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {lappend result [expr {$m($i,$n) / $m($i,$i)}]}
    return $result
}

# ----------------------------------------------------------------------------
# Transconductance
# ----------------------------------------------------------------------------

# Band-pass shape H(jw) = (jw / (jw + wl)) / (1 + jw / wh)
proc fit::shape {frequency f_high_pass f_low_pass} {
    set high [div [list 0.0 $frequency] [list $f_high_pass $frequency]]
    set low  [div {1.0 0.0} [list 1.0 [expr {$frequency / $f_low_pass}]]]
    return [mul $high $low]
}

# Mid-band gain, poles and delay of one output's transconductance.
# The magnitude gives the gain and the low-pass pole. With x = f / 1 GHz,
#   1 / |G|^2 = A + C x^2,  A = 1 / g^2,  C = (1 GHz / fh)^2 / g^2
# each point weighted to a relative error. The high-pass corner lies far
# below the band, where it moves the magnitude too little to be read, so it
# comes from the phase with the delay. Less the low-pass pole's phase,
#   phase = fl / f - w tau
# for fl much below f, again linear in the unknowns.
proc fit::transfer {frequencies transfers} {
    if {[llength $frequencies] != [llength $transfers]} {error "frequencies and transfers differ in length"}
    set rows {}
    foreach f $frequencies g $transfers {
        if {$f <= 0} {error "frequency $f is not positive"}
        if {[lindex $g 0] <= 0} {error "transfer at $f Hz is in antiphase"}
        set x [expr {$f / 1e9}]
        set y [expr {1.0 / pow([magnitude $g], 2)}]
        lappend rows [list [expr {1.0 / $y}] $y 1.0 [expr {$x * $x}]]
    }
    lassign [least_squares $rows] a c
    if {$a <= 0} {error "the magnitude fits no mid-band gain"}
    if {$c <= 0} {error "no low-pass roll-off in the data (C = $c)"}
    set gain [expr {1.0 / sqrt($a)}]
    set f_low_pass [expr {1e9 * sqrt($a / $c)}]

    set rows {}
    foreach f $frequencies g $transfers {
        set x [expr {$f / 1e9}]
        set phase [expr {[angle $g] + atan($f / $f_low_pass)}]
        lappend rows [list 1.0 $phase [expr {1.0 / $x}] [expr {-$x}]]
    }
    lassign [least_squares $rows] high slope
    if {$high <= 0} {error "no high-pass phase lead in the data (fl = [expr {1e9 * $high}] Hz)"}
    set delay [expr {$slope / (2 * $::fit::pi * 1e9)}]
    return [dict create gain $gain f_high_pass [expr {1e9 * $high}] f_low_pass $f_low_pass delay $delay]
}

# Fitted transconductance of one output at one frequency
proc fit::transconductance {shape_fit frequency} {
    set h [scale [shape $frequency [dict get $shape_fit f_high_pass] [dict get $shape_fit f_low_pass]] \
        [dict get $shape_fit gain]]
    set turn [expr {-2 * $::fit::pi * $frequency * [dict get $shape_fit delay]}]
    return [mul $h [list [expr {cos($turn)}] [expr {sin($turn)}]]]
}

# Delays of the two outputs. A causal model cannot lead, so when either
# delay comes out negative both move later by the same amount; that keeps
# their difference, and so the imbalance and the magnitudes, and shifts only
# the common phase. Returns the two delays and the shift.
proc fit::causal_delays {delay_p delay_n} {
    set shift [expr {max(0.0, -min($delay_p, $delay_n))}]
    return [list [expr {$delay_p + $shift}] [expr {$delay_n + $shift}] $shift]
}

# ----------------------------------------------------------------------------
# Input match
# ----------------------------------------------------------------------------

# Parallel r_in and c_in from the admittance, Y = 1 / r_in + j w c_in
proc fit::match {frequencies impedances} {
    set conductance 0.0
    set numerator 0.0
    set denominator 0.0
    foreach f $frequencies z $impedances {
        set y [div {1.0 0.0} $z]
        set omega [expr {2 * $::fit::pi * $f}]
        set conductance [expr {$conductance + [lindex $y 0]}]
        set numerator [expr {$numerator + $omega * [lindex $y 1]}]
        set denominator [expr {$denominator + $omega * $omega}]
    }
    set conductance [expr {$conductance / [llength $frequencies]}]
    if {$conductance <= 0} {error "input conductance $conductance is not positive"}
    set capacitance [expr {$numerator / $denominator}]
    if {$capacitance < 0} {error "input capacitance $capacitance is negative"}
    return [dict create r_in [expr {1.0 / $conductance}] c_in $capacitance]
}

# |v(rfin) / v(source)| of a 50 ohm source into r_in parallel to c_in
proc fit::divider {r_in c_in frequency} {
    set impedance [div {1.0 0.0} [list [expr {1.0 / $r_in}] [expr {2 * $::fit::pi * $frequency * $c_in}]]]
    set total [list [expr {[lindex $impedance 0] + $::fit::source_ohm}] [lindex $impedance 1]]
    return [magnitude [div $impedance $total]]
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# The .noise input-referred density at the source, inoise, holds the 50 ohm
# source at 290 K. Less that, and scaled by |v(rfin) / v(vsig)|, it is the
# amplifier's own noise at the pin, fitted with x = f / 1 GHz as
#   e^2 = noise_white^2 + (noise_rise x)^2
# Where the noise does not rise over the band the rising part is zero and
# the white part is the weighted mean.
proc fit::noise {frequencies densities ratios} {
    set source [expr {4 * $::fit::boltzmann * 290 * $::fit::source_ohm}]
    set rows {}
    foreach f $frequencies density $densities ratio $ratios {
        set own [expr {($density * $density - $source) * $ratio * $ratio}]
        if {$own <= 0} {error "noise at $f Hz is below the source's own"}
        set x [expr {$f / 1e9}]
        lappend rows [list [expr {1.0 / $own}] $own 1.0 [expr {$x * $x}]]
    }
    lassign [least_squares $rows] n0 n2
    if {$n2 <= 0} {
        set n0 [lindex [least_squares [lmap row $rows {lrange $row 0 2}]] 0]
        set n2 0.0
    }
    if {$n0 <= 0} {error "white noise fits as $n0"}
    return [dict create noise_white [expr {sqrt($n0)}] noise_rise [expr {sqrt($n2)}]]
}

# Noise figure of the fitted noise at the pin, with the source and the
# divider |v(rfin) / v(vsig)| at that frequency
proc fit::noise_figure_db {noise_fit frequency ratio} {
    set own [expr {pow([dict get $noise_fit noise_white], 2)
                   + pow([dict get $noise_fit noise_rise] * $frequency / 1e9, 2)}]
    set source [expr {4 * $::fit::boltzmann * 290 * $::fit::source_ohm}]
    return [expr {10 * log10(1 + $own / ($ratio * $ratio * $source))}]
}

# ----------------------------------------------------------------------------
# Third-order term
# ----------------------------------------------------------------------------

# One beat period from start. The tones and their third-order products then
# all lie on whole periods of the window; tones that do not are refused.
proc fit::beat_window {first_hz second_hz start} {
    set beat [expr {abs($second_hz - $first_hz)}]
    if {$beat <= 0} {error "tones at $first_hz and $second_hz Hz make no beat"}
    set cycles [expr {$first_hz / $beat}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error "tones at $first_hz and $second_hz Hz are not whole periods of their beat"
    }
    return [list $start [expr {$start + 1.0 / $beat}]]
}

# Window of a sampled run, from its first sample to its last, which must
# span the given window within half a sample. The last sample's printed time
# may fall a rounding short of start + window, so the end is read, not added.
proc fit::sampled_window {times window} {
    if {[llength $times] < 2} {error "a run of [llength $times] samples has no window"}
    set start [lindex $times 0]
    set stop  [lindex $times end]
    set step  [expr {[lindex $times 1] - $start}]
    if {abs($stop - $start - $window) > $step / 2} {
        error "samples span [expr {$stop - $start}] s, not $window s"
    }
    return [list $start $stop]
}

# Phasors of a two-tone run over one window: the tones at the pin (v1, v2),
# the tones at the output (y1, y2), and the products at 2 f1 - f2 (lower)
# and 2 f2 - f1 (upper)
proc fit::two_tone {times inputs outputs first_hz second_hz start stop} {
    set lower_hz [expr {2 * $first_hz - $second_hz}]
    set upper_hz [expr {2 * $second_hz - $first_hz}]
    set result [dict create]
    foreach name {v1 v2 y1 y2 lower upper} signal {inputs inputs outputs outputs outputs outputs} \
            f [list $first_hz $second_hz $first_hz $second_hz $lower_hz $upper_hz] {
        dict set result $name [tone::phasor $times [set $signal] $f $start $stop]
    }
    return $result
}

# The larger of the two products' amplitudes, which sets the intercept
proc fit::worst_product {lower upper} {
    foreach value [list $lower $upper] {
        if {![string is double -strict $value] || !($value > 0)} {error "product amplitude $value is not positive"}
    }
    return [expr {max($lower, $upper)}]
}

# Two tones V1 at f1 and V2 at f2 at the pin give, through y = x + c x^3
# + d x^5 at the input and the small-signal transfer H,
#   Y(2 f1 - f2) = H(2 f1 - f2) V1^2 conj(V2) ((3/4) c + d w1)
#   Y(2 f2 - f1) = H(2 f2 - f1) V2^2 conj(V1) ((3/4) c + d w2)
#   w1 = (5/4) |V1|^2 + (15/8) |V2|^2,  w2 = (5/4) |V2|^2 + (15/8) |V1|^2
# Arguments are phasors. Returns the larger product's abs((3/4) c + d w)
# and its weight w, so that the model's intercept is that of the worse
# product.
proc fit::normalized_product {v1 v2 lower upper h_lower h_upper} {
    set low  [magnitude [div $lower [mul [mul [mul $v1 $v1] [conj $v2]] $h_lower]]]
    set high [magnitude [div $upper [mul [mul [mul $v2 $v2] [conj $v1]] $h_upper]]]
    set worst [worst_product $low $high]
    set first  [expr {pow([magnitude $v1], 2)}]
    set second [expr {pow([magnitude $v2], 2)}]
    if {$low >= $high} {return [list $worst [expr {1.25 * $first + 1.875 * $second}]]}
    return [list $worst [expr {1.25 * $second + 1.875 * $first}]]
}

# Cubic and quintic through the normalized products {q weight} of two runs,
# the cubic with the given sign (-1 where the tones compress). Between zero
# and the upper run the products must keep the cubic's sign, so that abs(q)
# is linear in the weight; a line that reaches zero below the lower run
# holds no cubic.
proc fit::cubic_quintic {lower_run upper_run sign} {
    if {[llength $lower_run] != 2 || [llength $upper_run] != 2} {error "each run needs a product and a weight"}
    foreach value [concat $lower_run $upper_run] {
        if {![string is double -strict $value] || !($value > 0)} {error "product or weight $value is not positive"}
    }
    if {$sign != 1 && $sign != -1} {error "sign $sign is neither 1 nor -1"}
    lassign $lower_run q_lower w_lower
    lassign $upper_run q_upper w_upper
    if {$w_lower == $w_upper} {error "both runs have the weight $w_lower"}
    set slope [expr {($q_upper - $q_lower) / ($w_upper - $w_lower)}]
    set base  [expr {$q_lower - $slope * $w_lower}]
    if {$base <= 0} {error "the products fall to zero below the lower run, so no cubic holds them"}
    return [list [expr {$sign * $base / 0.75}] [expr {$sign * $slope}]]
}

# Growth of the third-order products between two tone levels, in dB per dB
# of tone (3 for a cubic). Products on a settling bias, on a higher order or
# on the numerical floor grow otherwise, and no intercept is taken from them.
proc fit::third_order_growth {level_a third_a level_b third_b tolerance} {
    foreach value [list $level_a $third_a $level_b $third_b] {
        if {![string is double -strict $value] || !($value > 0)} {error "level or product $value is not positive"}
    }
    if {$level_a == $level_b} {error "both runs have the tone level $level_a"}
    set growth [expr {log($third_b / $third_a) / log($level_b / $level_a)}]
    if {abs($growth - 3) > $tolerance} {
        error [format "third-order products grow by %.2f dB per dB of tone, not 3" $growth]
    }
    return $growth
}

# Whether the tones' own gain lies below the small-signal transfer H at their
# frequencies; the phase of the products is not used, because at the small
# levels of the fit the two products disagree in phase.
proc fit::compressive {v1 v2 fundamental1 fundamental2 h1 h2} {
    set large [expr {[magnitude [div $fundamental1 $v1]] + [magnitude [div $fundamental2 $v2]]}]
    set small [expr {[magnitude $h1] + [magnitude $h2]}]
    return [expr {$large < $small}]
}

# Intercept amplitude from the fundamental and third-order amplitudes of
# equal tones of amplitude a
proc fit::intercept {a fundamental third} {
    if {$third <= 0 || $fundamental <= 0} {error "no tone or no intermodulation"}
    return [expr {$a * sqrt($fundamental / $third)}]
}

# Intercept of a two-tone run as available power, from the tones'
# open-circuit amplitude at the source and the output's phasors
proc fit::two_tone_dbm {source_volts phasors} {
    set fundamental [expr {([magnitude [dict get $phasors y1]] + [magnitude [dict get $phasors y2]]) / 2}]
    set third [worst_product [magnitude [dict get $phasors lower]] [magnitude [dict get $phasors upper]]]
    return [available_dbm [intercept $source_volts $fundamental $third] 1.0]
}

# Available power in dBm from the source whose open-circuit amplitude puts
# the given amplitude on the pin, through the divider ratio
proc fit::available_dbm {pin_amplitude ratio} {
    set source [expr {$pin_amplitude / $ratio}]
    return [expr {10 * log10($source * $source / (8 * $::fit::source_ohm) / 1e-3)}]
}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# Time constant of an envelope 1 - exp(-t / tau) that comes within band_db of
# final at the settling time
proc fit::wake_tau {settle band_db} {
    if {$settle <= 0} {error "settling time $settle is not positive"}
    return [expr {$settle / log(1.0 / (1.0 - pow(10, -$band_db / 20.0)))}]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

proc fit::write_parameters {path header parameters} {
    dict for {name value} $parameters {
        if {![string is double -strict $value] || $value != $value} {
            error "parameter $name is not a number: $value"
        }
    }
    set handle [open $path w]
    foreach line $header {puts $handle "# $line"}
    dict for {name value} $parameters {puts $handle [format "%-14s %.6e" $name $value]}
    close $handle
}

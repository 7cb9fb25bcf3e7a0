#!/usr/bin/env tclsh
# ============================================================================
# model_bench.tcl  fit the model at one corner and compare it
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here fit.tcl]
source [file join $root benches post tone.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Settings of the comparison
set compare_hz   500e6
set model_volts  0.01
set wake_hz      200e6
set band_db      1.0

# Two tones 10 MHz apart at three levels per tone at the source. The cubic
# comes from the lowest, the quintic from the highest, and the model is
# compared with the transistors at the middle one, which the fit does not
# use. Closer tones give slightly larger products but need longer runs
# (datasheet 8.3). Each run starts from the operating point, ramps the tones
# in, and is read over one beat period once the gate networks and amplifier
# N have settled.
set tone_hz       {490e6 500e6}
set cubic_volts   0.005
set compare_volts 0.0281171
set quintic_volts 0.05
set tone_ramp_s   20e-9
set settle_s      500e-9

# Steps of 80 ps leave a numerical floor 60 to 77 dB below the tones, which
# swamps the products below about 30 mV per tone at typical and fast. At
# 40 ps the floor lies near -110 dBc, and 20 ps moves the products by less
# than 0.01 dB.
set tone_step_s   40e-12

# Between the cubic's level and the comparison level the larger product
# must grow by 30 +/- 1 dB per 10 dB where row iip3_agree compares the two,
# as a cubic's does. A settling bias, the numerical floor or a higher order
# grows otherwise. The other corners only report the agreement, and there
# the growth must stay within 30 +/- 4 dB, because at slow a fifth order
# lifts it to about 30.9 dB and the quintic carries that part.
set agree_corner  typical
set growth_limit  0.1
set growth_sanity 0.4

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)]} {fail "$name is not set"}
}
set run     $::env(SIGNOFF_DIR)
set corner  $::env(SIGNOFF_CORNER)
foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
    if {![file exists $path]} {fail "no file $path"}
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}

# ----------------------------------------------------------------------------
# Transistor simulations
# ----------------------------------------------------------------------------

set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file exists $spiceinit]} {fail "no ngspice start-up file at $spiceinit"}
file copy -force $spiceinit [file join $run .spiceinit]
set ::env(PDK) ihp-sg13g2

# One deck of the header, the blocks, the top level, the rig's parameters
# and a rig; returns the log
proc simulate {name rig {parameters {}}} {
    global run root
    set deck [file join $run $name.sp]
    set handle [open $deck w]
    puts $handle "* Jiant model fit: $name at $::env(SIGNOFF_CORNER)"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle ".include [file join $root cells lnta.sp]"
    dict for {key value} $parameters {puts $handle ".param $key=[format %.6g $value]"}
    puts $handle ".include [file join $root $rig]"
    puts $handle ".end"
    close $handle

    set start [pwd]
    cd $run
    set status [catch {exec ngspice -b $deck > $name.log 2>@1}]
    cd $start
    set handle [open [file join $run $name.log]]
    set log [read $handle]
    close $handle
    if {$status} {fail "ngspice failed on $name (see $name.log)"}
    if {[regexp -line {^\s*Error.*$} $log line]} {fail "$name: $line"}
    return $log
}

proc figure {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the log"
    }
    return $value
}

proc table {name} {
    global run
    return [tone::read_table [file join $run $name]]
}

# Columns of a table as lists, by name
proc columns {table names} {
    set result {}
    foreach name $names {
        lassign [tone::column $table $name] scale values
        lappend result $values
    }
    return [linsert $result 0 $scale]
}

if {[catch {
    lassign $tone_hz f1 f2
    lassign [fit::beat_window $f1 $f2 $settle_s] window_start window_stop

    set log [simulate ac model/rigs/ac.sp]
    set supply_ma [figure $log supply_ma]
    simulate noise model/rigs/noise.sp

    # The table is read from a little before and to a little after the window
    foreach name {tones_cubic tones_compare tones_quintic} volts [list $cubic_volts $compare_volts $quintic_volts] {
        simulate $name model/rigs/tones.sp [dict create \
            tone_volts $volts first_hz $f1 second_hz $f2 ramp_s $tone_ramp_s step_s $tone_step_s \
            start_s [expr {$window_start - 1e-9}] stop_s [expr {$window_stop + 1e-9}]]
        file rename -force [file join $run tones.dat] [file join $run $name.dat]
    }
    set log [simulate leak benches/rigs/leak.sp]
    set power_down_ua [figure $log ipd_ua]
    simulate wake benches/rigs/wake.sp [dict create sleep_at_s 10e-6 sleep_s 1e-6 stop_s 3e-6]
} message]} {fail $message}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

proc complex_list {res ims} {
    set result {}
    foreach re $res im $ims {lappend result [list $re $im]}
    return $result
}

if {[catch {
    # Transconductance of each output; outn is taken in antiphase. Points
    # within 10 percent of the comparison frequency stay out of the fit, so
    # that the comparison tests the fitted poles.
    lassign [columns [table ac.dat] {gp_re gp_im gn_re gn_im zin_re zin_im}] \
        frequencies gp_re gp_im gn_re gn_im zin_re zin_im
    set fit_hz {}
    set positive {}
    set negative {}
    foreach f $frequencies p [complex_list $gp_re $gp_im] n [complex_list $gn_re $gn_im] {
        if {abs($f / $compare_hz - 1) < 0.1} continue
        lappend fit_hz $f
        lappend positive $p
        lappend negative [fit::scale $n -1]
    }
    set side_p [fit::transfer $fit_hz $positive]
    set side_n [fit::transfer $fit_hz $negative]
    lassign [fit::causal_delays [dict get $side_p delay] [dict get $side_n delay]] \
        delay_p delay_n delay_shift

    set impedances [complex_list $zin_re $zin_im]
    set match [fit::match $frequencies $impedances]

    # Transistors at the comparison and intermodulation points
    lassign [columns [table points.dat] {gp_re gp_im gn_re gn_im ratio}] \
        points pp_re pp_im pn_re pn_im point_ratios
    set point_transfer [dict create]
    foreach f $points re_p $pp_re im_p $pp_im re_n $pn_re im_n $pn_im ratio $point_ratios {
        set key [expr {round($f / 1e6)}]
        dict set point_transfer $key [fit::sub [list $re_p $im_p] [list $re_n $im_n]]
        dict set point_ratio $key $ratio
    }
    set compare_key [expr {round($compare_hz / 1e6)}]
    if {![dict exists $point_transfer $compare_key]} {error "no transistor point at $compare_hz Hz"}
    set transistor_gm [expr {[fit::magnitude [dict get $point_transfer $compare_key]] / 2.0}]

    # Noise at the pin
    lassign [columns [table noise.dat] {inoise ratio}] noise_hz densities noise_ratios
    set noise [fit::noise $noise_hz $densities $noise_ratios]

    # Third- and fifth-order terms over one settled beat period. The
    # transistors' pin voltage rises with the level (0.4 dB at 50 mV per
    # tone at typical) while the model's match is linear, so every run is
    # referred to the pin tones of the cubic's run, scaled by level. The
    # polynomial then carries the whole source-referred curve, and the sign
    # comes from the tones' compression between the outer runs.
    set lower_hz [expr {2 * $f1 - $f2}]
    set upper_hz [expr {2 * $f2 - $f1}]
    foreach f [list $lower_hz $upper_hz] {
        if {![dict exists $point_transfer [expr {round($f / 1e6)}]]} {error "no transistor point at $f Hz"}
        set h($f) [dict get $point_transfer [expr {round($f / 1e6)}]]
    }
    foreach name {tones_cubic tones_compare tones_quintic} {
        lassign [columns [table $name.dat] {input output}] times inputs outputs
        set products($name) [fit::two_tone $times $inputs $outputs $f1 $f2 $window_start $window_stop]
        set product_size($name) [fit::worst_product [fit::magnitude [dict get $products($name) lower]] \
            [fit::magnitude [dict get $products($name) upper]]]
    }
    dict with products(tones_cubic) {
        set pin1 $v1
        set pin2 $v2
        set small1 [fit::div $y1 $v1]
        set small2 [fit::div $y2 $v2]
    }
    set sign 1
    foreach name {tones_cubic tones_quintic} volts [list $cubic_volts $quintic_volts] {
        set linear1 [fit::scale $pin1 [expr {$volts / $cubic_volts}]]
        set linear2 [fit::scale $pin2 [expr {$volts / $cubic_volts}]]
        dict with products($name) {
            set normalized($name) [fit::normalized_product $linear1 $linear2 $lower $upper $h($lower_hz) $h($upper_hz)]
            if {$name eq "tones_quintic" && [fit::compressive $linear1 $linear2 $y1 $y2 $small1 $small2]} {
                set sign -1
            }
        }
    }
    set limit [expr {$corner eq $agree_corner ? $growth_limit : $growth_sanity}]
    set growth [fit::third_order_growth $cubic_volts $product_size(tones_cubic) \
        $compare_volts $product_size(tones_compare) $limit]
    set growth_high [expr {log($product_size(tones_quintic) / $product_size(tones_compare))
                           / log($quintic_volts / $compare_volts)}]
    lassign [fit::cubic_quintic $normalized(tones_cubic) $normalized(tones_quintic) $sign] cubic quintic
    set transistor_iip3 [fit::two_tone_dbm $compare_volts $products(tones_compare)]

    # Wake-up
    lassign [columns [table wake.dat] {enable output}] wake_times wake_enables wake_values
    set wake_edge [tone::last_rising_edge $wake_times $wake_enables]
    set settle [tone::settle_time $wake_times $wake_values $wake_hz $wake_edge $band_db]
    set wake_tau [fit::wake_tau $settle $band_db]

    set parameters [dict create \
        gain_p        [dict get $side_p gain] \
        gain_n        [dict get $side_n gain] \
        delay_p       $delay_p \
        delay_n       $delay_n \
        f_high_pass_p [dict get $side_p f_high_pass] \
        f_high_pass_n [dict get $side_n f_high_pass] \
        f_low_pass_p  [dict get $side_p f_low_pass] \
        f_low_pass_n  [dict get $side_n f_low_pass] \
        cubic         $cubic \
        quintic       $quintic \
        noise_white   [dict get $noise noise_white] \
        noise_rise    [dict get $noise noise_rise] \
        r_in          [dict get $match r_in] \
        c_in          [dict get $match c_in] \
        i_on          [expr {$supply_ma * 1e-3}] \
        i_off         [expr {$power_down_ua * 1e-6}] \
        wake_tau      $wake_tau]
    fit::write_parameters [file join $run lnta.params] [list \
        "Jiant LNTA model parameters at the $corner corner" \
        "generated by model/model_bench.tcl from ngspice runs of the extracted core"] \
        $parameters
} message]} {fail "fit: $message"}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# One Icarus run of the tone bench; returns the sample times, the input and
# the difference outp - outn
proc model_run {name arguments} {
    global run here
    set image [file join $run tone_bench.vvp]
    if {![file exists $image]} {
        if {[catch {exec iverilog -g2012 -o $image [file join $here lnta.sv] \
                [file join $here tone_bench.sv] 2>@1} message]} {
            fail "iverilog: $message"
        }
    }
    set out [file join $run $name.dat]
    file delete $out
    set status [catch {exec vvp -n $image +lnta_params=[file join $run lnta.params] \
        +out=$out {*}$arguments 2>@1} log]
    set handle [open [file join $run $name.log] w]
    puts $handle $log
    close $handle
    if {$status || [regexp {FATAL|ERROR} $log]} {fail "model run $name failed (see $name.log)"}
    lassign [columns [tone::read_table $out] {input outp outn}] times inputs positives negatives
    set differences {}
    foreach p $positives n $negatives {lappend differences [expr {$p - $n}]}
    return [list $times $inputs $differences]
}

if {[catch {
    # The model settles from its enable and its high-pass zero first
    set slowest [expr {min([dict get $parameters f_high_pass_p], [dict get $parameters f_high_pass_n])}]
    set settle_ns [expr {1e9 * 12 * max([dict get $parameters wake_tau], 1.0 / (2 * $fit::pi * $slowest))}]

    # One tone: transconductance
    lassign [model_run model_tone [list +amplitude=$model_volts +first_hz=$compare_hz \
        +settle_ns=$settle_ns +window_ns=20]] times inputs differences
    lassign [fit::sampled_window $times 20e-9] start stop
    set model_gm [expr {[tone::amplitude $times $differences $compare_hz $start $stop]
                        / (2 * [tone::amplitude $times $inputs $compare_hz $start $stop])}]
    set error_db [expr {abs(20 * log10($model_gm / $transistor_gm))}]

    # Two tones over one beat period at the comparison level, put on the pin
    # through the model's match: intercept of the worse product, referred
    # back to the source
    set divider [fit::divider [dict get $parameters r_in] [dict get $parameters c_in] $compare_hz]
    set pin_volts [expr {$compare_volts * $divider}]
    set beat_s [expr {$window_stop - $window_start}]
    lassign [model_run model_tones [list +amplitude=$pin_volts +first_hz=$f1 \
        +second_hz=$f2 +settle_ns=$settle_ns +window_ns=[expr {1e9 * $beat_s}]]] times inputs differences
    lassign [fit::sampled_window $times $beat_s] start stop
    set model_products [fit::two_tone $times $inputs $differences $f1 $f2 $start $stop]
    set fundamental [expr {([fit::magnitude [dict get $model_products y1]]
                          + [fit::magnitude [dict get $model_products y2]]) / 2}]
    set third [fit::worst_product [fit::magnitude [dict get $model_products lower]] \
        [fit::magnitude [dict get $model_products upper]]]
    set intercept [fit::intercept $pin_volts $fundamental $third]
    set iip3 [fit::available_dbm $intercept $divider]

    set noise_figure [fit::noise_figure_db $noise $compare_hz [dict get $point_ratio $compare_key]]
} message]} {fail "model: $message"}

puts [format "gm_transistor_ms = %.4f" [expr {1e3 * $transistor_gm}]]
puts [format "gm_model_ms = %.4f" [expr {1e3 * $model_gm}]]
puts [format "gm_err_db = %.4f" $error_db]
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "iip3_transistor_dbm = %.3f" $transistor_iip3]
puts [format "im3_growth_db = %.2f" [expr {10 * $growth}]]
puts [format "im3_growth_high_db = %.2f" [expr {10 * $growth_high}]]
if {$corner eq $agree_corner} {
    puts [format "iip3_agree_db = %.3f" [expr {abs($iip3 - $transistor_iip3)}]]
}
puts [format "nf_model_db = %.3f" $noise_figure]
puts [format "wake_tau_ns = %.2f" [expr {1e9 * $wake_tau}]]
puts [format "delay_shift_ps = %.2f" [expr {1e12 * $delay_shift}]]

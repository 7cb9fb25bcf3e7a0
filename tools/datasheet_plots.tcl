#!/usr/bin/env tclsh
# ============================================================================
# datasheet_plots.tcl  datasheet curves from a sign-off run
# ============================================================================

# Usage: tclsh tools/datasheet_plots.tcl RUN_FOLDER OUT_FOLDER ?LABEL?
# Reads the model bench's transistor tables (ac.dat, noise.dat, wake.dat) of
# each corner and writes gm.png, s11.png, nf.png and wake.png with gnuplot.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches post tone.tcl]
source [file join [file dirname $here] model fit.tcl]

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: datasheet_plots.tcl RUN_FOLDER OUT_FOLDER ?LABEL?"
}
lassign $argv run out label
if {$label eq ""} {set label "signoff run in $run"}
if {[auto_execok gnuplot] eq ""} {fail "gnuplot is not on PATH"}

set corners {typical slow fast}
set wake_hz   200e6
set work [file join $run plot_data]
file delete -force $work
file mkdir $work $out

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

proc write_columns {path rows} {
    set handle [open $path w]
    foreach row $rows {puts $handle [join $row " "]}
    close $handle
}

if {[catch {
    foreach corner $corners {
        set folder [file join $run spec model $corner]

        # Transconductance and S11
        set table [tone::read_table [file join $folder ac.dat]]
        foreach name {gp_re gp_im gn_re gn_im zin_re zin_im} {
            lassign [tone::column $table $name] frequencies column($name)
        }
        set rows {}
        foreach f $frequencies pr $column(gp_re) pi $column(gp_im) nr $column(gn_re) ni $column(gn_im) \
                zr $column(zin_re) zi $column(zin_im) {
            set gm [expr {1e3 * hypot($pr - $nr, $pi - $ni) / 2}]
            set reflection [fit::div [list [expr {$zr - 50}] $zi] [list [expr {$zr + 50}] $zi]]
            set s11 [expr {20 * log10([fit::magnitude $reflection])}]
            lappend rows [list [expr {$f / 1e9}] $gm $s11]
        }
        write_columns [file join $work ac_$corner.txt] $rows

        # Noise figure from the input-referred density at the source
        set table [tone::read_table [file join $folder noise.dat]]
        lassign [tone::column $table inoise] frequencies densities
        set rows {}
        foreach f $frequencies density $densities {
            lappend rows [list [expr {$f / 1e9}] \
                [expr {10 * log10($density * $density / (4 * $fit::boltzmann * 290 * 50))}]]
        }
        write_columns [file join $work nf_$corner.txt] $rows

        # Wake-up: the tone's amplitude over each period
        set table [tone::read_table [file join $folder wake.dat]]
        lassign [tone::column $table output] times values
        set rows {}
        set period [expr {1.0 / $wake_hz}]
        for {set start 0.0} {$start + $period <= [lindex $times end]} {set start [expr {$start + $period}]} {
            set amplitude [tone::amplitude $times $values $wake_hz $start [expr {$start + $period}]]
            lappend rows [list [expr {($start + $period / 2) * 1e9}] [expr {$amplitude * 1e3}]]
        }
        write_columns [file join $work wake_$corner.txt] $rows
    }
} message]} {fail $message}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

set script [file join $work plots.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 640,400 font 'Sans,10'
set grid
set key bottom left
set label 1 'tools/datasheet_plots.tcl, $label' at graph 1, graph -0.16 right font 'Sans,7' noenhanced
set bmargin 5
set style line 1 lc rgb '#1f4e9c' lw 2
set style line 2 lc rgb '#2e8b3c' lw 2
set style line 3 lc rgb '#c0392b' lw 2

set output '[file join $out gm.png]'
set title 'Differential transconductance, extracted core'
set xlabel 'Frequency (GHz)'
set ylabel 'Gm (mS)'
set logscale x
set xrange \[0.1:1\]
set yrange \[25:*\]
plot for \[c in 'typical slow fast'\] '[file join $work ac_]'.c.'.txt' using 1:2 with lines ls (c eq 'typical' ? 1 : c eq 'slow' ? 2 : 3) title c, \\
     30 with lines dt 2 lc rgb 'black' title 'limit'

set output '[file join $out s11.png]'
set title 'Input reflection S11, extracted core'
set ylabel 'S11 (dB)'
set yrange \[*:-5\]
set key bottom right
plot for \[c in 'typical slow fast'\] '[file join $work ac_]'.c.'.txt' using 1:3 with lines ls (c eq 'typical' ? 1 : c eq 'slow' ? 2 : 3) title c, \\
     -10 with lines dt 2 lc rgb 'black' title 'limit'

set output '[file join $out nf.png]'
set title 'Noise figure (.noise, mixer held in one phase), extracted core'
set ylabel 'NF (dB)'
set yrange \[2:5\]
set key bottom left
set xrange \[0.2:0.9\]
unset logscale x
plot for \[c in 'typical slow fast'\] '[file join $work nf_]'.c.'.txt' using 1:2 with lines ls (c eq 'typical' ? 1 : c eq 'slow' ? 2 : 3) title c, \\
     4.5 with lines dt 2 lc rgb 'black' title 'limit'

set output '[file join $out wake.png]'
set title 'Wake-up: output tone amplitude over each period, 200 MHz, en rising at 100 ns'
set xlabel 'Time (ns)'
set ylabel 'Differential output current (mA)'
set xrange \[0:1500\]
set yrange \[0:*\]
set key bottom right
plot for \[c in 'typical slow fast'\] '[file join $work wake_]'.c.'.txt' using 1:2 with lines ls (c eq 'typical' ? 1 : c eq 'slow' ? 2 : 3) title c
"
close $handle

if {[catch {exec gnuplot $script 2>@1} message]} {fail "gnuplot: $message"}
file delete -force $work
foreach name {gm s11 nf wake} {
    if {![file exists [file join $out $name.png]]} {fail "gnuplot wrote no $name.png"}
    puts "datasheet_plots: wrote [file join $out $name.png] from $run"
}

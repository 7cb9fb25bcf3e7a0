# ============================================================================
# lnta_core.tcl  placement and straps of the transconductor core
# ============================================================================

# Coordinates are in um. Signal terminals drop on Metal4 into one Metal3
# track per net in the channel above their row, capacitor plates drop into
# it on Metal5 from above, and the supplies run as rails below the row.

set top_cell  lnta_core
set out_dir   [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set ports     {rfin outp outn outp_i outn_i x vb_cg vb_n vcmfb_n vcmfb_p ib_ls en vdd vss}

# ----------------------------------------------------------------------------
# Wire widths
# ----------------------------------------------------------------------------

# Track widths follow the DC current at about 1 mA per um: outp_i and tsrc
# carry 2.3 mA, outn_i and n1d 2.9 mA, rfin and x 0.7 mA. mbg, the gate
# nets and the capacitor bottom plates carry none.
set track_width   {vdd 3.0  vss 3.0  outp_i 2.4  tsrc 2.4  outn_i 3.0  n1d 3.0  rfin 0.8  x 0.8  pc 1.0  pf_d 1.0}
set trunk_width   {vdd 3.0  vss 3.0  pc 1.0}
set default_track 0.4
set default_trunk 0.6
set drop_width    0.3
set device_gap    2.0
set track_space   0.8
set trunk_space   1.0

# Drop pitch along a strap
set drop_pitch    {pc 4.0  pf_d 4.0  tsrc 4.0  vg_n1 16.0  vg_p1 16.0  vg_cg 16.0  vg_cc 16.0  mbg 16.0}
set default_drop  8.0

# Source and drain straps on Metal2: width, and the gap kept below the gate bar
set strap_width   {vdd 0.5  vss 0.5  outp_i 0.6  tsrc 0.6  pc 0.5  pf_d 0.5}
set default_strap 0.4
set gate_gap      0.3

set supplies      {vss vdd}

# Nets that carry the signal; their tracks keep twice the spacing
set signal_nets   {x mbg rfin vg_cg n1d vg_n1 vg_p1 vg_cc outp_i outn_i outp outn}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc net_width {table net default} {
    if {[dict exists $table $net]} {return [dict get $table $net]}
    return $default
}

proc spacing {net space} {
    return [expr {$net in $::signal_nets ? 2 * $space : $space}]
}

# Spot where a drop starts. Device pins rise to their track, supply pins
# fall to their rail, and capacitor pins come down to their track.
proc pin {net x y {layer metal3} {side below}} {
    global row_pins
    if {$side eq "below" && $net in $::supplies} {set side rail}
    lappend row_pins [list $net [snap $x] [snap $y] $layer $side]
}

proc place {cell name x y {orient 0}} {
    global top_cell
    load $top_cell
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell $orient child 0 0
    identify $name
    select cell $name
    set bbox [box values]
    select clear
    set scale [expr {[lindex [units] 0] eq "microns" ? 1.0 : 0.005}]
    set bbox [lmap value $bbox {expr {$value * $scale}}]
    dict set ::placed $name $bbox
    return $bbox
}

# Left and right edges of a placed device
proc left_of {name} {
    return [lindex [dict get $::placed $name] 0]
}

proc right_of {name} {
    return [lindex [dict get $::placed $name] 2]
}

proc via_pad {x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One MOS gencell, fingers side by side. drains lists the nets of the drain
# stripes in turn, so one gencell can hold two interleaved devices that share
# gate and source.
proc mos {name drains gate source width length fingers} {
    global row_x row_y row_type row_top device_gap gate_gap
    set finger_width [expr {double($width) / $fingers}]
    set pitch [expr {$length + 0.38}]
    set half [expr {$finger_width / 2.0}]

    # Gates are contacted on the upper row only, so the drains see no gate
    # wiring. Several fingers keep their stripes on Metal1 alone, with
    # contacts over the middle half of each finger, which halves the
    # stripe-to-stripe coupling. The added spreading resistance in the
    # silicide is a few ohm per finger.
    set single [expr {$fingers == 1}]
    if {$single} {
        set options {viagate 0}
    } elseif {$finger_width >= 2.5} {
        set options {viasrc 0 viadrn 0 diffcov 50}
    } else {
        set options {viasrc 0 viadrn 0}
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$row_type \
        w $finger_width l $length nf $fingers guard 0 conn_gates 1 botc 0 {*}$options]
    set left [expr {$row_x + 1.0}]
    set cx [expr {$left + $fingers * $pitch / 2.0}]
    set cy [expr {$row_y + $half + 0.5}]

    # Without the lower contact row the generator centres the cell 95 nm
    # above the diffusion
    place $cell $name $cx [expr {$cy + 0.095}]
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
    }

    set gate_y [expr {$cy + $half + 0.22}]
    set first [lindex $stripes 0]
    if {$single} {
        set x [expr {$first - 0.7}]
        rect metal1 [expr {$x - 0.25}] [expr {$gate_y - 0.08}] $first [expr {$gate_y + 0.08}]
        rect metal1 [expr {$x - 0.25}] [expr {$gate_y - 0.25}] [expr {$x + 0.25}] [expr {$gate_y + 0.25}]
        rect via1 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
        rect metal2 [expr {$x - 0.25}] [expr {$gate_y - 0.25}] [expr {$x + 0.25}] [expr {$gate_y + 0.25}]
        via_pad $x $gate_y 0.5
        pin $gate $x $gate_y
    }

    # Stripe nets, source on every odd stripe
    set nets [list $source]
    foreach net $drains {
        if {$net ni $nets} {lappend nets $net}
    }
    set stripe_net {}
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2} {
            lappend stripe_net $source
        } else {
            lappend stripe_net [lindex $drains [expr {($i / 2) % [llength $drains]}]]
        }
    }

    set picked {}
    if {$single} {
        set reach [expr {max($half - 0.16, 0.09)}]
        set stripe_top [expr {max($half - 0.135, 0.22)}]
        foreach i {0 1} {
            set x [lindex $stripes $i]
            set top [expr {$cy + $reach}]
            set bottom [expr {min($cy - $reach, $top - 0.5)}]
            rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
            rect metal3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
            rect via2 [expr {$x - 0.1}] [expr {max($bottom, $cy - $stripe_top) + 0.05}] \
                [expr {$x + 0.1}] [expr {min($top, $cy + $stripe_top) - 0.05}]
            pin [lindex $stripe_net $i] $x [expr {($top + $bottom) / 2.0}]
            lappend picked $i
        }
    } else {
        # Metal2 straps only, the source strap below the gate bar and the
        # drain straps spread over the rest of the stripe, as far apart as
        # it allows
        set reach [expr {$finger_width >= 2.5 ? $finger_width / 4.0 - 0.095 : $half - 0.17}]
        set gap [expr {$finger_width >= 2.5 ? 0.0 : $gate_gap}]
        set widths [lmap net $nets {net_width $::strap_width $net $::default_strap}]
        set used [tcl::mathfunc::double [::tcl::mathop::+ {*}$widths]]
        set count [llength $nets]
        set space [expr {$count > 1 ? (2 * $reach - $gap - $used) / ($count - 1) : 0}]
        if {$space < 0.3} {
            set scale [expr {(2 * $reach - $gap - 0.3 * ($count - 1)) / $used}]
            set widths [lmap width $widths {expr {$width * $scale}}]
            set space 0.3
        }
        if {[tcl::mathfunc::min {*}$widths] < 0.3} {
            error "$name: fingers too short for [llength $nets] straps"
        }
        set top [expr {$cy + $reach - $gap}]
        foreach net $nets width $widths {
            set bottom [expr {$top - $width}]
            rect metal2 [expr {[lindex $stripes 0] - 0.15}] $bottom \
                [expr {[lindex $stripes end] + 0.15}] $top
            set pitch_net [net_width $::drop_pitch $net $::default_drop]
            for {set i 0} {$i <= $fingers} {incr i} {
                if {[lindex $stripe_net $i] ne $net} continue
                set x [lindex $stripes $i]
                rect via1 [expr {$x - 0.1}] [expr {$bottom + 0.05}] [expr {$x + 0.1}] [expr {$top - 0.05}]
            }
            # Drops spread evenly over the strap
            set candidates {}
            set own {}
            for {set i 0} {$i <= $fingers} {incr i} {
                if {[lindex $stripe_net $i] ne $net} continue
                lappend own $i
                if {($i - 1) in $picked || ($i + 1) in $picked} continue
                lappend candidates $i
            }
            if {![llength $candidates]} {set candidates $own}
            set span [expr {[lindex $stripes [lindex $candidates end]] - [lindex $stripes [lindex $candidates 0]]}]
            set drops [expr {max(1, int(ceil($span / $pitch_net)))}]
            set chosen {}
            for {set k 0} {$k < $drops} {incr k} {
                set target [expr {[lindex $stripes [lindex $candidates 0]] + ($k + 0.5) * $span / $drops}]
                set best [lindex $candidates 0]
                foreach i $candidates {
                    if {abs([lindex $stripes $i] - $target) < abs([lindex $stripes $best] - $target)} {
                        set best $i
                    }
                }
                if {$best ni $chosen} {lappend chosen $best}
            }
            foreach i $chosen {
                set x [lindex $stripes $i]
                set y [expr {($top + $bottom) / 2.0}]
                via_pad $x $y [expr {max(0.4, min($width, 0.6))}]
                pin $net $x $y
                lappend picked $i
            }
            set top [expr {$bottom - $space}]
        }

        # Gate drops on a Metal2 bar over the contact row, clear of the
        # stripe drops
        rect metal2 [expr {[lindex $stripes 0] - 0.75}] [expr {$gate_y - 0.1}] \
            [expr {[lindex $stripes end] + 0.1}] [expr {$gate_y + 0.1}]
        set pitch_gate [net_width $::drop_pitch $gate $::default_drop]
        set span [expr {[lindex $stripes end] - [lindex $stripes 0]}]
        set drops [expr {max(1, int(ceil($span / $pitch_gate)))}]
        for {set k 0} {$k < $drops} {incr k} {
            set target [expr {[lindex $stripes 0] + ($k + 0.5) * $span / $drops}]
            set best -1
            for {set i 0} {$i < $fingers} {incr i} {
                if {$pitch < 1.6 && ($i in $picked || ($i + 1) in $picked)} continue
                if {$best < 0 || abs([lindex $stripes $i] + $pitch / 2.0 - $target) <
                        abs([lindex $stripes $best] + $pitch / 2.0 - $target)} {
                    set best $i
                }
            }
            if {$best < 0 && $k > 0} continue
            if {$best < 0} {
                set x [expr {[lindex $stripes 0] - 0.55}]
            } else {
                set x [expr {[lindex $stripes $best] + $pitch / 2.0}]
            }
            via_pad $x $gate_y
            pin $gate $x $gate_y
        }
    }

    set row_top [expr {max($row_top, $cy + $half + 0.5)}]
    set row_x [expr {[lindex $stripes end] + 0.5 + $device_gap}]
}

# Poly resistor laid along the row; both heads become pins
proc res {name first second width length} {
    global row_x row_y row_top device_gap
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0]
    set cx [expr {$row_x + $length / 2.0 + 1.5}]
    set cy [expr {$row_y + 1.0}]
    set bbox [place $cell $name $cx $cy 90]

    # Magic writes no EXTBlock for rppd, so it goes in as a mask hint
    foreach value $bbox grow {-0.18 -0.18 0.18 0.18} {
        lappend ::extblock [expr {round(($value + $grow) / 0.005)}]
    }
    set head [expr {$length / 2.0 + 0.24}]
    foreach {net x} [list $second [expr {$cx - $head}] $first [expr {$cx + $head}]] {
        rect metal2 [expr {$x - 0.25}] [expr {$cy - 0.25}] [expr {$x + 0.25}] [expr {$cy + 0.25}]
        via_pad $x $cy 0.5
        pin $net $x $cy
    }
    set row_top [expr {max($row_top, [lindex $bbox 3] + 0.5)}]
    set row_x [expr {[lindex $bbox 2] + 1.5 + $device_gap}]
}

# Wide, short poly resistor lying flat in the row: the heads run along its
# width, the lower one to the rail below and the upper one to the channel
proc res_flat {name upper lower width length} {
    global row_x row_y row_top device_gap drop_pitch default_drop
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0]
    set cx [expr {$row_x + $width / 2.0 + 1.5}]
    set head [expr {$length / 2.0 + 0.24}]
    set cy [expr {$row_y + $head + 0.5}]
    set bbox [place $cell $name $cx $cy]
    foreach value $bbox grow {-0.18 -0.18 0.18 0.18} {
        lappend ::extblock [expr {round(($value + $grow) / 0.005)}]
    }
    foreach net [list $lower $upper] y [list [expr {$cy - $head}] [expr {$cy + $head}]] {
        set pitch [net_width $drop_pitch $net $default_drop]
        set drops [expr {max(1, int(ceil($width / $pitch)))}]
        for {set k 0} {$k < $drops} {incr k} {
            set x [expr {$cx - $width / 2.0 + ($k + 0.5) * $width / $drops}]
            via_pad $x $y 0.4
            pin $net $x $y
        }
    }
    set row_top [expr {max($row_top, [lindex $bbox 3] + 0.5)}]
    set row_x [expr {[lindex $bbox 2] + 1.5 + $device_gap}]
}

# Resistor copies in parallel, stacked in columns. The heads on each side of
# a column are joined by a Metal2 bar, whose top head becomes the pin.
proc resarray {name first second width length count columns} {
    global row_x row_y row_top device_gap
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0]
    set per_column [expr {int(ceil(double($count) / $columns))}]
    set pitch [expr {$width + 1.5}]
    set head [expr {$length / 2.0 + 0.24}]
    set copy 0
    while {$copy < $count} {
        set cx [expr {$row_x + $length / 2.0 + 1.5}]
        set bottom [expr {$row_y + 1.0}]
        for {set i 0} {$i < $per_column && $copy < $count} {incr i} {
            incr copy
            set cy [expr {$bottom + $i * $pitch}]
            set bbox [place $cell ${name}_$copy $cx $cy 90]
            foreach value $bbox grow {-0.18 -0.18 0.18 0.18} {
                lappend ::extblock [expr {round(($value + $grow) / 0.005)}]
            }
        }
        foreach {net x} [list $second [expr {$cx - $head}] $first [expr {$cx + $head}]] {
            rect metal2 [expr {$x - 0.25}] [expr {$bottom - 0.25}] [expr {$x + 0.25}] [expr {$cy + 0.25}]
            via_pad $x $cy 0.5
            pin $net $x $cy
        }
        set row_top [expr {max($row_top, [lindex $bbox 3] + 0.5)}]
        set row_x [expr {[lindex $bbox 2] + 1.5 + $device_gap}]
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# A bank of MIM copies stands above the channel, columns wide and as many
# tiers high as it needs. Neighbours are joined plate to plate, Metal5 for
# the bottom plates and TopMetal1 for the top plates, so only the first
# copy drops into the channel: the bottom plate by a Metal5 tab, the top
# plate by a TopMetal1 strap and a via stack.
proc cap {name top bottom width length {copies 1} {columns 0} {dummies 0}} {
    global cap_x cap_queue
    if {$columns == 0} {set columns $copies}
    set pitch [expr {$width + 1.2 + 2.0}]

    # The plates drop on Metal5 and meet their tracks through a via stack,
    # which must clear the Metal4 drops of the devices below
    while 1 {
        set tab [expr {$cap_x + 1.0 + 3.0}]
        set strap [expr {$cap_x + 1.0 + $width + 1.2 - 4.0}]
        set clear 1
        foreach entry $::row_pins {
            set x [lindex $entry 1]
            if {abs($x - $tab) < 0.6 || abs($x - $strap) < 0.6} {set clear 0; break}
        }
        if {$clear} break
        set cap_x [expr {$cap_x + 0.25}]
    }
    pin $bottom $tab 0 tab above
    pin $top $strap 0 strap above
    lappend cap_queue [list $name $top $bottom $width $length $copies $columns $cap_x $dummies]
    set cap_x [expr {$cap_x + $columns * $pitch}]
}

# Poly resistor standing upright beside the next capacitor, whose bottom
# plate its upper head joins on Metal5. The lower head drops into the
# channel like a plate.
proc riser {name upper lower width length} {
    global cap_x cap_queue
    while 1 {
        set x [expr {$cap_x + 1.5}]
        set clear 1
        foreach entry $::row_pins {
            if {abs([lindex $entry 1] - $x) < 0.6} {set clear 0; break}
        }
        if {$clear} break
        set cap_x [expr {$cap_x + 0.25}]
    }
    pin $lower $x 2.0 rise above
    lappend cap_queue [list $name $upper $lower $width $length 0 0 $x 0 riser]
    set cap_x [expr {$cap_x + 4.0}]
}

# Next capacitor at x, or right after the last one if that is further
proc cap_at {x} {
    global cap_x
    set cap_x [expr {max($cap_x, $x)}]
}

proc draw_riser {name upper width length x base} {
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0]
    set head [expr {$length / 2.0 + 0.24}]
    set cy [expr {$base + 2.0 + $head}]
    set bbox [place $cell $name $x $cy]
    foreach value $bbox grow {-0.18 -0.18 0.18 0.18} {
        lappend ::extblock [expr {round(($value + $grow) / 0.005)}]
    }

    # Via stacks from both heads to Metal5, the upper one on to the plate
    foreach y [list [expr {$cy - $head}] [expr {$cy + $head}]] {
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via_pad $x $y 0.5
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    set ::riser_head [list $x [expr {$cy + $head}]]
}

proc draw_caps {base} {
    global cap_queue cap_count row_top
    foreach entry $cap_queue {
        lassign $entry name top bottom width length copies columns x0 dummies kind
        if {$kind eq "riser"} {
            draw_riser $name $top $width $length $x0 $base
            continue
        }
        set active [expr {$copies - $dummies}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length \
            wmax $width lmax $length]
        set boxes {}
        for {set copy 0} {$copy < $copies} {incr copy} {
            dict incr cap_count $name
            set instance ${name}_[dict get $cap_count $name]
            set column [expr {$copy % $columns}]
            set tier [expr {$copy / $columns}]
            set cx [expr {$x0 + $column * ($width + 3.2) + $width / 2.0 + 1.6}]
            set cy [expr {$base + $tier * ($length + 3.2) + $length / 2.0 + 0.6}]
            lappend boxes [place $cell $instance $cx $cy]
        }
        lassign [lindex $boxes 0] x1 y1 x2 y2
        if {[llength $::riser_head]} {
            lassign $::riser_head x0 y0
            rect metal5 [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 2.3}] [expr {$y0 + 0.3}]
            rect metal5 [expr {$x1 + 1.7}] [expr {$y2 - 2.0}] [expr {$x1 + 2.3}] [expr {$y0 + 0.3}]
            set ::riser_head {}
        }

        # Bottom-plate tab and top-plate strap of the first copy
        set tab [expr {$x1 + 3.0}]
        rect metal5 [expr {$tab - 1.0}] [expr {$y1 - 2.5}] [expr {$tab + 1.0}] [expr {$y1 + 1.0}]
        set strap [expr {$x2 - 4.0}]
        rect metal6 [expr {$strap - 2.0}] [expr {$y1 - 7.0}] [expr {$strap + 2.0}] [expr {$y1 + 6.0}]
        rect metal5 [expr {$strap - 1.5}] [expr {$y1 - 6.5}] [expr {$strap + 1.5}] [expr {$y1 - 3.0}]
        rect via5 [expr {$strap - 1.0}] [expr {$y1 - 6.5}] [expr {$strap + 1.0}] [expr {$y1 - 4.5}]

        # Plate links between neighbours in a tier and between tiers
        for {set copy 0} {$copy < $copies} {incr copy} {
            lassign [lindex $boxes $copy] ax1 ay1 ax2 ay2
            set right [expr {$copy + 1}]
            if {$right < $copies && $right % $columns != 0} {
                lassign [lindex $boxes $right] bx1 by1 bx2 by2
                rect metal5 $ax2 [expr {$ay1 + 8.0}] $bx1 [expr {$ay1 + 11.0}]
                if {$right < $active} {
                    rect metal6 [expr {$ax2 - 2.0}] [expr {$ay2 - 11.0}] [expr {$bx1 + 2.0}] [expr {$ay2 - 8.0}]
                }
            }
            set up [expr {$copy + $columns}]
            if {$up < $copies} {
                lassign [lindex $boxes $up] bx1 by1 bx2 by2
                rect metal5 [expr {$ax1 + 8.0}] $ay2 [expr {$ax1 + 11.0}] $by1
                if {$up < $active} {
                    rect metal6 [expr {$ax2 - 11.0}] [expr {$ay2 - 2.0}] [expr {$ax2 - 8.0}] [expr {$by1 + 2.0}]
                }
            }

            # A dummy copy has its top plate tied to its own bottom plate,
            # so that both banks of an output pair carry the same plate area
            if {$copy >= $active} {
                set middle [expr {($ax1 + $ax2) / 2.0}]
                rect metal5 [expr {$middle - 1.5}] [expr {$ay2 - 1.0}] [expr {$middle + 1.5}] [expr {$ay2 + 4.0}]
                rect metal6 [expr {$middle - 2.0}] [expr {$ay2 - 6.0}] [expr {$middle + 2.0}] [expr {$ay2 + 4.5}]
                rect via5 [expr {$middle - 1.0}] [expr {$ay2 + 1.5}] [expr {$middle + 1.0}] [expr {$ay2 + 3.5}]
                set row_top [expr {max($row_top, $ay2 + 4.5)}]
            }
            set row_top [expr {max($row_top, $ay2)}]
        }
    }
    set cap_queue {}
}

# ----------------------------------------------------------------------------
# Rows, wells and channels
# ----------------------------------------------------------------------------

# Devices in body share a tap strip above them: an n-well tied to net for
# p-channel devices, a substrate strip for the others.
proc group {kind net body} {
    global row_x row_y row_top row_type
    set row_type $kind
    set start $row_x
    set row_x [expr {$row_x + 1.5}]
    set saved_top $row_top
    set row_top $row_y
    uplevel 1 $body
    set end [expr {$row_x - 1.0}]
    set strip [expr {$row_top + 0.6}]

    if {$kind eq "pmos"} {
        rect nwell [expr {$start - 0.5}] [expr {$row_y - 0.3}] [expr {$end + 0.5}] [expr {$strip + 0.8}]
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $start $strip $end [expr {$strip + 0.46}]
    rect $contact [expr {$start + 0.15}] [expr {$strip + 0.15}] [expr {$end - 0.15}] [expr {$strip + 0.31}]
    rect metal1 $start [expr {$strip + 0.08}] $end [expr {$strip + 0.38}]

    # Tap strip to Metal3 at its left end
    set x [expr {$start + 0.3}]
    set y [expr {$strip + 0.23}]
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via_pad $x $y 0.5
    pin $net $x $y

    lappend ::skyline [list [expr {$start - 0.5}] [expr {$end + 0.5}] [expr {$strip + 0.6}]]
    set row_top [expr {max($saved_top, $strip + 1.2)}]
    set row_x [expr {$end + 3.0}]
}

# A row of devices, the channel above it and the capacitors above that.
# Tracks are packed into levels: supplies lowest, then by left end, and a
# net shares a level with others whose spans stay clear of its own.
proc row {body {caps {}} {widths {}}} {
    global row_x row_y row_top row_pins channel_top channels cap_x cap_queue
    global track_width default_track drop_width track_space
    set widths [dict merge $track_width $widths]
    set row_x 0.0
    set rail_y $channel_top
    set row_y [expr {$channel_top + 6.0}]
    set row_top $row_y
    set row_pins {}
    set ::skyline {}
    set cap_x 0.0
    set cap_queue {}
    uplevel 1 $body
    uplevel 1 $caps

    foreach entry $row_pins {
        lassign $entry net x
        if {$net in $::supplies} continue
        dict lappend spans $net $x
    }

    # Supply rails below the devices, vss nearest
    set rails {}
    set level [expr {$row_y - 0.6}]
    foreach net $::supplies {
        set xs [lmap entry $row_pins {
            if {[lindex $entry 0] ne $net} continue
            lindex $entry 1
        }]
        if {![llength $xs]} continue
        set width [net_width $widths $net $default_track]
        dict set rails $net [expr {$level - $width / 2.0}]
        lappend channels [list $net [dict get $rails $net] \
            [list -2.0 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]] $width]
        set level [expr {$level - $width - $track_space}]
    }
    foreach net [dict keys $spans] {
        set xs [dict get $spans $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        if {$net in $::left_nets} {set left -2.0}
        dict set extent $net [list $left [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
    }
    # Sensitive nets first, then the shorter spans. Each
    # track takes the lowest height that clears the devices below its span
    # and every track placed before it.
    set rest [lsort -command {apply {{a b} {
        upvar 1 extent extent
        lassign [dict get $extent $a] a1 a2
        lassign [dict get $extent $b] b1 b2
        return [expr {($a2 - $a1) < ($b2 - $b1) ? -1 : 1}]
    }}} [lmap net [dict keys $extent] {
        if {$net in $::track_order} continue
        set net
    }]]
    set order [concat [lmap net $::track_order {
        if {![dict exists $extent $net]} continue
        set net
    }] $rest]

    set tracks {}
    set laid {}
    set channel_end $row_top
    foreach net $order {
        lassign [dict get $extent $net] left right
        set width [net_width $widths $net $::default_track]
        set bottom $row_y
        foreach segment $::skyline {
            lassign $segment x1 x2 top
            if {$x1 < $right + 1.0 && $left - 1.0 < $x2} {set bottom [expr {max($bottom, $top + 0.6)}]}
        }
        set moved 1
        while {$moved} {
            set moved 0
            foreach entry $laid {
                lassign $entry other other_left other_right other_bottom other_top
                set margin [expr {max([spacing $net 1.0], [spacing $other 1.0])}]
                if {$left >= $other_right + $margin || $other_left >= $right + $margin} continue
                set space [expr {max([spacing $net $track_space], [spacing $other $track_space])}]
                if {$bottom >= $other_top + $space || $other_bottom >= $bottom + $width + $space} continue
                set bottom [expr {$other_top + $space}]
                set moved 1
            }
        }
        lappend laid [list $net $left $right $bottom [expr {$bottom + $width}]]
        dict set tracks $net [expr {$bottom + $width / 2.0}]
        set channel_end [expr {max($channel_end, $bottom + $width + 1.0)}]
    }
    set level $channel_end

    # Capacitors above the channel, clear of its top track
    set base [expr {$channel_end + 7.5}]
    if {[llength $cap_queue]} {draw_caps $base}

    foreach entry $row_pins {
        lassign $entry net x y layer side
        set width [net_width $widths $net $default_track]
        set half [expr {$drop_width / 2.0}]
        if {$net in $::supplies} {
            set track [dict get $rails $net]
        } else {
            set track [dict get $tracks $net]
        }
        if {$side eq "rail"} {
            if {$layer eq "metal3"} {
                rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            rect metal4 [expr {$x - $half}] [expr {$track - $width / 2.0}] [expr {$x + $half}] [expr {$y + $half}]
        } elseif {$side eq "above"} {
            if {$layer eq "rise"} {
                set y [expr {$base + $y}]
            } else {
                set y [expr {$base - ($layer eq "strap" ? 3.75 : 1.7)}]
            }
            rect metal5 [expr {$x - 0.2}] [expr {$track - $width / 2.0}] [expr {$x + 0.2}] $y
            rect metal4 [expr {$x - 0.2}] [expr {$track - max($width / 2.0, 0.2)}] \
                [expr {$x + 0.2}] [expr {$track + max($width / 2.0, 0.2)}]
            rect via4 [expr {$x - 0.15}] [expr {$track - $width / 2.0 + 0.05}] \
                [expr {$x + 0.15}] [expr {$track + $width / 2.0 - 0.05}]
        } else {
            if {$layer eq "metal3"} {
                rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$track + $width / 2.0}]
        }
        rect via3 [expr {$x - 0.1}] [expr {$track - $width / 2.0 + 0.05}] \
            [expr {$x + 0.1}] [expr {$track + $width / 2.0 - 0.05}]
    }
    foreach net [dict keys $extent] {
        lappend channels [list $net [dict get $tracks $net] [dict get $extent $net] \
            [net_width $widths $net $default_track]]
    }
    set channel_top [expr {max($level, $row_top) + 3.0}]
}

# Tracks of nets in several channels meet on Metal4 trunks at the left
# edge. A port in one channel only is labelled on its own track.
proc trunks {} {
    global channels ports trunk_width default_trunk trunk_space
    foreach entry $channels {
        lassign $entry net track extent width
        dict lappend seen $net $track
        dict lappend seen_width $net $width
    }
    set shared [lsort [dict keys [dict filter $seen script {net tracks} {
        expr {[llength $tracks] > 1}
    }]]]
    foreach net $shared {
        if {$net ni $::left_nets} {error "$net reaches several rows but is not a left-edge net"}
    }
    set column {}
    set x -2.0
    foreach net $shared {
        set width [net_width $trunk_width $net $default_trunk]
        dict set column $net [expr {$x - $width / 2.0}]
        set x [expr {$x - $width - [spacing $net $trunk_space]}]
    }

    foreach entry $channels {
        lassign $entry net track extent width
        lassign $extent left right
        if {[dict exists $column $net]} {
            set trunk [dict get $column $net]
            set trunk_half [expr {[net_width $trunk_width $net $default_trunk] / 2.0}]
            set left [expr {$trunk - $trunk_half}]
            rect via3 [expr {$trunk - $trunk_half + 0.05}] [expr {$track - $width / 2.0 + 0.05}] \
                [expr {$trunk + $trunk_half - 0.05}] [expr {$track + $width / 2.0 - 0.05}]
        } elseif {$net in $ports} {
            box values [snap [expr {$left + 0.5}]]um [snap $track]um [snap [expr {$left + 0.5}]]um [snap $track]um
            label $net c metal3
        }
        rect metal3 $left [expr {$track - $width / 2.0}] $right [expr {$track + $width / 2.0}]
    }

    foreach net $shared {
        set trunk [dict get $column $net]
        set half [expr {[net_width $trunk_width $net $default_trunk] / 2.0}]
        set tracks [dict get $seen $net]
        set width [tcl::mathfunc::max {*}[dict get $seen_width $net]]
        set low [expr {[tcl::mathfunc::min {*}$tracks] - $width / 2.0}]
        set high [expr {[tcl::mathfunc::max {*}$tracks] + $width / 2.0}]
        rect metal4 [expr {$trunk - $half}] $low [expr {$trunk + $half}] $high
        if {$net in $ports} {
            box values [snap $trunk]um [snap $low]um [snap $trunk]um [snap $low]um
            label $net c metal4
        }
    }
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

drc off
load $top_cell
set channel_top 0.0
set channels {}
set cap_count {}
set extblock {}
set placed {}
set riser_head {}

# Tracks laid first, nearest their devices
set track_order {vg_n1 vg_p1 mbg x vg_cg outp_i n1d outn_i rfin vg_cc}

# Nets that cross rows run their tracks to the trunks at the left edge
set left_nets {vss vdd pc pre pre_b en en_b dly}

# Multiplier units: diode side, mirror side and dummies
set diode_unit  {27 0.13 9}
set mirror_unit {28.8 0.13 8}

# Enable logic, precharge bias and the pulse delay resistor
row {
    group nmos vss {
        mos XMN_I1    en_b         en       vss      0.5  0.13  1
        mos XMN_I2    en_d         en_b     vss      0.5  0.13  1
        mos XMN_I3    dly_b        dly      vss      0.5  0.5   1
        mos XMN_NA    pre_b        en       nand     1    0.13  1
        mos XMN_NB    nand         dly_b    vss      1    0.13  1
        mos XMN_I4    pre          pre_b    vss      2    0.13  1
        mos XMN_DLYC  dly          en_b     vss      2    0.13  1
    }
    group pmos vdd {
        mos XMP_I1    en_b     en       vdd   1    0.13  1
        mos XMP_I2    en_d     en_b     vdd   1    0.13  1
        mos XMP_I3    dly_b    dly      vdd   1    0.5   1
        mos XMP_NA    pre_b    en       vdd   1    0.13  1
        mos XMP_NB    pre_b    dly_b    vdd   1    0.13  1
        mos XMP_I4    pre      pre_b    vdd   4    0.13  2
    }
    group nmos vss {
        res XR_DLY    en_d     dly      0.5  96
        resarray XR_PS    pc    vss     1    21   28  4
    }
}

# Signal row. The common-source pair sits left, the input node in the
# middle and the common gate with its multiplier right of it. Each
# capacitor stands over the devices of its plates, so that rfin, the gate
# nets, x and mbg stay short.
row {
    group nmos vss {
        mos XMN_PD4   vg_cc        en_b     vss      1    0.13  1
        mos XMN_PD7   outn_i       en_b     vss      1    0.13  1
        foreach unit {1 2 3 4 5 6 7 8} {
            mos XMN1C$unit  outn_i     vg_cc    n1d      96   0.13  8
        }
        mos XMN_PD6   n1d          en_b     vss      1    0.13  1
        foreach unit {1 2 3 4 5 6 7 8} {
            mos XMN1_$unit  n1d        vg_n1    vss      96   0.13  16
        }
        mos XMN_PD3   vg_n1        en_b     vss      1    0.13  1
        res XR_BN     vb_n     vg_n1    0.5  15
        res XR_GCC    vb_cg    vg_cc    0.5  10
    }
    group pmos vdd {
        mos XMP1_1    outn_i   vg_p1    vdd   96   0.13  16
        mos XMP1_2    outn_i   vg_p1    vdd   96   0.13  16
        mos XMP_PD1   vg_p1    en       vdd   1    0.13  1
    }
    group nmos vss {
        res XR_BP     vcmfb_n  vg_p1    0.5  19
        resarray XR_SINK  rfin  vss     1    21   16  6
        mos XMN_PSW   pc           pre      rfin     120  0.13  10
        mos XMN_PF    pf_d         vg_pf    pc       336  0.13  56
        mos XMN_PD8   pf_d         en_b     vss      1    0.13  1
        mos XMN_PD2   vg_pf        en_b     vss      1    0.13  1
        res XR_GPF    vb_cg    vg_pf    0.5  10
        mos XMN_PD1   vg_cg        en_b     vss      1    0.13  1
    }
    group pmos vdd {
        mos XMP_PSW   pf_d     pre_b    vdd   120  0.13  10
    }
    group nmos vss {
        res XR_GCG    vb_cg    vg_cg    0.5  10
        foreach unit {1 2 3 4} {
            mos XMN_CG$unit  x         vg_cg    rfin     48   0.13  16
        }
        mos XMN_PD5   x            en_b     vss      1    0.13  1
        # XMN_LSD and XMN_LSM share gate and source, and their drains
        # alternate so that both centroids meet in the middle
        mos XMN_LS    {ib_ls mbg}  ib_ls    vss      80   3     16
    }

    # Mirror units 2:5 in common centroid, dummies at both ends
    group pmos outp_i {
        mos XMP_DUMMY1  outp_i  outp_i  outp_i  {*}$mirror_unit
        mos XMP_M1      vss     mbg     outp_i  {*}$mirror_unit
        mos XMP_M2      vss     mbg     outp_i  {*}$mirror_unit
        mos XMP_D1      x       mbg     outp_i  {*}$diode_unit
        mos XMP_M3      vss     mbg     outp_i  {*}$mirror_unit
        mos XMP_D2      x       mbg     outp_i  {*}$diode_unit
        mos XMP_M4      vss     mbg     outp_i  {*}$mirror_unit
        mos XMP_M5      vss     mbg     outp_i  {*}$mirror_unit
        mos XMP_DUMMY2  outp_i  outp_i  outp_i  {*}$mirror_unit
    }
    group pmos vdd {
        mos XMP_T     outp_i   vg_t     tsrc  1000 0.2   100
        mos XMP_PD2   vg_t     en       vdd   1    0.13  1
    }
    group nmos vss {
        res_flat XR_TS  tsrc   vdd      40   2.3
        res XR_T      vcmfb_p  vg_t     0.5  9.5
    }
} {
    # Six active copies and two dummies, the same plate area as XC_OP
    cap XC_ON     outn_i   outn     75  75  8  4  2
    cap_at [expr {[right_of XMN1_8] - 72.0}]
    cap XC_CN     rfin     vg_n1    68  68
    cap_at [expr {[left_of XMP1_1] - 4.0}]
    cap XC_CP     rfin     vg_p1    58  58
    cap XC_TRIM   outn_i   vss      40  40
    cap XC_GCC    vg_cc    vss      58  58
    cap_at [expr {[left_of XMN_PF] - 40.0}]
    cap XC_GCG    vg_cg    n1d      58  58
    cap XC_DLY    dly      vss      57  56  2
    cap_at [expr {[left_of XMN_LS] - 10.0}]
    riser XR_LS   mbg      x        1   75
    cap XC_LS     x        mbg      45  45
    cap_at [expr {[left_of XMP_DUMMY1] - 4.0}]
    cap XC_OP     outp_i   outp     75  75  8  4
    cap XC_T      vg_t     vdd      75  75
}

trunks

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

load $top_cell
units internal
property MASKHINTS_EXTBLOCK $extblock
units microns

file mkdir $out_dir
select top cell
gds write [file join $out_dir $top_cell.gds]
quit -noprompt

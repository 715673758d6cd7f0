# lo_gen layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout]
file mkdir $out

# metal sheet resistance at tt (ohm per square)
array set sheet {1 0.135 2 0.103 3 0.103 4 0.103 5 0.103 6 0.021 7 0.015}

# Average supply current of each cell (A), from a transient of the schematic at tt with
# f_lo = 1 GHz, every phase loaded by four 16 um switches and 42 fF
array set cell_current {phase 1.047e-3 divider 0.772e-3}

# phase wire and its shields
set phase_width 1.0
set phase_pitch 3.5
set shield_width 0.5

# supply spines on TopMetal1
set spine_width 5.0
set spine_pitch 13.0
set band_height 4.0

# ---------------------------------------------------------------- helpers

# Vias are held back and painted last in each cell, because metal painted
# over a via in Magic replaces it.
proc rect {layer x1 y1 x2 y2} {
    global held_vias
    if {$::dry} { return }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {[string match via* $layer]} {
        lappend held_vias [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
    paint $layer
}

set held_vias {}
set dry 0

proc place {cell name x y} {
    if {$::dry} { return }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [snap $x]] [um [snap $y]]
    identify $name
}

# place a MOS with the kit's gate bars on both ends; the drain strap (odd
# diffusions, the inner ones for an even count) sits on the half next to the
# gate named by gate and the source strap on the other, both on metal3
proc mos {type name x y w l nf gate args} {
    set finger [expr {double($w) / $nf}]
    set small [expr {$finger < 1.2}]

    # The kit's full-length metal2 on the diffusions can come too close to the
    # gate bar, so its vias cover 80% of each finger. A finger under 1.2 um
    # gets no kit metal2 at all and a pad of its own on each diffusion.
    set cover [expr {$small ? 0 : 80}]

    # Contact an nmos on the named side only, which keeps the far bar's
    # capacitance off the gate net. The kit then moves the diffusion 0.095 um
    # away from the bar, so the cell is shifted back to centre it on y. A pmos
    # keeps both bars, because the kit's one-sided pmos misses pSD.i.
    set sign [expr {$gate eq "bottom" ? -1 : 1}]
    set one_sided [expr {$type eq "sg13_lv_nmos"}]
    set far [expr {$one_sided ? [list [expr {$sign > 0 ? "botc" : "topc"}] 0] : {}}]
    set cell [device $type w $finger l $l nf $nf conn_gates 1 viasrc $cover viadrn $cover {*}$far {*}$args]
    place $cell $name $x [expr {$y + ($one_sided ? $sign * 0.095 : 0.0)}]
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]
    set half [expr {$finger / 2.0}]
    set info [dict create left $first right $last sign $sign half $half pitch $pitch small $small \
        bar_in [expr {$y + $sign * ($half + 0.12)}] \
        bar_out [expr {$y + $sign * ($half + 0.365)}]]

    # Cover each gate bar and its outer via bits in one piece of metal2, so
    # that a riser leaving the bar makes no notch and a single finger's bar has
    # the area metal2 needs.
    foreach end [expr {$one_sided ? {1} : {1 -1}}] {
        set inside [expr {$y + $end * $sign * ($half + 0.12)}]
        set outside [expr {$y + $end * $sign * ($half + 0.365)}]
        rect metal2 [expr {min($first, $x - 0.6)}] $inside [expr {max($last, $x + 0.6)}] $outside
    }

    # single finger: each pad reaches outwards, clear of the gate bar's via bits
    if {$small} {
        set pad [expr {$half - 0.14}]
        foreach {sx out} [list $first -1 [expr {$first + $pitch}] 1] {
            rect metal2 [expr {$sx - $out * 0.145}] [expr {$y - $pad}] [expr {$sx + $out * 0.6}] [expr {$y + $pad}]
            rect via1 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
            rect via2 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        }
        dict set info drain_x [expr {$first + $pitch}]
        dict set info source_x $first
        return $info
    }

    # drain strap next to the gate side, source strap on the far half
    lassign [mos_straps $first $last $nf $pitch $y $sign $half] drain source
    dict set info drain $drain
    dict set info source $source
    return $info
}

# ports numbered in the schematic's order, which the extracted netlist keeps
set port_order {clk_p clk_n en_lo ph1 ph2 ph3 ph4 vdd vss}

# devices of a netlisted leaf cell: drain gate source and w l ng (um)
proc netlist_devices {path} {
    set found [dict create]
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        if {![string match X* $line]} { continue }
        lassign $line name drain gate source
        set size [dict create ng 1]
        foreach word [lrange $line 5 end] {
            if {[regexp {^(w|l|ng)=([0-9.e+-]+)(u?)$} $word - key number micro]} {
                dict set size $key [expr {$micro eq "u" || $key eq "ng" ? $number : $number * 1e6}]
            }
        }
        dict set found [string range $name 1 end] [dict create type [lindex $line 5] \
            drain $drain gate $gate source $source \
            w [dict get $size w] l [dict get $size l] ng [dict get $size ng]]
    }
    close $stream
    return $found
}

# ---------------------------------------------------------------- row cell

# One cell: nmos row over the vss rail, a channel of metal4 tracks, pmos row
# under the vdd rail. Each column holds one pmos over one nmos. Gates rise on
# metal2, drains on metal3, and sources that are not a rail on metal5, each
# straight into its own net's track. Nets take tracks in the listed order,
# from the bottom, and nets that do not overlap share one. A bridged net
# joins the strap of one device to that of its neighbour in the same row on
# metal3 and takes no track.
proc row_cell {name parts columns order exits {track_gap 0.8} {groups {}} {taps {}} {bridges {}}} {
    load $name
    set rails {vdd vss}

    # row heights from the longest fingers
    set n_half 0
    set p_half 0
    foreach column $columns {
        lassign $column pname nname
        set p [dict get $parts $pname]
        set n [dict get $parts $nname]
        set p_half [expr {max($p_half, [dict get $p w] / [dict get $p ng] / 2.0)}]
        set n_half [expr {max($n_half, [dict get $n w] / [dict get $n ng] / 2.0)}]
    }
    set n_y [expr {3.7 + $n_half}]

    # Place the columns twice: first without drawing, to learn where every
    # net lands, then for real once the nets are packed into tracks.
    set widths [dict create]
    foreach net $order { dict set widths $net [expr {$net eq "ph" ? $::phase_width : 0.6}] }
    set track_y [dict create]
    foreach net $order { dict set track_y $net 0.0 }
    set p_y 0.0
    set vdd_y 0.0
    foreach pass {plan draw} {
        set ::dry [expr {$pass eq "plan"}]
        set landings [dict create]
        set ends [dict create]
        set centres {}
        set x 1.0
        set index 0
        foreach column $columns {
            lassign $column pname nname
            set p [dict get $parts $pname]
            set n [dict get $parts $nname]
            set p_span [expr {[dict get $p ng] * ([dict get $p l] + 0.38) / 2.0 + 0.15}]
            set n_span [expr {[dict get $n ng] * ([dict get $n l] + 0.38) / 2.0 + 0.15}]
            set body [expr {max($p_span + 0.82, $n_span, 2.2)}]
            set xc [expr {$x + $body}]
            lappend centres $xc
            set pm [mos sg13_lv_pmos p$index $xc $p_y [dict get $p w] [dict get $p l] [dict get $p ng] bottom guard 1]
            set nm [mos sg13_lv_nmos n$index $xc $n_y [dict get $n w] [dict get $n l] [dict get $n ng] top]

            set inverter [expr {[dict get $p gate] eq [dict get $n gate] && [dict get $p drain] eq [dict get $n drain] \
                && [dict get $p source] in $rails && [dict get $n source] in $rails}]
            if {$inverter} {
                # risers on a 3 um grid about the centre: gate, source, drain
                set slots {}
                for {set k -12} {$k <= 12} {incr k} {
                    set g [expr {$xc + 3.0 * $k - 0.75}]
                    lappend slots [list $g [expr {$g + 0.75}] [expr {$g + 1.5}] [expr {$k % 2 == 0}]]
                }
            } else {
                set p_gate [expr {[dict get $p gate] eq [dict get $n gate] ? -1.6 : 1.6}]
                set p_drain [expr {[dict get $p drain] eq [dict get $n drain] ? -0.5 : 0.5}]
            }

            foreach {side m part} [list n $nm $n p $pm $p] {
                set sign [expr {$side eq "n" ? 1 : -1}]
                set dev_y [expr {$side eq "n" ? $n_y : $p_y}]
                set left [dict get $m left]
                set right [dict get $m right]
                set gate_net [dict get $part gate]
                set drain_net [dict get $part drain]
                set source_net [dict get $part source]
                if {$inverter} {
                    set gates {}
                    set drains {}
                    set sources {}
                    # Gate and drain risers take every other slot: the metal2 on
                    # the gate bar and the metal3 drain strap carry the current
                    # along the device, and each riser adds wiring to its net.
                    foreach slot $slots {
                        lassign $slot g s d even
                        if {$even && $g - 0.2 >= $left && $g + 0.2 <= $right} { lappend gates $g }
                        if {$s >= $left && $s <= $right} { lappend sources $s }
                        if {$even && $d >= $left && $d <= $right} { lappend drains $d }
                    }
                    if {[dict get $m small]} {
                        set drains [list [dict get $m drain_x]]
                        set sources [list [dict get $m source_x]]
                    }

                    # a device narrower than the grid takes the nearest slot on its strap
                    if {[llength $gates] == 0} { set gates [list [expr {$xc - 0.75}]] }
                    if {[llength $drains] == 0} { set drains [list [expr {min($xc + 0.75, $right)}]] }
                    if {[llength $sources] == 0} { set sources [list $xc] }
                } else {
                    set gates [list [expr {$xc + ($side eq "n" ? -1.6 : $p_gate)}]]
                    set drains [list [expr {$xc + ($side eq "n" ? -0.5 : $p_drain)}]]
                    if {[dict get $m small]} { set drains [list [dict get $m drain_x]] }
                    if {$source_net in $rails} {
                        set sources [list [expr {[dict get $m small] ? [dict get $m source_x] : $xc}]]
                    } else {
                        set sources {}
                    }
                }

                # gates: along the bar where it is short, then into the track
                foreach g $gates {
                    set bar_in [dict get $m bar_in]
                    set bar_out [dict get $m bar_out]
                    rect metal2 [expr {min($left, $g - 0.2)}] $bar_in [expr {max($right, $g + 0.2)}] $bar_out
                    rect metal2 [expr {$g - 0.2}] $bar_in [expr {$g + 0.2}] [dict get $track_y $gate_net]
                    stack $g [dict get $track_y $gate_net] 2 4 0.4
                    dict lappend landings $gate_net $g
                }

                # drains: from the strap, or the diffusion of a single finger
                if {$drain_net in $bridges} {
                    dict lappend ends $drain_net [list $side [dict get $m drain]]
                    set drains {}
                }
                foreach d $drains {
                    if {[dict get $m small]} {
                        set from [expr {$dev_y - $sign * 0.15}]
                        set half_width 0.14
                    } else {
                        lassign [dict get $m drain] - y1 - y2
                        set from [expr {$side eq "n" ? $y1 : $y2}]
                        set half_width 0.3
                    }
                    rect metal3 [expr {$d - $half_width}] $from [expr {$d + $half_width}] [dict get $track_y $drain_net]
                    stack $d [dict get $track_y $drain_net] 3 4 0.4
                    dict lappend landings $drain_net $d
                }

                # sources on a rail: straight out to it
                set rail_y [expr {$side eq "n" ? 0.0 : $vdd_y + 1.5}]
                foreach s $sources {
                    if {[dict get $m small]} {
                        rect metal3 [expr {$s - 0.14}] [expr {$dev_y + $sign * 0.15}] [expr {$s + 0.14}] $rail_y
                    } else {
                        lassign [dict get $m source] - y1 - y2
                        rect metal3 [expr {$s - 0.5}] [expr {$side eq "n" ? $y2 : $y1}] [expr {$s + 0.5}] $rail_y
                    }
                }

                # inner sources: a metal3 jog off the far side, then metal5 over the device
                if {$source_net in $bridges} {
                    dict lappend ends $source_net [list $side [dict get $m source]]
                } elseif {$source_net ni $rails} {
                    set sx [expr {$xc + ($side eq "n" ? 1.0 : -1.0)}]
                    lassign [dict get $m source] - y1 - y2
                    set jog [expr {$dev_y - $sign * ([dict get $m half] + 0.965)}]
                    rect metal3 [expr {min($xc, $sx - 0.3)}] $y1 [expr {max($xc, $sx + 0.3)}] $y2
                    rect metal3 [expr {$sx - 0.3}] [expr {$side eq "n" ? $y2 : $y1}] [expr {$sx + 0.3}] $jog
                    stack $sx $jog 3 5 0.4
                    rect metal5 [expr {$sx - 0.3}] $jog [expr {$sx + 0.3}] [dict get $track_y $source_net]
                    stack $sx [dict get $track_y $source_net] 4 5 0.4
                    dict lappend landings $source_net $sx
                }

                # pmos guard ring to vdd, clear of the gate bar
                if {$side eq "p"} {
                    set tie [expr {[llength $sources] ? [lindex $sources 0] : $xc + 1.2}]
                    set ring [expr {$p_y + [dict get $m half]}]
                    rect metal1 [expr {$tie - 0.5}] [expr {$ring + 0.51}] [expr {$tie + 0.5}] [expr {$ring + 1.2}]
                    rect metal2 [expr {$tie - 0.5}] [expr {$ring + 0.6}] [expr {$tie + 0.5}] [expr {$ring + 1.2}]
                    rect metal3 [expr {$tie - 0.5}] [expr {$ring + 0.6}] [expr {$tie + 0.5}] [expr {$vdd_y + 1.5}]
                    rect via1 [expr {$tie - 0.3}] [expr {$ring + 0.7}] [expr {$tie + 0.3}] [expr {$ring + 1.1}]
                    rect via2 [expr {$tie - 0.3}] [expr {$ring + 0.7}] [expr {$tie + 0.3}] [expr {$ring + 1.1}]
                }
            }
            set x [expr {$xc + $body + 1.6}]
            incr index
        }
        set width [expr {$x + 0.4}]

        # Bridge each shared diffusion node with a metal3 step in the gap
        # between the two devices: along the left strap, across, then along
        # the right strap.
        dict for {net found} $ends {
            foreach side {n p} {
                set straps [lsort -real -index 0 [lmap end $found {
                    if {[lindex $end 0] ne $side} { continue }
                    lindex $end 1
                }]]
                if {[llength $straps] == 0} { continue }
                if {[llength $straps] != 2} { error "bridge $net needs two $side straps" }
                lassign $straps left right
                lassign $left - ly1 lx2 ly2
                lassign $right rx1 ry1 - ry2
                set mid [expr {($lx2 + $rx1) / 2.0}]
                if {$rx1 - $lx2 < 1.1} { error "no room to bridge $net" }
                rect metal3 [expr {$lx2 - 0.1}] $ly1 [expr {$mid + 0.3}] $ly2
                rect metal3 [expr {$mid - 0.3}] $ry1 [expr {$rx1 + 0.1}] $ry2
                rect metal3 [expr {$mid - 0.3}] [expr {min($ly1, $ry1)}] [expr {$mid + 0.3}] [expr {max($ly2, $ry2)}]
            }
        }

        # extra landings where a line from outside the cell meets a track
        set tap_x [dict create]
        foreach {net column offset} $taps {
            set tx [expr {[lindex $centres $column] + $offset}]
            dict lappend landings $net $tx
            dict lappend tap_x $net $tx
        }

        if {$pass eq "draw"} { break }

        # track spans from the landings and exits
        set spans [dict create]
        foreach net $order {
            set xs [lsort -real [dict get $landings $net]]
            set x1 [expr {[lindex $xs 0] - 0.5}]
            set x2 [expr {[lindex $xs end] + 0.5}]
            if {[dict exists $exits $net]} {
                switch -- [dict get $exits $net] {
                    west { set x1 0 }
                    east { set x2 $width }
                }
            }
            dict set spans $net [list $x1 $x2]
        }

        # Stretch the nets of a matched group to their common span, so that
        # each one carries the same length of track and no edge leads.
        foreach group $groups {
            set low [tcl::mathfunc::min {*}[lmap net $group {lindex [dict get $spans $net] 0}]]
            set high [tcl::mathfunc::max {*}[lmap net $group {lindex [dict get $spans $net] 1}]]
            foreach net $group { dict set spans $net [list $low $high] }
        }

        # pack the nets into tracks, each into the lowest track where it fits
        set rows {}
        foreach net $order {
            lassign [dict get $spans $net] x1 x2
            for {set r 0} {$r <= [llength $rows]} {incr r} {
                set free 1
                foreach other [lindex $rows $r] {
                    lassign [dict get $spans $other] o1 o2
                    if {$x1 < $o2 + 1.0 && $x2 > $o1 - 1.0} { set free 0 }
                }
                if {$free} { break }
            }
            if {$r == [llength $rows]} { lappend rows {} }
            lset rows $r [concat [lindex $rows $r] [list $net]]
        }

        # track heights from the bottom; the phase track stays well clear of the rest
        set y [expr {$n_y + $n_half + 0.365 + 0.9}]
        set previous 0
        set gap $track_gap
        foreach row $rows {
            set width_row 0.6
            foreach net $row { set width_row [expr {max($width_row, [dict get $widths $net])}] }
            set y [expr {$previous == 0 ? $y + $width_row / 2.0 : $y + $previous / 2.0 + $gap + $width_row / 2.0}]
            foreach net $row { dict set track_y $net $y }
            set previous $width_row
            set gap [expr {"ph" in $row ? 2.0 : $track_gap}]
        }
        set channel_top [expr {$y + $previous / 2.0}]
        set p_y [expr {$channel_top + 1.4 + $p_half}]
        set vdd_y [expr {$p_y + $p_half + 2.0}]
    }
    set ::dry 0

    # tracks from their first to their last landing, ports out to an edge
    dict for {net y} $track_y {
        lassign [dict get $spans $net] x1 x2
        set half [expr {[dict get $widths $net] / 2.0}]
        if {[dict exists $exits $net] && [dict get $exits $net] eq "down"} {
            set exit_x [expr {[lindex $centres 0] + 0.75}]
            rect metal4 [expr {$exit_x - $half}] 0 [expr {$exit_x + $half}] $y
        }
        rect metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    # rails and substrate ties
    rect metal3 0 0 $width 1.5
    rect metal3 0 $vdd_y $width [expr {$vdd_y + 1.5}]
    ptap 0.5 0.1 [expr {$width - 0.5}] 1.4
    for {set s 1.5} {$s < $width - 1.0} {set s [expr {$s + 5.0}]} {
        stack $s 0.75 1 3 0.4
    }
    paint_vias
    set shape [dict create width $width height [expr {$vdd_y + 1.5}] tracks $track_y vdd $vdd_y taps $tap_x centres $centres]
    if {[info exists exit_x]} { dict set shape exit $exit_x }
    return $shape
}

# ---------------------------------------------------------------- cells

set phase_parts [netlist_devices [file join $root build xschem lo_phase.spice]]
set phase [row_cell phase $phase_parts {
    {Md3p Md3n} {Md2p Md2n} {Md1p Md1n} {Mnbp Mnbn} {Mnap Mnan} {Mnep Mnen}
} {ph d2 d1 nd nd_1 nd_2 b a en} {ph down a east b east en east}]

# The master and the slave are drawn from one column plan with their nets
# renamed (x and xb the latch nodes, d and db the inputs, cp and cn the pmos
# and nmos clocks, o and ob the buffered outputs), so that both carry exactly
# the same wiring. The master's keeper sizes differ from the slave's, which
# changes no geometry.
proc latch_parts {parts devices nets} {
    set found [dict create]
    foreach {generic original} $devices {
        set part [dict get $parts $original]
        foreach pin {drain gate source} {
            set net [dict get $part $pin]
            if {[dict exists $nets $net]} { dict set part $pin [dict get $nets $net] }
        }
        dict set found $generic $part
    }
    return $found
}

set divider_parts [netlist_devices [file join $root build xschem lo_div2.spice]]
set latch_columns {{Bobp Bobn} {Bop Bon} {Pdxbp Pdxbn} {Pcxbp Pcxbn} {Kxbp Kxbn} {Kxp Kxn} {Pcxp Pcxn} {Pdxp Pdxn}}
set latch_order {cn o ob cp x d db xb}
set latch_exits {o west ob west cp east cn east}
set latch_groups {{o ob} {x xb}}

# Each clocked stack sits next to its data stack, and their shared nodes are
# bridged in the rows, which keeps four tracks out of the channel.
set latch_bridges {x_pu x_pd xb_pu xb_pd}

# Lines between the latches cross the cells over the two pull-down columns,
# one on each side of the column centre. Both latches get every landing, so
# that their tracks stay alike.
set latch_taps {x 2 -1.0 x 7 1.0 xb 2 1.0 xb 7 -1.0 db 2 -1.0 db 2 1.0 d 7 -1.0 d 7 1.0}

set master [row_cell master [latch_parts $divider_parts {
    Bobp Mbip Bobn Mbin Bop Mbibp Bon Mbibn Pdxbp Mmqbpd Pdxbn Mmqbnd Pcxbp Mmqbpc Pcxbn Mmqbnc
    Kxbp Mkmqbp Kxbn Mkmqbn Kxp Mkmqp Kxn Mkmqn Pcxp Mmqpc Pcxn Mmqnc Pdxp Mmqpd Pdxn Mmqnd
} {mq x mqb xb sq d sqb db mq_pu x_pu mq_pd x_pd mqb_pu xb_pu mqb_pd xb_pd ckn cp ckp cn ib o i ob}] \
    $latch_columns $latch_order $latch_exits 1.0 $latch_groups $latch_taps $latch_bridges]

set slave [row_cell slave [latch_parts $divider_parts {
    Bobp Mbqp Bobn Mbqn Bop Mbqbp Bon Mbqbn Pdxbp Msqbpd Pdxbn Msqbnd Pcxbp Msqbpc Pcxbn Msqbnc
    Kxbp Mksqbp Kxbn Mksqbn Kxp Mksqp Kxn Mksqn Pcxp Msqpc Pcxn Msqnc Pdxp Msqpd Pdxn Msqnd
} {sq x sqb xb mqb d mq db sq_pu x_pu sq_pd x_pd sqb_pu xb_pu sqb_pd xb_pd ckp cp ckn cn qb o q ob}] \
    $latch_columns $latch_order $latch_exits 1.0 $latch_groups $latch_taps $latch_bridges]

set receiver [row_cell receiver $divider_parts {{Mrxpp Mrxpn} {Mrxnp Mrxnn}} \
    {ckn ckp clk_p clk_n} {ckn west ckp west clk_p east clk_n east} 1.0 {{ckn ckp} {clk_p clk_n}}]

# ---------------------------------------------------------------- plan

load lo_gen
set cell_width [dict get $phase width]
set cell_height [dict get $phase height]
set exit_x [dict get $phase exit]
set ph_track [dict get $phase tracks ph]
set latch_width [dict get $master width]
set latch_height [dict get $master height]
set rx_width [dict get $receiver width]
set rx_height [dict get $receiver height]

# The slave is the master's mirror image above it, with 2 um between their
# vdd rails. The two clock lines run east of both latches, and the clock
# receiver sits east of them.
set latch_gap 2.0
set clock_nets {ckn ckp}
set clock_pitch 2.0
set clock_x [expr {$latch_width + 1.5}]
set rx_offset [expr {$clock_x + $clock_pitch * ([llength $clock_nets] - 1) + 2.0}]
set div_width [expr {$rx_offset + $rx_width}]
set div_height [expr {2.0 * $latch_height + $latch_gap}]

# The cells of ph1 and ph2 sit above the bus, those of ph3 and ph4 are their
# mirror images below it. The outer cell sits one cell higher and far enough
# to the west that its wire passes the inner cell, which makes every phase
# wire exactly as long: down from the cell, then west along the bus.
set gap [expr {max(2.0, $exit_x + 6.0 - $cell_height)}]
set inner_y 5.0
set outer_y [expr {$inner_y + $cell_height + $gap}]
set outer_x [expr {max(0.0, 2.5 - $exit_x)}]
set inner_x [expr {$outer_x + $cell_height + $gap - $phase_pitch}]

# divider east of the quadrature lines, its outputs level with the bus
set line_x [expr {$inner_x + $cell_width + 1.5}]
set line_nets {i ib q qb en_lo}

# Space the quadrature lines well apart, because they run side by side over
# the full height and switch a quarter period apart.
set line_pitch 4.0
set div_x [expr {$line_x + $line_pitch * [llength $line_nets] + 1.5}]
set out_y [expr {$latch_height + $latch_gap / 2.0}]

set reach [expr {max($outer_y + $cell_height, $div_height - $out_y) + 2.0 + $band_height}]
set bus_y [expr {max($outer_y + $cell_height, $out_y) + 2.0 + $band_height}]
set top_y [expr {$bus_y + $reach}]
set block_width [expr {$div_x + $div_width}]
set div_y [expr {$bus_y - $out_y}]

# phase cells: name, x, height of the cell edge above the bus, side
set phase_cells [list \
    [list ph1 $outer_x $outer_y 1 {a i b q en en_lo}] \
    [list ph2 $inner_x $inner_y 1 {a q b ib en en_lo}] \
    [list ph3 $inner_x $inner_y -1 {a ib b qb en en_lo}] \
    [list ph4 $outer_x $outer_y -1 {a qb b i en en_lo}]]
set track_offset {ph1 1.5 ph2 0.5 ph3 -0.5 ph4 -1.5}

foreach entry $phase_cells {
    lassign $entry name x rise side
    set edge [expr {$bus_y + $side * $rise}]
    box values 0 0 0 0
    if {$side > 0} {
        getcell phase child 0 0 parent [um [snap $x]] [um [snap $edge]]
    } else {
        getcell phase v child 0 0 parent [um [snap $x]] [um [snap $edge]]
    }
    identify x$name
}
# Nudge the divider until no output stub runs within 1 um of a phase cell's
# input branch that it passes on the way to its own line.
set branches {}
foreach entry $phase_cells {
    lassign $entry name x rise side inputs
    dict for {pin net} $inputs {
        lappend branches [list $net [expr {$bus_y + $side * $rise + $side * [dict get $phase tracks $pin]}]]
    }
}
set outputs {i {master ob} ib {master o} q {slave ob} qb {slave o}}
for {set step 0} {$step < 200} {incr step} {
    set shift [expr {0.1 * ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
    set clear 1
    dict for {net tap} $outputs {
        lassign $tap which pin
        set track [dict get [expr {$which eq "master" ? $master : $slave}] tracks $pin]
        set y [expr {$which eq "master" ? $div_y + $shift + $track : $div_y + $shift + $div_height - $track}]
        foreach branch $branches {
            lassign $branch other other_y
            if {[lsearch $line_nets $other] > [lsearch $line_nets $net] && abs($y - $other_y) < 1.0} { set clear 0 }
        }
    }
    if {$clear} { break }
}
if {!$clear} { error "no divider height clears the input branches" }
set div_y [expr {$div_y + $shift}]

place master xmaster $div_x $div_y
set slave_y [expr {$div_y + $div_height}]
box values 0 0 0 0
getcell slave v child 0 0 parent [um [snap $div_x]] [um [snap $slave_y]]
identify xslave
set rx_y $div_y
set rx_x [expr {$div_x + $rx_offset}]
place receiver xreceiver $rx_x $rx_y

# Run the master's rails east to the receiver, which no spine reaches. Its
# vdd rail is lower than the master's, so a metal3 strap west of it climbs
# to the master's rail.
set master_vdd [expr {$div_y + [dict get $master vdd]}]
set rx_vdd [expr {$rx_y + [dict get $receiver vdd]}]
rect metal3 [expr {$div_x + $latch_width}] $div_y $rx_x [expr {$div_y + 1.5}]
rect metal3 [expr {$div_x + $latch_width}] $master_vdd [expr {$rx_x + 0.5}] [expr {$master_vdd + 1.5}]
rect metal3 [expr {$rx_x - 1.2}] $rx_vdd [expr {$rx_x + 0.5}] [expr {$master_vdd + 1.5}]

# join the vdd rails of the two latches
rect metal3 $div_x [expr {$div_y + [dict get $master vdd]}] [expr {$div_x + $latch_width}] [expr {$slave_y - [dict get $slave vdd]}]

# height of a latch track in the block, for either latch
proc latch_y {which net} {
    global div_y slave_y master slave
    if {$which eq "master"} { return [expr {$div_y + [dict get $master tracks $net]}] }
    return [expr {$slave_y - [dict get $slave tracks $net]}]
}

# Clock lines east of the latches. Every stub reaches the last line and both
# lines span the same height, so that the two clocks carry the same wire.
set clock_taps {ckn {master cp slave cn} ckp {master cn slave cp}}
set clock_end [expr {$div_x + $clock_x + $clock_pitch * ([llength $clock_nets] - 1) + 0.35}]
set spans {}
foreach net $clock_nets {
    set lx [expr {$div_x + $clock_x + $clock_pitch * [lsearch $clock_nets $net]}]
    foreach {which pin} [dict get $clock_taps $net] {
        set y [latch_y $which $pin]
        rect metal4 [expr {$div_x + $latch_width}] [expr {$y - 0.3}] $clock_end [expr {$y + 0.3}]
        stack $lx $y 4 5 0.4
        lappend spans $y
    }
    set y [expr {$rx_y + [dict get $receiver tracks $net]}]
    rect metal4 [expr {$lx - 0.35}] [expr {$y - 0.3}] $rx_x [expr {$y + 0.3}]
    stack $lx $y 4 5 0.4
    lappend spans $y
}
set low [expr {[tcl::mathfunc::min {*}$spans] - 0.35}]
set high [expr {[tcl::mathfunc::max {*}$spans] + 0.35}]
foreach net $clock_nets {
    set lx [expr {$div_x + $clock_x + $clock_pitch * [lsearch $clock_nets $net]}]
    rect metal5 [expr {$lx - 0.3}] $low [expr {$lx + 0.3}] $high
}

# Latch lines run straight across both cells on metal5, each from a latch
# node to the other latch's input, and all four span the same height.
set latch_lines {
    mq {master x slave db 2 -1.0} sqb {slave xb master db 2 1.0}
    mqb {master xb slave d 7 -1.0} sq {slave x master d 7 1.0}
}
set spans {}
dict for {net line} $latch_lines {
    lassign $line from from_pin to to_pin column offset
    foreach {which pin} [list $from $from_pin $to $to_pin] {
        lappend spans [latch_y $which $pin]
    }
}
set low [expr {[tcl::mathfunc::min {*}$spans] - 0.35}]
set high [expr {[tcl::mathfunc::max {*}$spans] + 0.35}]
set line_xs {}
dict for {net line} $latch_lines {
    lassign $line from from_pin to to_pin column offset
    set lx [expr {$div_x + [lindex [dict get $master centres] $column] + $offset}]
    lappend line_xs $lx
    foreach {which pin} [list $from $from_pin $to $to_pin] {
        stack $lx [latch_y $which $pin] 4 5 0.4
    }
    rect metal5 [expr {$lx - 0.3}] $low [expr {$lx + 0.3}] $high
}

# ---------------------------------------------------------------- phase wires

set half [expr {$phase_width / 2.0}]
set shield [expr {$phase_pitch / 2.0}]
set shield_half [expr {$shield_width / 2.0}]
foreach entry $phase_cells {
    lassign $entry name x rise side
    set edge [expr {$bus_y + $side * $rise}]
    set wx [expr {$x + $exit_x}]
    set ty [expr {$bus_y + [dict get $track_offset $name] * $phase_pitch}]

    # down from the cell edge, then west to the pin
    rect metal4 [expr {$wx - $half}] $ty [expr {$wx + $half}] $edge
    rect metal4 0 [expr {$ty - $half}] [expr {$wx + $half}] [expr {$ty + $half}]
    port_label $name 4 0 [expr {$ty - $half}] 2.0 [expr {$ty + $half}]

    # Shield both sides at half the pin pitch and tie them to the cell's vss
    # rail, so every phase wire has the same grounded neighbours.
    foreach outer {1 -1} {
        set sx [expr {$wx - $outer * $shield}]
        set sy [expr {$ty + $outer * $side * $shield}]
        set rail [expr {$edge + $side * 0.75}]
        rect metal4 [expr {$sx - $shield_half}] $sy [expr {$sx + $shield_half}] [expr {$edge + $side * 1.2}]
        rect metal4 0 [expr {$sy - $shield_half}] [expr {$sx + $shield_half}] [expr {$sy + $shield_half}]
        stack $sx $rail 3 4 0.3
    }

    # squares from the phase track in the cell to the pin
    set length [expr {abs($edge + $side * $ph_track - $ty) + $wx}]
    set squares($name) [expr {$length / $phase_width}]
}

# ---------------------------------------------------------------- quadrature and enable

set line_span [dict create]
proc line_at {net} {
    global line_x line_nets line_pitch
    return [expr {$line_x + $line_pitch * [lsearch $line_nets $net]}]
}
proc span {net y} {
    global line_span
    if {[dict exists $line_span $net]} {
        lassign [dict get $line_span $net] low high
        dict set line_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set line_span $net [list $y $y]
    }
}

foreach entry $phase_cells {
    lassign $entry name x rise side inputs
    set edge [expr {$bus_y + $side * $rise}]
    dict for {pin net} $inputs {
        set y [expr {$edge + $side * [dict get $phase tracks $pin]}]
        set lx [line_at $net]
        rect metal4 [expr {$x + $cell_width}] [expr {$y - 0.3}] [expr {$lx + 0.35}] [expr {$y + 0.3}]
        stack $lx $y 4 5 0.4
        span $net $y
    }
}
foreach {net which pin} {i master ob ib master o q slave ob qb slave o} {
    set y [latch_y $which $pin]
    set lx [line_at $net]
    rect metal4 [expr {$lx - 0.35}] [expr {$y - 0.3}] $div_x [expr {$y + 0.3}]
    stack $lx $y 4 5 0.4
    span $net $y
}
span en_lo $top_y

# stretch the quadrature lines to one common length
set low [tcl::mathfunc::min {*}[lmap net {i ib q qb} {lindex [dict get $line_span $net] 0}]]
set high [tcl::mathfunc::max {*}[lmap net {i ib q qb} {lindex [dict get $line_span $net] 1}]]
foreach net {i ib q qb} { dict set line_span $net [list $low $high] }
dict for {net range} $line_span {
    lassign $range low high
    set lx [line_at $net]
    rect metal5 [expr {$lx - 0.3}] [expr {$low - 0.35}] [expr {$lx + 0.3}] [expr {$high + 0.35}]

    # name the net for the extraction, without making it a port
    if {$net ne "en_lo"} {
        box values [um [snap [expr {$lx - 0.3}]]] [um [snap $low]] [um [snap [expr {$lx + 0.3}]]] [um [snap [expr {$low + 0.6}]]]
        label $net c metal5
    }
}
port_label en_lo 5 [expr {[line_at en_lo] - 0.3}] [expr {$top_y - 2.0}] [expr {[line_at en_lo] + 0.3}] $top_y

# clock pins on the east edge
foreach net {clk_p clk_n} {
    set y [expr {$rx_y + [dict get $receiver tracks $net]}]
    port_label $net 4 [expr {$block_width - 2.0}] [expr {$y - 0.3}] $block_width [expr {$y + 0.3}]
}

# ---------------------------------------------------------------- supply

# cell rails: name, x range, rail heights and keep-out around the phase exit
set rails {}
foreach entry $phase_cells {
    lassign $entry name x rise side
    set edge [expr {$bus_y + $side * $rise}]
    lappend rails [list $name phase $x [expr {$x + $cell_width}] \
        [expr {$edge + $side * 0.75}] [expr {$edge + $side * ([dict get $phase vdd] + 0.75)}] [expr {$x + $exit_x}]]
}
lappend rails [list div divider $div_x [expr {$div_x + $latch_width}] \
    [expr {$div_y + 0.75}] [expr {$div_y + [dict get $master vdd] + 0.75}] {}]
lappend rails [list div divider $div_x [expr {$div_x + $latch_width}] \
    [expr {$slave_y - 0.75}] [expr {$slave_y - [dict get $slave vdd] - 0.75}] {}]
lappend rails [list div divider [expr {$div_x + $rx_offset}] [expr {$div_x + $div_width}] \
    [expr {$rx_y + 0.75}] [expr {$rx_y + [dict get $receiver vdd] + 0.75}] {}]

# bands carry the pins, spines run from them across the block
rect metal6 0 [expr {$top_y - $band_height}] $block_width $top_y
rect metal6 0 0 $block_width $band_height
port_label vdd 6 0 [expr {$top_y - $band_height}] $block_width $top_y
port_label vss 6 0 0 $block_width $band_height

set spine_half [expr {$spine_width / 2.0}]
set spines {}
set net vdd
set lines_west [expr {[line_at i] - 2.0}]
set lines_east [expr {[line_at en_lo] + 2.0}]
for {set sx [expr {1.0 + $spine_half}]} {$sx < $block_width - $spine_half - 1.0} {set sx [expr {$sx + $spine_pitch}]} {

    # Keep spines off the quadrature lines, which would otherwise each see a
    # different share of TopMetal1 above them.
    if {$sx + $spine_half > $lines_west && $sx - $spine_half < $lines_east} { continue }
    if {$sx + $spine_half > $div_x + $clock_x - 2.0 && $sx - $spine_half < $clock_end + 2.0} { continue }
    set clear 1
    foreach lx $line_xs {
        if {abs($sx - $lx) < $spine_half + 1.0} { set clear 0 }
    }
    if {!$clear} { continue }

    if {$net eq "vdd"} {
        rect metal6 [expr {$sx - $spine_half}] [expr {$band_height + 2.0}] [expr {$sx + $spine_half}] $top_y
        set band [expr {$top_y - $band_height}]
    } else {
        rect metal6 [expr {$sx - $spine_half}] 0 [expr {$sx + $spine_half}] [expr {$top_y - $band_height - 2.0}]
        set band $band_height
    }
    set taps {}
    foreach rail $rails {
        lassign $rail name kind x1 x2 vss_y vdd_y exit
        set y [expr {$net eq "vdd" ? $vdd_y : $vss_y}]
        set count 0
        foreach dx {-1.6 0 1.6} {
            set vx [expr {$sx + $dx}]
            if {$vx < $x1 + 1.0 || $vx > $x2 - 1.0} { continue }
            if {$net eq "vss" && $exit ne "" && abs($vx - $exit) < 3.2} { continue }
            stack $vx $y 3 6 0.6
            incr count
        }
        if {$count} { lappend taps [list $name $kind [expr {abs($y - $band)}]] }
    }
    lappend spines [list $net $taps]
    set net [expr {$net eq "vdd" ? "vss" : "vdd"}]
}

# ---------------------------------------------------------------- report

puts [format "lo_gen size %.2f x %.2f um" $block_width $top_y]

# Every spine that taps a cell is taken to carry an equal share of its
# current, and a piece of spine carries the shares of every tap beyond it.
foreach net {vdd vss} {
    array unset share
    foreach spine $spines {
        lassign $spine spine_net taps
        if {$spine_net ne $net} { continue }
        foreach tap $taps { incr share([lindex $tap 0]) }
    }
    array unset worst
    foreach spine $spines {
        lassign $spine spine_net taps
        if {$spine_net ne $net} { continue }
        set taps [lsort -real -index 2 $taps]
        set drop 0.0
        set reached 0.0
        for {set k 0} {$k < [llength $taps]} {incr k} {
            lassign [lindex $taps $k] name kind distance
            set current 0.0
            foreach beyond [lrange $taps $k end] {
                lassign $beyond other other_kind
                set current [expr {$current + $cell_current($other_kind) / $share($other)}]
            }
            set drop [expr {$drop + ($distance - $reached) / $spine_width * $sheet(6) * $current}]
            set reached $distance
            set sq [expr {$distance / $spine_width}]
            if {![info exists worst($name)] || [lindex $worst($name) 1] < $drop} {
                set worst($name) [list $sq $drop $kind]
            }
        }
    }
    foreach name {ph1 ph2 ph3 ph4 div} {
        if {![info exists worst($name)]} { error "no $net spine reaches $name" }
        lassign $worst($name) sq drop kind
        puts [format "route %s %s squares %.2f current_ma %.3f drop_mv %.4f" $net $name $sq \
            [expr {$cell_current($kind) * 1e3}] [expr {$drop * 1e3}]]
    }
}
set members {}
foreach name {ph1 ph2 ph3 ph4} { append members [format " %s squares %.3f" $name $squares($name)] }
puts "pair phase$members"

paint_vias
gds write [file join $out lo_gen.gds]
quit -noprompt

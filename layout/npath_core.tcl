# npath_core layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]
set out [file join $root build layout]
file mkdir $out

# C_d of one I or Q pair: fixed units per orientation, trim bits and their switches (w, ng)
set fixed_units 12
set unit_side 29.2
set trim_bits {1 2 4}
set trim_sizes {{4 2} {8 2} {16 4}}

# array pitch and wire widths (um)
set row_pitch 33.0
set main_width 2.5
set trim_width 1.2
set bus_width 3.0
set track_space 0.8

# metal sheet resistance at tt (ohm per square)
array set sheet {1 0.135 2 0.103 3 0.103 4 0.103 5 0.103 6 0.021 7 0.015}

# gm_nauta inverters: gate net, drain net, pmos and nmos by schematic name
set gm_inverters {
    {inp  outn XMpa  XMna}
    {inn  outp XMpb  XMnb}
    {outp outp XMpdp XMndp}
    {outn outn XMpdn XMndn}
    {outn outp XMpxp XMnxp}
    {outp outn XMpxn XMnxn}
}

# ---------------------------------------------------------------- helpers

# Vias are held back and painted last in each cell, because metal painted
# over a via in Magic replaces it.
proc rect {layer x1 y1 x2 y2} {
    global held_vias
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

# paint a wire; a named route keeps its squares under the kind of piece
proc wire {metal x1 y1 x2 y2 {route ""} {kind ""}} {
    global pieces
    rect metal$metal $x1 $y1 $x2 $y2
    if {$route ne ""} {
        set dx [expr {abs($x2 - $x1)}]
        set dy [expr {abs($y2 - $y1)}]
        lappend pieces($route) [list $kind $metal [expr {$dx > $dy ? $dx / $dy : $dy / $dx}]]
    }
}

# where a route meets its horizontal track: feed or far end
proc tap {route end x} {
    global taps
    lappend taps($route,$end) $x
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [snap $x]] [um [snap $y]]
    identify $name
}

# place a MOS with the kit's gate bars on both ends; the gate leaves on
# metal2 from the bar on the side named by gate, the drain strap (odd
# diffusions, the inner ones for an even count) sits on that half and the
# source strap on the other, both on metal3
proc mos {type name x y w l nf gate args} {
    set finger [expr {double($w) / $nf}]
    # the kit's full-length metal2 on the diffusions can come too close to the
    # gate bar, so its vias cover 80% of each finger
    set cell [device $type w $finger l $l nf $nf conn_gates 1 viasrc 80 viadrn 80 {*}$args]
    place $cell $name $x $y
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]
    set sign [expr {$gate eq "bottom" ? -1 : 1}]
    set half [expr {$finger / 2.0}]

    # drain strap next to the gate side, source strap on the far half
    lassign [mos_straps $first $last $nf $pitch $y $sign $half] drain source
    return [dict create left $first right $last sign $sign half $half \
        gate_x [expr {$first + $pitch / 2.0}] \
        gate_y [expr {$y + $sign * ($half + 0.22)}] \
        gate_edge [expr {$y + $sign * ($half + 0.365)}] \
        drain $drain source $source]
}

# ports numbered in the schematic's order, which the extracted netlist keeps
set port_order {rf_p rf_n rfa_p rfa_n rfb_p rfb_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vddgm vsense gsense vss}

# device sizes (w l ng, in um) from a netlisted leaf cell
proc netlist_sizes {path} {
    set sizes [dict create]
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        if {![string match X* $line]} { continue }
        set size [dict create ng 1]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(w|l|ng)=([0-9.e+-]+)(u?)$} $word - key number micro]} {
                dict set size $key [expr {$micro eq "u" || $key eq "ng" ? $number : $number * 1e6}]
            }
        }
        if {[dict exists $size w] && [dict exists $size l]} {
            dict set sizes [lindex $line 0] [list [dict get $size w] [dict get $size l] [dict get $size ng]]
        }
    }
    close $stream
    return $sizes
}

set gm_sizes [dict create]
foreach variant {up down} {
    dict set gm_sizes $variant [netlist_sizes [file join $root build xschem gm_nauta_$variant.spice]]
}
set bank_sizes [netlist_sizes [file join $root build xschem npath_bank.spice]]
lassign [dict get $bank_sizes XR1] iso_width iso_length

# ---------------------------------------------------------------- gm_nauta

# one gm_nauta: nmos row, four signal tracks on metal4, pmos row; each
# signal leaves upwards on metal5 at the x kept in gm_port_x. Both variants
# take their rows and tracks from the wider one, so they share one frame.
proc gm_cell {variant} {
    global gm_inverters gm_sizes gm_port_x gm_track_y gm_width gm_height
    load gm_$variant
    set n_half 0
    set p_half 0
    foreach inverter $gm_inverters {
        lassign $inverter gate_net drain_net pname nname
        dict for {any sizes} $gm_sizes {
            set pmos [dict get $sizes $pname]
            set nmos [dict get $sizes $nname]
            set p_half [expr {max($p_half, [lindex $pmos 0] / [lindex $pmos 2] / 2.0)}]
            set n_half [expr {max($n_half, [lindex $nmos 0] / [lindex $nmos 2] / 2.0)}]
        }
    }
    set sizes [dict get $gm_sizes $variant]
    set n_y [expr {3.5 + $n_half}]
    set base [expr {$n_y + $n_half + 1.5}]
    set track_y [dict create outn $base outp [expr {$base + 2}] inn [expr {$base + 4}] inp [expr {$base + 6}]]
    set gm_track_y $track_y
    set p_y [expr {$base + 8.0 + $p_half}]
    set vdd_y [expr {$p_y + $p_half + 2.0}]

    set x 2.0
    set index 0
    foreach inverter $gm_inverters {
        lassign $inverter gate_net drain_net pname nname
        lassign [dict get $sizes $pname] pw pl pn
        set nmos [dict get $sizes $nname]
        lassign $nmos nw nl nn
        set width [expr {max($pn * ($pl + 0.38), $nn * ($nl + 0.38))}]
        set x [expr {$x + $width / 2.0 + 1.0}]
        set n [mos sg13_lv_nmos n$index $x $n_y $nw $nl $nn top]
        set p [mos sg13_lv_pmos p$index $x $p_y $pw $pl $pn bottom guard 1]

        # gate on metal2, each riser over its device's first gate pad and
        # joined above the tracks; drain on metal3 from strap to strap
        set gn [dict get $n gate_x]
        set gp [dict get $p gate_x]
        set joint [expr {[dict get $track_y inp] + 1.5}]
        rect metal2 [expr {$gn - 0.5}] [dict get $n gate_y] [expr {$gn + 0.1}] [expr {$joint + 0.3}]
        rect metal2 [expr {$gp - 0.5}] [expr {$joint - 0.3}] [expr {$gp + 0.1}] [dict get $p gate_y]
        rect metal2 [expr {$gn - 0.5}] [expr {$joint - 0.3}] [expr {$gp + 0.1}] [expr {$joint + 0.3}]
        set gx1 [expr {$gn - 0.5}]
        set gx2 [expr {$gn + 0.1}]
        set dx1 [expr {$x + 0.3}]
        set dx2 [expr {$x + 1.1}]
        rect metal3 $dx1 [lindex [dict get $n drain] 1] $dx2 [lindex [dict get $p drain] 3]
        stack [expr {($gx1 + $gx2) / 2}] [dict get $track_y $gate_net] 2 4 0.3
        stack [expr {($dx1 + $dx2) / 2}] [dict get $track_y $drain_net] 3 4 0.5

        # sources to the rails
        rect metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [lindex [dict get $n source] 3]
        rect metal3 [expr {$x - 1.0}] [lindex [dict get $p source] 1] [expr {$x + 1.0}] [expr {$vdd_y + 1.5}]

        # pmos guard ring into the source riser, clear of the gate bar
        set ring [expr {$p_y + [dict get $p half]}]
        rect metal1 [expr {$x - 0.5}] [expr {$ring + 0.51}] [expr {$x + 0.5}] [expr {$ring + 1.2}]
        rect metal2 [expr {$x - 0.5}] [expr {$ring + 0.6}] [expr {$x + 0.5}] [expr {$ring + 1.2}]
        rect via1 [expr {$x - 0.3}] [expr {$ring + 0.7}] [expr {$x + 0.3}] [expr {$ring + 1.1}]
        rect via2 [expr {$x - 0.3}] [expr {$ring + 0.7}] [expr {$x + 0.3}] [expr {$ring + 1.1}]
        set x [expr {$x + $width / 2.0 + 2.0}]
        incr index
    }
    set gm_width [expr {$x + 1.0}]

    # rails, substrate ties and signal tracks
    rect metal3 0 0 $gm_width 1.5
    rect metal3 0 $vdd_y $gm_width [expr {$vdd_y + 1.5}]
    ptap 0.5 0.1 [expr {$gm_width - 0.5}] 1.4
    for {set s 1.5} {$s < $gm_width - 2} {set s [expr {$s + 5.0}]} {
        stack $s 0.75 1 3 0.4
    }
    set gm_port_x [dict create]
    set lx [expr {$gm_width + 1.0}]
    dict for {net y} $track_y {
        rect metal4 0.5 [expr {$y - 0.5}] [expr {$lx + 0.5}] [expr {$y + 0.5}]
        dict set gm_port_x $net $lx
        stack $lx $y 4 5 0.6
        set lx [expr {$lx + 2.5}]
    }
    set gm_width [expr {$lx}]
    set gm_height [expr {$vdd_y + 1.5}]
    paint_vias
    return gm_$variant
}

# ---------------------------------------------------------------- core

set gm [dict create a [gm_cell down] b [gm_cell up]]
set cap [device cap_cmim w $unit_side l $unit_side]
set rsil [device rsil w $iso_width l $iso_length bar 0 guard 0]
load npath_core

# columns: I or Q, bank with the largest trim bit (A on even rows), trim
# orientation; columns 4 to 7 mirror columns 3 to 0 about the centre line,
# with their rows in reverse order
set columns {
    {i a p} {q a p} {q b p} {i b p} {i b n} {q b n} {q a n} {i a n}
}
set per_side [expr {$fixed_units / 4}]
set big_bit [lindex $trim_bits end]

# units of one bank in one column, bottom to top: F+ F- ... trims ... F- F+
proc bank_units {big} {
    global per_side trim_bits big_bit
    set fixed {}
    for {set k 0} {$k < $per_side} {incr k} { lappend fixed [expr {$k % 2 ? "fn" : "fp"}] }
    set middle {}
    if {$big} {
        for {set k 0} {$k < $big_bit} {incr k} { lappend middle $big_bit }
    } else {
        foreach bit [lrange $trim_bits 0 end-1] {
            set left [expr {$bit / 2}]
            set middle [concat [lrepeat $left $bit] $middle [lrepeat [expr {$bit - $left}] $bit]]
        }
    }
    set tail {}
    foreach kind [lreverse $fixed] { lappend tail [expr {$kind eq "fp" ? "fn" : "fp"}] }
    return [concat $fixed $middle $tail]
}

set big_units [bank_units 1]
set small_units [bank_units 0]
set rows [expr {[llength $big_units] + [llength $small_units]}]

# column geometry
set cap_half 15.6
set tab_end 22.5
set column_tracks {}
set column_pitch 0
foreach column $columns {
    lassign $column iq big orient
    set small [expr {$big eq "a" ? "b" : "a"}]
    # outer columns put bank B's tracks side by side, inner columns bank A's,
    # so both banks see the same coupling over a pair's four columns
    set index [llength $column_tracks]
    if {$index < 2 || $index >= [llength $columns] - 2} {
        set nets [list a${iq}_p b${iq}_p b${iq}_n a${iq}_n]
    } else {
        set nets [list b${iq}_p a${iq}_p a${iq}_n b${iq}_n]
    }
    foreach bit [lrange $trim_bits 0 end-1] { lappend nets ${small}${iq}_t${orient}$bit }
    lappend nets ${big}${iq}_t${orient}$big_bit
    set x [expr {$cap_half + $tab_end + 1.0}]
    set tracks {}
    foreach net $nets {
        set w [expr {[string match *_t* $net] ? $trim_width : $main_width}]
        lappend tracks [list $net $x [expr {$x + $w}]]
        set x [expr {$x + $w + $track_space}]
    }
    lappend column_tracks $tracks
    set column_pitch [expr {max($column_pitch, $x + $cap_half + 0.5)}]
}
set column_pitch [snap [expr {ceil($column_pitch)}]]
set core_width [expr {[llength $columns] * $column_pitch}]
set centre [expr {$core_width / 2.0}]

# vertical plan, from the bottom
set gm_y 0.0
set rsil_y 2.0
set track_top [expr {$rsil_y + $iso_length + 3.0 + 9 * 3.5 + 1.0}]
set switch_y [expr {$track_top + 6.0}]
set bus_bottom [expr {$switch_y + 14.0}]
set bus_order {ai_p bi_p ai_n bi_n aq_p bq_p aq_n bq_n}
set bus_pitch [expr {$bus_width + 1.5}]
set array_y [expr {$bus_bottom + [llength $bus_order] * $bus_pitch + 3.0}]
set array_top [expr {$array_y + $rows * $row_pitch}]

proc bus_y {net} {
    global bus_order bus_bottom bus_pitch bus_width
    set k [expr {[llength $bus_order] - 1 - [lsearch $bus_order $net]}]
    return [expr {$bus_bottom + $k * $bus_pitch + $bus_width / 2.0}]
}

proc track_of {tracks net} {
    foreach track $tracks { if {[lindex $track 0] eq $net} { return $track } }
    error "no track for $net"
}

# ---------------------------------------------------------------- C_d array

set units_drawn 0
for {set c 0} {$c < [llength $columns]} {incr c} {
    lassign [lindex $columns $c] iq big orient
    set small [expr {$big eq "a" ? "b" : "a"}]
    set half_count [expr {[llength $columns] / 2}]
    set dir [expr {$c < $half_count ? 1 : -1}]
    set x0 [expr {($dir > 0 ? $c : [llength $columns] - 1 - $c) * $column_pitch}]
    set xc [expr {$centre + $dir * ($x0 + $cap_half + 0.5 - $centre)}]
    set tracks {}
    foreach track [lindex $column_tracks $c] {
        lassign $track net t1 t2
        set a [expr {$centre + $dir * ($x0 + $t1 - $centre)}]
        set b [expr {$centre + $dir * ($x0 + $t2 - $centre)}]
        lappend tracks [list $net [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    set direction($c) $dir
    set big_k 0
    set small_k 0
    for {set r 0} {$r < $rows} {incr r} {
        set site [expr {$c < [llength $columns] / 2 ? $r : $rows - 1 - $r}]
        if {$site % 2 == 0} {
            set bank $big
            set kind [lindex $big_units $big_k]
            incr big_k
        } else {
            set bank $small
            set kind [lindex $small_units $small_k]
            incr small_k
        }
        set p ${bank}${iq}_p
        set n ${bank}${iq}_n
        switch -- $kind {
            fp { set top $p; set bottom $n }
            fn { set top $n; set bottom $p }
            default {
                set top [expr {$orient eq "p" ? $p : $n}]
                set bottom ${bank}${iq}_t${orient}$kind
            }
        }
        set yc [expr {$array_y + ($r + 0.5) * $row_pitch}]
        place $cap c${c}_$r $xc $yc
        incr units_drawn

        # top plate: topmetal1 tab down to metal4, bottom plate: metal5 tab
        rect metal6 [expr {$xc + $dir * 14.0}] [expr {$yc + 7.5}] [expr {$xc + $dir * $tab_end}] [expr {$yc + 10.5}]
        stack [expr {$xc + $dir * 21.0}] [expr {$yc + 9.0}] 4 6 1.2
        rect metal5 [expr {$xc + $dir * 15.0}] [expr {$yc - 10.5}] [expr {$xc + $dir * $tab_end}] [expr {$yc - 7.5}]
        stack [expr {$xc + $dir * 21.0}] [expr {$yc - 9.0}] 4 5 1.2
        foreach {net y} [list $top [expr {$yc + 9.0}] $bottom [expr {$yc - 9.0}]] {
            lassign [track_of $tracks $net] - t1 t2
            rect metal4 [expr {$xc + $dir * 20.25}] [expr {$y - 1.5}] [expr {$dir > 0 ? $t2 : $t1}] [expr {$y + 1.5}]
            rect via3 [expr {$t1 + 0.1}] [expr {$y - 1.3}] [expr {$t2 - 0.1}] [expr {$y + 1.3}]
        }
    }
    set column_at($c) $tracks
}

# ---------------------------------------------------------------- trim switches

set jog_base [expr {$array_top + 2.0}]
set jog_pitch 2.5
set trim_y [expr {$jog_base + 6 * $jog_pitch + 6.0}]
set gate_line_y [expr {$trim_y + 8.0}]
set switch_count 0
for {set c 0} {$c < [llength $columns]} {incr c} {
    lassign [lindex $columns $c] iq big orient
    set tracks $column_at($c)
    set dir $direction($c)
    set x0 [expr {($dir > 0 ? $c : [llength $columns] - 1 - $c) * $column_pitch}]
    set xc [expr {$centre + $dir * ($x0 + $cap_half + 0.5 - $centre)}]
    set k 0
    foreach track $tracks {
        lassign $track net t1 t2
        if {![regexp {^([ab])([iq])_t([pn])(\d+)$} $net - bank - side bit]} { continue }
        set bit_index [lsearch $trim_bits $bit]
        lassign [lindex $trim_sizes $bit_index] width fingers
        set other [expr {$side eq "p" ? "${bank}${iq}_n" : "${bank}${iq}_p"}]
        set sx [expr {$xc + $dir * (10.0 * $k - 10.0)}]
        set m [mos sg13_lv_nmos trim${c}_$k $sx $trim_y $width 0.13 $fingers bottom]
        incr switch_count

        # drain down on metal3, across on metal4 into its trim track
        set drain_jog [expr {$jog_base + (2 * $k) * $jog_pitch}]
        rect metal3 [expr {$sx + 0.2}] [expr {$drain_jog - 0.6}] [expr {$sx + 1.2}] [lindex [dict get $m drain] 3]
        rect metal4 [expr {$sx + ($dir > 0 ? 0.2 : 1.2)}] [expr {$drain_jog - 0.6}] [expr {$dir > 0 ? $t2 : $t1}] [expr {$drain_jog + 0.6}]
        rect via3 [expr {$sx + 0.3}] [expr {$drain_jog - 0.5}] [expr {$sx + 1.1}] [expr {$drain_jog + 0.5}]
        rect metal3 $t1 $array_y $t2 [expr {$drain_jog + 0.6}]
        rect via3 [expr {$t1 + 0.1}] [expr {$drain_jog - 0.5}] [expr {$t2 - 0.1}] [expr {$drain_jog + 0.5}]

        # source down on metal5 (later switches land higher), across into p or n
        set source_jog [expr {$jog_base + (2 * $k + 1) * $jog_pitch}]
        lassign [dict get $m source] - y1 - y2
        rect metal4 [expr {$sx - 1.0}] $y1 [expr {$sx - 0.2}] $y2
        rect metal5 [expr {$sx - 1.0}] [expr {$source_jog - 0.6}] [expr {$sx - 0.2}] $y2
        rect via3 [expr {$sx - 0.9}] [expr {$y1 + 0.05}] [expr {$sx - 0.3}] [expr {$y2 - 0.05}]
        rect via4 [expr {$sx - 0.9}] [expr {$y1 + 0.05}] [expr {$sx - 0.3}] [expr {$y2 - 0.05}]
        lassign [track_of $tracks $other] - o1 o2
        rect metal5 [expr {$sx - ($dir > 0 ? 1.0 : 0.2)}] [expr {$source_jog - 0.6}] [expr {$dir > 0 ? $o2 : $o1}] [expr {$source_jog + 0.6}]
        stack [expr {($o1 + $o2) / 2}] $source_jog 3 5 0.6

        # gate up on metal2 to its trim line
        set gate_top [expr {$trim_y + [dict get $m half] + 0.22}]
        set line [expr {$gate_line_y + $bit_index * 3.0}]
        set gx [dict get $m gate_x]
        rect metal2 [expr {$gx - 0.9}] [expr {$gate_top - 0.1}] [expr {$gx + 0.1}] [expr {$line + 0.5}]
        stack [expr {$gx - 0.4}] $line 2 4 0.4
        incr k
    }
    set used_top($c) [expr {$jog_base + (2 * $k) * $jog_pitch}]
}
for {set b 0} {$b < [llength $trim_bits]} {incr b} {
    set line [expr {$gate_line_y + $b * 3.0}]
    rect metal4 0 [expr {$line - 1.0}] $core_width [expr {$line + 1.0}]
    port_label cd_trim$b 4 0 [expr {$line - 1.0}] 2.0 [expr {$line + 1.0}]
}
ptap 0 [expr {$trim_y + 4.0}] $core_width [expr {$trim_y + 5.0}]

# ---------------------------------------------------------------- bus

# p and n tracks of every column run from the bus to the trim jogs
set jog_top [expr {$jog_base + 6 * $jog_pitch}]
foreach net $bus_order {
    set y [bus_y $net]
    wire 4 0 [expr {$y - $bus_width / 2}] $core_width [expr {$y + $bus_width / 2}]

    # name the net for the extraction, without making it a port
    box values [um 1.0] [um [snap [expr {$y - $bus_width / 2}]]] [um 3.0] [um [snap [expr {$y + $bus_width / 2}]]]
    label $net c metal4
}
for {set c 0} {$c < [llength $columns]} {incr c} {
    foreach track $column_at($c) {
        lassign $track net t1 t2
        if {[string match *_t* $net]} { continue }
        set y [bus_y $net]
        wire 3 $t1 [expr {[bus_y [lindex $bus_order end]] - $bus_width / 2}] $t2 $array_top $net column
        tap $net far [expr {($t1 + $t2) / 2}]
        rect metal3 $t1 $array_top $t2 $jog_top
        rect via3 [expr {$t1 + 0.1}] [expr {$y - $bus_width / 2 + 0.2}] [expr {$t2 - 0.1}] [expr {$y + $bus_width / 2 - 0.2}]
    }
}

# ---------------------------------------------------------------- bank switches

# by phase, A and B side by side; ph1 and ph3 land on I, ph2 and ph4 on Q.
# Groups run ph1 ph2 ph4 ph3, so the two switches of every baseband node
# sit symmetric about the centre line.
set switch_pitch 7.0
set rf_order {rfa_p rfb_p rfa_n rfb_n}
set phase_order {ph1 ph2 ph3 ph4}
set track_pitch 3.5
set rf_track_width 1.0
proc low_track_y {k} {
    global track_top track_pitch
    return [expr {$track_top - 1.0 - $k * $track_pitch}]
}
set switches {}
foreach phase {ph1 ph2 ph4 ph3} {
    foreach {bank side} {a p b p b n a n} { lappend switches [list $bank $side $phase] }
}
set row_left [expr {$centre - ([llength $switches] - 1) * $switch_pitch / 2.0}]
set track_left [expr {$row_left - 40.0}]
set track_right [expr {$row_left + [llength $switches] * $switch_pitch + 34.0}]
set lowest_rf [low_track_y [expr {[llength $rf_order] - 1}]]
set lowest_phase [low_track_y [expr {[llength $rf_order] + [llength $phase_order]}]]
set index 0
foreach switch $switches {
    lassign $switch bank side phase
    set x [expr {$row_left + $index * $switch_pitch}]
    set m [mos sg13_lv_nmos sw$index $x $switch_y 16 0.13 4 bottom]
    set rf rf${bank}_$side
    set iq [expr {$phase in {ph1 ph3} ? "i" : "q"}]
    set polarity [expr {($phase in {ph1 ph2}) == ($side eq "p") ? "p" : "n"}]
    set baseband ${bank}${iq}_$polarity

    # source up on metal5 into the bus
    set strap [dict get $m source]
    set sy [expr {([lindex $strap 1] + [lindex $strap 3]) / 2}]
    stack $x $sy 3 5 0.6
    set by [bus_y $baseband]
    wire 5 [expr {$x - 1.0}] $sy [expr {$x + 1.0}] [bus_y [lindex $bus_order 0]] $baseband source
    tap $baseband feed $x
    stack $x $by 4 5 1.0

    # drain (RF node) down on metal3, every riser to the lowest RF track
    set k [lsearch $rf_order $rf]
    wire 3 [expr {$x + 0.2}] [expr {$lowest_rf - 1.0}] [expr {$x + 1.2}] [lindex [dict get $m drain] 3] $rf drain
    tap $rf far [expr {$x + 0.7}]
    rect via3 [expr {$x + 0.3}] [expr {[low_track_y $k] - 0.3}] [expr {$x + 1.1}] [expr {[low_track_y $k] + 0.3}]

    # gate down on metal2, every riser to the lowest phase track
    set k [expr {[llength $rf_order] + 1 + [lsearch $phase_order $phase]}]
    set gx [dict get $m gate_x]
    rect metal2 [expr {$gx - 0.6}] [expr {$lowest_phase - 1.0}] [expr {$gx + 0.1}] [expr {[dict get $m gate_y] + 0.1}]
    stack [expr {$gx - 0.25}] [low_track_y $k] 2 4 0.4
    incr index
}
ptap [expr {$row_left - 3.0}] [expr {$switch_y + 5.0}] [expr {$track_right - 34.0}] [expr {$switch_y + 6.0}]

# RF and phase tracks, all of one length. The RF tracks are half as wide, because
# their capacitance adds to C_rf and with it to the parasitic shift at 1 GHz.
set k 0
foreach net [concat $rf_order shield $phase_order] {
    set y [low_track_y $k]
    set half [expr {$net in $rf_order ? $rf_track_width / 2.0 : 1.0}]
    wire 4 $track_left [expr {$y - $half}] $track_right [expr {$y + $half}]
    if {$net ne "shield"} {
        port_label $net 4 [expr {$track_right - 2.0}] [expr {$y - $half}] $track_right [expr {$y + $half}]
    }
    incr k
}

# Ground the track between the RF and phase groups at its left end. Without it the
# last RF track takes several fF from the first phase track alone, which puts an
# f_lo feedthrough into the bank difference.
set shield_y [low_track_y [llength $rf_order]]
ptap [expr {$track_left + 0.5}] [expr {$shield_y - 0.8}] [expr {$track_left + 2.1}] [expr {$shield_y + 0.8}]
stack [expr {$track_left + 1.3}] $shield_y 1 4 0.4

# ---------------------------------------------------------------- R_iso

# in the gaps beside the centre, each the same distance from its farthest switch
set rsil_x [dict create rfa_p 5.5 rfb_p 6.5 rfb_n 8.5 rfa_n 9.5]
set rsil_centre [expr {$rsil_y + $iso_length / 2.0 + 1.0}]
set rsil_top [expr {$rsil_centre + $iso_length / 2.0 + 0.2}]
set rsil_bottom [expr {$rsil_centre - $iso_length / 2.0 - 0.2}]
set port_y [dict create rf_n [expr {$rsil_bottom - 3.0}] rf_p [expr {$rsil_bottom - 6.0}]]
dict for {rf gap} $rsil_x {
    set x [expr {$row_left + $gap * $switch_pitch}]
    place $rsil r_$rf $x $rsil_centre
    set k [lsearch $rf_order $rf]
    wire 2 [expr {$x - 0.6}] [expr {$rsil_top - 0.1}] [expr {$x + 0.6}] [expr {[low_track_y 0] + 0.3}] $rf riser
    tap $rf feed $x
    stack $x [low_track_y $k] 2 4 0.4

    # Run a grounded metal2 strip on each side of the riser. Without them the riser takes
    # about 1 fF from the phase riser next to it alone (ph2 on the p side, ph4 on the n side),
    # which puts an f_lo feedthrough into the bank difference.
    foreach side {-1 1} {
        set sx [expr {$x + $side * 1.2}]
        rect metal2 [expr {$sx - 0.2}] [expr {$lowest_phase - 1.0}] [expr {$sx + 0.2}] [expr {[low_track_y 0] + 0.3}]
        stack $sx $shield_y 2 4 0.4
    }

    set port [expr {[string match *_p $rf] ? "rf_p" : "rf_n"}]
    set py [dict get $port_y $port]
    rect metal2 [expr {$x - 0.6}] [expr {$py - 0.3}] [expr {$x + 0.6}] [expr {$rsil_bottom + 0.1}]
    stack $x $py 2 4 0.4
}
foreach {port a b} {rf_p rfa_p rfb_p rf_n rfa_n rfb_n} {
    set y [dict get $port_y $port]
    set gaps [lsort -real [list [dict get $rsil_x $a] [dict get $rsil_x $b]]]
    set x1 [expr {$row_left + [lindex $gaps 0] * $switch_pitch - 1.0}]
    set x2 [expr {$row_left + [lindex $gaps 1] * $switch_pitch + 1.0}]
    rect metal4 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    port_label $port 4 $x1 [expr {$y - 1.0}] [expr {$x1 + 2.0}] [expr {$y + 1.0}]
}

# ---------------------------------------------------------------- gm_nauta cells

# bank A on the left, bank B on the right, mirrored about the centre line
set gm_cells {
    gma_iq {inp ai_p inn ai_n outp aq_p outn aq_n}
    gma_qi {inp aq_p inn aq_n outp ai_n outn ai_p}
    gmb_qi {inp bq_p inn bq_n outp bi_p outn bi_n}
    gmb_iq {inp bi_p inn bi_n outp bq_n outn bq_p}
}
set gm_gap 4.0
set left_edge [expr {$centre - 60.0 - 2 * $gm_width - $gm_gap}]
set gm_origin [dict create \
    gma_iq [list [expr {$left_edge + $gm_width}] h] \
    gma_qi [list [expr {$left_edge + 2 * $gm_width + $gm_gap}] h] \
    gmb_qi [list [expr {2 * $centre - $left_edge - 2 * $gm_width - $gm_gap}] 0] \
    gmb_iq [list [expr {2 * $centre - $left_edge - $gm_width}] 0]]

foreach {name ports} $gm_cells {
    lassign [dict get $gm_origin $name] x flip
    set cell [dict get $gm [string index $name 2]]
    box values 0 0 0 0
    if {$flip eq "h"} {
        getcell $cell h child 0 0 parent [um $x] [um $gm_y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $gm_y]
    }
    identify x$name
    dict for {port net} $ports {
        set lane [dict get $gm_port_x $port]
        set lx [expr {$flip eq "h" ? $x - $lane : $x + $lane}]
        set ly [expr {$gm_y + [dict get $gm_track_y $port]}]
        set by [bus_y $net]
        rect metal5 [expr {$lx - 0.6}] $ly [expr {$lx + 0.6}] [expr {$by + 1.0}]
        stack $lx $by 4 5 1.0
    }
}

# rails: metal3 between the two cells of a bank, metal5 across the centre
set vss_y [expr {$gm_y + 0.75}]
set vdd_y [expr {$gm_y + $gm_height - 0.75}]
foreach y [list $vss_y $vdd_y] {
    rect metal3 $left_edge [expr {$y - 0.75}] [expr {$left_edge + 2 * $gm_width + $gm_gap}] [expr {$y + 0.75}]
    rect metal3 [expr {2 * $centre - $left_edge - 2 * $gm_width - $gm_gap}] [expr {$y - 0.75}] [expr {2 * $centre - $left_edge}] [expr {$y + 0.75}]
    set x1 [expr {$left_edge + 2 * $gm_width + $gm_gap - 1.0}]
    set x2 [expr {2 * $centre - $left_edge - 2 * $gm_width - $gm_gap + 1.0}]
    stack $x1 $y 3 5 0.6
    stack $x2 $y 3 5 0.6
    rect metal5 [expr {$x1 - 0.75}] [expr {$y - 0.75}] [expr {$x2 + 0.75}] [expr {$y + 0.75}]
}
port_label vss 3 $left_edge [expr {$vss_y - 0.75}] [expr {$left_edge + 2.0}] [expr {$vss_y + 0.75}]
port_label vddgm 3 $left_edge [expr {$vdd_y - 0.75}] [expr {$left_edge + 2.0}] [expr {$vdd_y + 0.75}]

# ---------------------------------------------------------------- Kelvin sense

# Take both rails off where bank A's metal3 meets the metal5 crossing, between the two banks'
# cells, and bring them back on topmetal1 over bank A to a resistor and a pin beside the rail
# pins. The sense lines carry no current, so the route drop between the rail regulator and the
# core stays out of the regulated voltage.
set sense_tap [expr {$left_edge + 2 * $gm_width + $gm_gap - 1.0}]
set sense_x [expr {$left_edge - 12.0}]
set sense_res [device rsil w 1 l 1 bar 0 guard 0]
foreach {port rail dir} [list vsense $vdd_y -1 gsense $vss_y 1] {
    stack $sense_tap $rail 5 6 1.2
    rect metal6 $sense_x [expr {$rail - 1.0}] $sense_tap [expr {$rail + 1.0}]
    stack $sense_x $rail 2 6 1.2

    # sense resistor, then the pin
    set ry [expr {$rail + $dir * 3.0}]
    place $sense_res r_$port $sense_x $ry
    set near [expr {$ry - $dir * 0.6}]
    set far [expr {$ry + $dir * 0.6}]
    rect metal2 [expr {$sense_x - 0.5}] [expr {min($rail, $near)}] [expr {$sense_x + 0.5}] [expr {max($rail, $near)}]
    set py [expr {$rail + $dir * 6.0}]
    rect metal2 [expr {$sense_x - 0.5}] [expr {min($py, $far)}] [expr {$sense_x + 0.5}] [expr {max($py, $far)}]
    stack $sense_x $py 2 3 0.6
    rect metal3 [expr {$sense_x - 1.0}] [expr {$py - 1.0}] [expr {$sense_x + 1.0}] [expr {$py + 1.0}]
    port_label $port 3 [expr {$sense_x - 1.0}] [expr {$py - 1.0}] [expr {$sense_x + 1.0}] [expr {$py + 1.0}]
}

# ---------------------------------------------------------------- report

puts "npath_core units $units_drawn mim_um2 [expr {$units_drawn * $unit_side ** 2}] trim_switches $switch_count"
# worst series path of each route: the longest piece of each kind, and the
# track from the far end farthest from its nearest feed
proc path {route width metal} {
    global pieces taps sheet
    set worst [dict create]
    foreach piece $pieces($route) {
        lassign $piece kind layer count
        if {![dict exists $worst $kind] || [lindex [dict get $worst $kind] 1] < $count} {
            dict set worst $kind [list $layer $count]
        }
    }
    set span 0.0
    foreach far $taps($route,far) {
        set nearest inf
        foreach feed $taps($route,feed) { set nearest [expr {min($nearest, abs($far - $feed))}] }
        set span [expr {max($span, $nearest)}]
    }
    dict set worst track [list $metal [expr {$span / $width}]]
    set total 0.0
    set ohms 0.0
    dict for {kind piece} $worst {
        lassign $piece layer count
        set total [expr {$total + $count}]
        set ohms [expr {$ohms + $count * $sheet($layer)}]
    }
    return [list $total $ohms]
}
foreach route $rf_order {
    lassign [path $route $rf_track_width 4] total ohms
    puts [format "route rf %s squares %.2f ohm %.3f" $route $total $ohms]
}
foreach route $bus_order {
    lassign [path $route $bus_width 4] total ohms
    puts [format "route cd %s squares %.2f ohm %.3f" $route $total $ohms]
}

paint_vias
select top cell
puts "npath_core size [box values]"
gds write [file join $out npath_core.gds]
quit -noprompt

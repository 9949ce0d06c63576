# rf_switch layout

drc off

# Start from an empty cell. A plain load would read the rf_switch.mag of an earlier run.
cellname create rf_switch
load rf_switch

# Set a box before the first device, or the generator places it in the startup cell.
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
}

# Paint a straight wire of width w from x1 y1 to x2 y2, square ends
proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Move a generated cell so that the centre of its bounding box lands on x y
proc place {name x y} {
    select cell $name
    set bb [box values]
    set llx [expr {round($x * 200) - ([lindex $bb 2] - [lindex $bb 0]) / 2}]
    set lly [expr {round($y * 200) - ([lindex $bb 3] - [lindex $bb 1]) / 2}]
    move to ${llx}i ${lly}i
    select clear
}

# Paint vias as separate squares over an area, inset from its edges. Magic's resistance
# extraction joins one via rectangle to its metals at a single point, so a via strip the
# length of a strap would carry all the current through that point. Separate squares spread it.
proc via_grid {via x1 y1 x2 y2 size pitch} {
    set a [expr {min($x1, $x2) + 0.35}]
    set b [expr {max($x1, $x2) - 0.35}]
    set c [expr {min($y1, $y2) + 0.35}]
    set d [expr {max($y1, $y2) - 0.35}]
    set nx [expr {max(1, int(($b - $a - $size) / $pitch) + 1)}]
    set ny [expr {max(1, int(($d - $c - $size) / $pitch) + 1)}]
    set x0 [expr {($a + $b - ($nx - 1) * $pitch - $size) / 2.0}]
    set y0 [expr {($c + $d - ($ny - 1) * $pitch - $size) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            rect $via $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
}

# Paint metal2 to metal5 over a strap, with via2 to via4 across it
proc strap {x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4 metal5} { rect $layer $x1 $y1 $x2 $y2 }
    via_grid via2 $x1 $y1 $x2 $y2 1.08 1.5
    via_grid via3 $x1 $y1 $x2 $y2 1.12 1.5
    via_grid via4 $x1 $y1 $x2 $y2 1.18 1.8
}

# Stack metal1 to metal5 on a rotated resistor head at x y
proc head_stack {x y} {
    rect metal1 [expr {$x - 0.95}] [expr {$y - 0.16}] [expr {$x + 0.95}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.9}] [expr {$y - 0.13}] [expr {$x + 0.9}] [expr {$y + 0.13}]
    foreach layer {metal2 metal3} { rect $layer [expr {$x - 1.0}] [expr {$y - 0.5}] [expr {$x + 1.0}] [expr {$y + 0.5}] }
    foreach via {via2 via3} { rect $via [expr {$x - 0.9}] [expr {$y - 0.4}] [expr {$x + 0.9}] [expr {$y + 0.4}] }
    rect metal4 [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.85}] [expr {$y - 0.6}] [expr {$x + 0.85}] [expr {$y + 0.6}]
}

# Drop from metal2 onto a vertical resistor head that spans y1 to y2 at x
proc head_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# Devices: name, arm side (-1 TX, 1 RX), row, fingers, channel length, gate and well nets.
# Gates are joined on the outer side of each device and the well is tapped on the inner side.
# Fingers are 10 um wide. The generator steps them by the channel length plus 0.29 um, and by
# at least 0.48 um, which leaves room for the alternating gate contacts.
set devices {
    M1 -1 top    68 0.15 tx_series_top_gate tx_series_top_well
    M2 -1 bottom 48 0.15 tx_series_bot_gate tx_series_bot_well
    M3 -1 bottom 24 0.15 tx_shunt_top_gate  tx_shunt_top_well
    M4 -1 top    17 0.15 tx_shunt_bot_gate  tx_shunt_bot_well
    M5  1 top    68 0.15 rx_series_top_gate rx_series_top_well
    M6  1 bottom 48 0.15 rx_series_bot_gate rx_series_bot_well
    M7  1 bottom 24 0.15 rx_shunt_top_gate  rx_shunt_top_well
    M8  1 top    17 0.15 rx_shunt_bot_gate  rx_shunt_bot_well
}

# Stacks: the column of each arm, top-row device, bottom-row device
set stacks {
    tx_series {M1 M2}
    tx_shunt  {M4 M3}
    rx_series {M5 M6}
    rx_shunt  {M8 M7}
}

# Rows of device centres; 3 um of n-well between the p-wells
set row(top) 7.55
set row(bottom) -7.55
# Least pitch of two feed lines, so that their resistors fit side by side
set line_pitch 2.82
# The innermost lines of the two series stacks, either side of COM
set centre_line 1.765

puts "rf_switch: place the eight devices"

# Generate each device at a spot of its own, because two equal devices generated on one spot collide.
set stage 0
foreach {name side row_name nf l gate well} $devices {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w 10
    dict set p l $l
    dict set p nf $nf
    set stage [expr {$stage + 400}]
    box ${stage}um 0 ${stage}um 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$p
    set pitch [expr {max($l + 0.29, 0.48)}]
    set span [expr {$nf * $pitch / 2.0}]
    dict set device $name [dict create side $side y $row($row_name) nf $nf pitch $pitch span $span \
        half [expr {$span + 0.835}] gate $gate well $well]
}

# Feed lines of each stack, as offsets from its centre (outward positive). A top-row line that
# would run through the bottom-row device is moved out beside that device's own line.
dict for {stack names} $stacks {
    lassign $names top bottom
    set t [dict get $device $top]
    set b [dict get $device $bottom]
    set bottom_gate [expr {[dict get $b half] + 0.45}]
    set bottom_tap [expr {-([dict get $b span] + 0.57)}]
    set top_gate [expr {[dict get $t half] + 0.45}]
    set top_tap [expr {-([dict get $t span] + 0.57)}]
    set limit [expr {[dict get $b half] + 0.6}]
    if {abs($top_gate) < $limit} { set top_gate [expr {$bottom_gate + $line_pitch}] }
    if {abs($top_tap) < $limit} { set top_tap [expr {$bottom_tap - $line_pitch}] }
    dict set lines $stack [dict create $top [list $top_gate $top_tap] $bottom [list $bottom_gate $bottom_tap]]
    dict set reach $stack [list [expr {min($top_tap, $bottom_tap)}] [expr {max($top_gate, $bottom_gate)}] \
        [expr {max([dict get $t half], [dict get $b half])}]]
}

# Columns from COM outwards: series stack, then shunt stack, lines at least line_pitch apart
foreach arm {tx rx} side {-1 1} {
    lassign [dict get $reach ${arm}_series] inner outer half
    set centre [expr {max($centre_line - $inner, 1.5 + $half)}]
    set series_outer [expr {$centre + $outer}]
    set series_edge [expr {$centre + $half}]
    dict set column ${arm}_series [expr {$side * $centre}]
    lassign [dict get $reach ${arm}_shunt] inner outer half
    set centre [expr {max($series_outer + $line_pitch - $inner, $series_edge + 3.0 + $half)}]
    dict set column ${arm}_shunt [expr {$side * $centre}]
    set edge($arm) [expr {$centre + $half}]
    set feed_edge($arm) [expr {$centre + $outer}]
}

dict for {stack names} $stacks {
    set cx [dict get $column $stack]
    foreach name $names {
        dict set device $name x $cx
        set side [dict get $device $name side]
        lassign [dict get $lines $stack $name] gate_offset tap_offset
        dict set device $name gate_x [expr {$cx + $side * $gate_offset}]
        dict set device $name tap_x [expr {$cx + $side * $tap_offset}]
        place $name $cx [dict get $device $name y]
    }
}

puts "rf_switch: deep n-well, n-well ring and p-well separators"

set dnw_left [expr {-$edge(tx) - 1.5}]
set dnw_right [expr {$edge(rx) + 1.5}]
set dnw_top [expr {$row(top) + 6.05 + 1.5}]
set dnw_bottom [expr {$row(bottom) - 6.05 - 1.5}]
rect dnwell $dnw_left $dnw_bottom $dnw_right $dnw_top
rect nwell [expr {$dnw_left - 0.6}] [expr {$dnw_bottom - 0.6}] [expr {$dnw_right + 0.6}] [expr {$dnw_top + 0.6}]
dict for {name d} $device {
    set cx [dict get $d x]
    set cy [dict get $d y]
    set half [dict get $d half]
    box [expr {$cx - $half}]um [expr {$cy - 6.05}]um [expr {$cx + $half}]um [expr {$cy + 6.05}]um
    erase nwell
}

# n-well tap along the ring top side, the DNW net
set tap_y [expr {$dnw_top - 0.75}]
rect nsubdiff [expr {$dnw_left + 1.0}] [expr {$tap_y - 0.3}] [expr {$dnw_right - 1.0}] [expr {$tap_y + 0.3}]
rect nsubdiffcont [expr {$dnw_left + 1.2}] [expr {$tap_y - 0.085}] [expr {$dnw_right - 1.2}] [expr {$tap_y + 0.085}]
rect viali [expr {$dnw_left + 1.2}] [expr {$tap_y - 0.085}] [expr {$dnw_right - 1.2}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$dnw_left + 1.14}] [expr {$tap_y - 0.145}] [expr {$dnw_right - 1.14}] [expr {$tap_y + 0.145}]
pin DNW metal1 -1 [expr {$tap_y - 0.145}] 1 [expr {$tap_y + 0.145}]

puts "rf_switch: strap the fingers"

# Nets of the upper and lower band of each device. Alternate stripes rise to alternate bands,
# and the middle of a stack is the top device's lower band next to the bottom device's upper one.
set bands {
    M1 COM           tx_series_mid
    M2 tx_series_mid TX
    M4 VSS           tx_shunt_mid
    M3 tx_shunt_mid  TX
    M5 COM           rx_series_mid
    M6 rx_series_mid RX
    M8 VSS           rx_shunt_mid
    M7 rx_shunt_mid  RX
}
foreach {name upper lower} $bands {
    set d [dict get $device $name]
    set cx [dict get $d x]
    set cy [dict get $d y]
    set nf [dict get $d nf]
    set pitch [dict get $d pitch]
    set span [dict get $d span]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$cx - $span + $j * $pitch}]
        # Even stripes go up on the TX side; the RX side mirrors it.
        set k [expr {[dict get $d side] < 0 ? $j : $nf - $j}]
        set y [expr {$k % 2 == 0 ? $cy + 0.8 : $cy - 4.7}]
        rect metal1 [expr {$xs - 0.16}] [expr {$y + 0.06}] [expr {$xs + 0.16}] [expr {$y + 3.84}]
        rect via1 [expr {$xs - 0.13}] [expr {$y + 0.1}] [expr {$xs + 0.13}] [expr {$y + 3.8}]
    }
    set x1 [expr {$cx - $span - 0.18}]
    set x2 [expr {$cx + $span + 0.18}]
    dict set band $name upper [list $x1 [expr {$cy + 0.8}] $x2 [expr {$cy + 4.7}]]
    dict set band $name lower [list $x1 [expr {$cy - 4.7}] $x2 [expr {$cy - 0.8}]]
}

# Middle of each stack: the top device's lower band and the bottom device's upper band in one strap
dict for {stack names} $stacks {
    lassign $names top bottom
    lassign [dict get $band $top lower] a1 - a2 y2
    lassign [dict get $band $bottom upper] b1 y1 b2
    strap [expr {min($a1, $b1)}] $y1 [expr {max($a2, $b2)}] $y2
    dict set middle $stack [list [expr {min($a1, $b1)}] $y1 [expr {max($a2, $b2)}] $y2]
    pin ${stack}_mid metal2 [dict get $column $stack] [expr {$y1 + 0.1}] [dict get $column $stack] [expr {$y1 + 0.1}]
}

# COM over both series top devices, up to the deep n-well edge
lassign [dict get $band M1 upper] x1 com_bottom
lassign [dict get $band M5 upper] - - x2
set com_top [expr {$dnw_top + 0.9}]
strap $x1 $com_bottom $x2 $com_top
pin COM metal5 -2 $com_bottom 2 [expr {$com_bottom + 3.9}]

# TX and RX over the bottom bands of their series and shunt stacks
foreach arm {tx rx} port {TX RX} {
    lassign [dict get $band [expr {$arm eq "tx" ? "M2" : "M6"}] lower] a1 y1 a2 y2
    lassign [dict get $band [expr {$arm eq "tx" ? "M3" : "M7"}] lower] b1 - b2
    strap [expr {min($a1, $b1)}] $y1 [expr {max($a2, $b2)}] $y2
    set xc [dict get $column ${arm}_series]
    pin $port metal5 [expr {$xc - 2}] $y1 [expr {$xc + 2}] $y2
}

# VSS over the shunt bottom devices
foreach name {M4 M8} {
    lassign [dict get $band $name upper] x1 y1 x2 y2
    strap $x1 $y1 $x2 $y2
}

puts "rf_switch: join the gates, tap the wells, run both out to the feeds"

set jog_y 0.0
dict for {name d} $device {
    set cx [dict get $d x]
    set cy [dict get $d y]
    set side [dict get $d side]
    set span [dict get $d span]
    set half [dict get $d half]
    set gate_x [dict get $d gate_x]
    set tap_x [dict get $d tap_x]
    set loop [expr {$cx + $side * ($half + 0.45)}]
    set tap [expr {$cx - $side * ($span + 0.57)}]
    foreach y [list [expr {$cy + 5.16}] [expr {$cy - 5.39}]] {
        set end [expr {$cx + $side * ($half + 0.6)}]
        set start [expr {$cx - $side * ($span - 0.09)}]
        rect metal1 $start $y $end [expr {$y + 0.23}]
    }
    rect viali [expr {$tap - 0.085}] [expr {$cy - 4.5}] [expr {$tap + 0.085}] [expr {$cy + 4.5}]
    if {$cy > 0} {
        # top row: down to the row gap, across if needed, then on down
        rect metal1 [expr {$loop - 0.15}] [expr {$jog_y - 0.15}] [expr {$loop + 0.15}] [expr {$cy + 5.39}]
        rect metal1 [expr {$tap - 0.145}] [expr {$jog_y - 0.145}] [expr {$tap + 0.145}] [expr {$cy + 4.56}]
        wire metal1 $loop $jog_y $gate_x $jog_y 0.3
        wire metal1 $tap $jog_y $tap_x $jog_y 0.29
        set gate_top $jog_y
        set tap_top $jog_y
    } else {
        set gate_top [expr {$cy + 5.39}]
        set tap_top [expr {$cy + 4.56}]
    }
    dict set device $name gate_top $gate_top
    dict set device $name tap_top $tap_top
    pin [dict get $d gate] metal1 [expr {$loop - 0.15}] [expr {$cy - 2}] [expr {$loop + 0.15}] [expr {$cy + 2}]
    pin [dict get $d well] metal1 [expr {$tap - 0.145}] [expr {$cy - 2}] [expr {$tap + 0.145}] [expr {$cy + 2}]
}

puts "rf_switch: gate and body feeds below the deep n-well"

# Feed resistors hang from the line they feed; each control port joins its stack's two
# resistors below them.
set feeds {
    M1 RG1 7.64 RB1 19.1 TX_GS TX_BS
    M2 RG2 9.55 RB2 19.1 TX_GS TX_BS
    M3 RG3 19.1 RB3 19.1 TX_GH TX_BH
    M4 RG4 19.1 RB4 19.1 TX_GH TX_BH
    M5 RG5 7.64 RB5 19.1 RX_GS RX_BS
    M6 RG6 9.55 RB6 19.1 RX_GS RX_BS
    M7 RG7 19.1 RB7 19.1 RX_GH RX_BH
    M8 RG8 19.1 RB8 19.1 RX_GH RX_BH
}
set feed_top [expr {$dnw_bottom - 0.6 - 2.0}]
set port_y [expr {$feed_top - 19.1 - 5.82 - 0.9}]
set r [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
foreach {name gate_res gate_l well_res well_l gate_port well_port} $feeds {
    set d [dict get $device $name]
    foreach res [list $gate_res $well_res] l [list $gate_l $well_l] port [list $gate_port $well_port] \
            x [list [dict get $d gate_x] [dict get $d tap_x]] top [list [dict get $d gate_top] [dict get $d tap_top]] {
        dict set r l $l
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $res {*}$r
        set yc [expr {$feed_top - $l / 2.0 - 2.91}]
        place $res $x $yc
        rect metal1 [expr {$x - 0.15}] [expr {$yc + $l / 2.0 + 1.75}] [expr {$x + 0.15}] $top
        rect metal1 [expr {$x - 0.15}] [expr {$port_y - 0.15}] [expr {$x + 0.15}] [expr {$yc - $l / 2.0 - 1.75}]
        lappend port_x($port) $x
    }
}
foreach port [lsort [array names port_x]] {
    lassign [lsort -real $port_x($port)] x1 x2
    rect metal1 [expr {$x1 - 0.15}] [expr {$port_y - 0.15}] [expr {$x2 + 0.15}] [expr {$port_y + 0.15}]
    pin $port metal1 $x1 [expr {$port_y - 0.15}] $x2 [expr {$port_y + 0.15}]
}

puts "rf_switch: C2 and the VSS returns on metal5"

# C2 centred on COM above the deep n-well, its plates 1.34 um clear of the COM strap. The
# generator draws the plate 0.73 um left of its origin and brings the bottom plate out on
# metal4 at its right edge.
set c2_y [expr {$com_top + 1.35 + 4.45}]
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w 8.5
dict set c l 8.5
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C2 {*}$c
select cell C2
move to [expr {0.73 - 5.18}]um [expr {$c2_y - 4.45}]um
select clear
rect via4 -3.6 [expr {$c2_y - 3.6}] 3.6 [expr {$c2_y + 3.6}]
set vss_bar_bottom [expr {$com_top + 1.6}]
set vss_bar_top [expr {$c2_y + 4.45}]
foreach side {-1 1} {
    rect metal3 [expr {$side * 4.4}] [expr {$c2_y - 4.45}] [expr {$side * 9.5}] [expr {$c2_y + 4.45}]
    rect via3 [expr {$side * 6.6}] [expr {$c2_y - 4.0}] [expr {$side * 9.2}] [expr {$c2_y + 4.0}]
    rect metal4 [expr {$side * 5.41}] [expr {$c2_y - 4.39}] [expr {$side * 9.5}] [expr {$c2_y + 4.39}]
    rect via4 [expr {$side * 6.6}] [expr {$vss_bar_bottom + 0.35}] [expr {$side * 9.2}] [expr {$c2_y + 4.0}]
}

# Resistor rows above C2, starting 2.4 um either side of COM, and the columns beside the arms.
# The first column stands under the outer head of the first row, or clear of the feeds.
set row1_y [expr {$vss_bar_top + 1.2 + 1.005}]
set row_outer_head [expr {2.4 + 57.3 + 2.0}]
set dnw_tie_y [expr {$row1_y + 5.0}]
set ring_top [expr {$dnw_tie_y + 1.005 + 1.5}]
foreach arm {tx rx} side {-1 1} {
    set column_start($arm) [expr {$side * max($feed_edge($arm) + 3.6, $row_outer_head)}]
    set ring($arm) [expr {$column_start($arm) + $side * (3 * $line_pitch + 1.74)}]
}
set ring_left $ring(tx)
set ring_right $ring(rx)

# COM on to the top edge over C2
rect metal5 -4.0 $com_bottom 4.0 [expr {$ring_top + 1.6}]

# Shunt VSS straps up to the C2 bar and out to the VSS pins
foreach name {M4 M8} side {-1 1} ring_x [list $ring_left $ring_right] {
    lassign [dict get $band $name upper] x1 y1 x2 y2
    rect metal5 $x1 $y1 $x2 $vss_bar_top
    rect metal5 [expr {$side < 0 ? $x2 : $x1}] $vss_bar_bottom [expr {$side * 6.3}] $vss_bar_top
    set outer [expr {$ring_x + $side * 1.6}]
    rect metal5 $outer $y1 [expr {$side < 0 ? $x1 : $x2}] $vss_bar_top
    pin VSS metal5 $outer $y1 [expr {$outer - $side * 1.6}] $y2
    # down to the tap ring
    set x [expr {min($ring_x, $outer)}]
    foreach layer {metal2 metal3 metal4} { rect $layer $x $y1 [expr {$x + 1.6}] $y2 }
    foreach via {via1 via2 via3 via4} { rect $via [expr {$x + 0.15}] [expr {$y1 + 0.35}] [expr {$x + 1.45}] [expr {$y2 - 0.35}] }
}

puts "rf_switch: 60 kohm across the devices, DC returns, deep n-well tie"

# Four resistors stand beside each arm. From COM outwards they lie across M2, across M3 and
# across M4, and the last is the DC return of the arm port. TX is on their bottom heads, except
# for the VSS head of the one across M4, which drops to the ring. The middles and VSS are on top.
set column_bottom [expr {$row1_y - 2.005 - 65.82}]
foreach arm {tx rx} side {-1 1} {
    set x0 $column_start($arm)
    set ring_x $ring($arm)
    set names [expr {$arm eq "tx" ? {RD2 RD3 RD4 RTX} : {RD6 RD7 RD8 RRX}}]
    foreach res $names length {57.3 57.3 57.3 60} k {0 1 2 3} {
        set x [expr {$x0 + $side * $k * $line_pitch}]
        set yc [expr {$column_bottom + $length / 2.0 + 2.91}]
        dict set r l $length
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $res {*}$r
        place $res $x $yc
        set column_x($k) $x
        set head_top($k) [list [expr {$yc + $length / 2.0 - 0.055}] [expr {$yc + $length / 2.0 + 2.05}]]
        set head_bottom($k) [list [expr {$yc - $length / 2.0 - 2.05}] [expr {$yc - $length / 2.0 + 0.055}]]
    }

    # series middle: a metal2 lane above the shunt middle, out and up the first resistor
    lassign [dict get $middle ${arm}_series] m1 - m2 my2
    set lane [expr {$side < 0 ? $m1 + 1.0 : $m2 - 1.0}]
    rect metal2 [expr {$lane - 0.5}] [expr {$my2 - 0.4}] [expr {$lane + 0.5}] [expr {$my2 + 1.2}]
    rect metal2 $lane [expr {$my2 + 0.4}] [expr {$column_x(0) + $side * 0.3}] [expr {$my2 + 1.2}]
    rect metal2 [expr {$column_x(0) - 0.3}] [expr {$my2 + 0.4}] [expr {$column_x(0) + 0.3}] [expr {$row1_y + 0.3}]
    wire metal2 $column_x(0) $row1_y [expr {$side * $row_outer_head}] $row1_y 0.6
    head_via $column_x(0) {*}$head_top(0)

    # shunt middle: a metal2 lane across the row gap, up the second resistor, joined to the third
    lassign [dict get $middle ${arm}_shunt] m1 - m2
    set start [expr {$side < 0 ? $m1 + 1.0 : $m2 - 1.0}]
    rect metal2 $start -0.4 [expr {$column_x(1) + $side * 0.3}] 0.4
    rect metal2 [expr {$column_x(1) - 0.3}] -0.4 [expr {$column_x(1) + 0.3}] [lindex $head_top(1) 1]
    head_via $column_x(1) {*}$head_top(1)
    wire metal1 $column_x(1) [expr {[lindex $head_top(1) 1] - 0.15}] $column_x(2) [expr {[lindex $head_top(1) 1] - 0.15}] 0.3

    # VSS heads to the ring
    wire metal1 $column_x(3) [expr {[lindex $head_top(3) 1] - 0.15}] $ring_x [expr {[lindex $head_top(3) 1] - 0.15}] 0.3
    rect metal1 [expr {$column_x(2) - 0.15}] [lindex $head_bottom(2) 0] [expr {$column_x(2) + 0.15}] [expr {$port_y - 1.5}]

    # TX from its metal5 band down the first resistor and along the bottom heads
    set band_name [expr {$arm eq "tx" ? "M3" : "M7"}]
    lassign [dict get $band $band_name lower] b1 y1 b2 y2
    rect metal5 [expr {$side < 0 ? $b1 : $b2}] $y1 [expr {$column_x(0) + $side * 0.8}] $y2
    foreach layer {metal2 metal3 metal4} { rect $layer [expr {$column_x(0) - 0.8}] $y1 [expr {$column_x(0) + 0.8}] $y2 }
    foreach via {via2 via3 via4} { rect $via [expr {$column_x(0) - 0.65}] [expr {$y1 + 0.35}] [expr {$column_x(0) + 0.65}] [expr {$y2 - 0.35}] }
    rect metal2 [expr {$column_x(0) - 0.3}] [lindex $head_bottom(0) 0] [expr {$column_x(0) + 0.3}] $y2
    wire metal2 $column_x(0) [expr {[lindex $head_bottom(0) 0] + 0.3}] $column_x(3) [expr {[lindex $head_bottom(0) 0] + 0.3}] 0.6
    foreach k {0 1 3} { head_via $column_x($k) {*}$head_bottom($k) }
}

# Rows above C2: across M1 and M5 (COM to series middle), the COM return, the deep n-well tie
set r_rows [list RD1 57.3 tx -1 $row1_y RD5 57.3 rx 1 $row1_y RCOM 60 tx -1 [expr {$row1_y + 2.5}]]
foreach {res length arm side y} $r_rows {
    set inner_head [expr {$side * 2.4}]
    set outer_head [expr {$inner_head + $side * ($length + 2.0)}]
    dict set r l $length
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $res {*}$r
    select cell $res
    rotate 90
    select clear
    place $res [expr {($inner_head + $outer_head) / 2.0}] $y
    head_stack $inner_head $y
    if {$res eq "RCOM"} {
        rect metal1 [expr {$outer_head + 0.95}] [expr {$y - 0.15}] $ring_left [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$outer_head - 0.95}] [expr {$y - 0.16}] [expr {$outer_head + 0.95}] [expr {$y + 0.16}]
        rect via1 [expr {$outer_head - 0.25}] [expr {$y - 0.13}] [expr {$outer_head + 0.25}] [expr {$y + 0.13}]
    }
}

set length 75
set head [expr {$length / 2.0 + 1.0}]
dict set r l $length
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RDNW {*}$r
select cell RDNW
rotate 90
select clear
place RDNW 0 $dnw_tie_y
rect metal1 [expr {-$head - 0.15}] $tap_y [expr {-$head + 0.15}] [expr {$dnw_tie_y + 0.15}]
pin VDD metal1 [expr {$head - 0.9}] [expr {$dnw_tie_y - 0.125}] [expr {$head + 0.9}] [expr {$dnw_tie_y + 0.125}]

puts "rf_switch: substrate tap ring"

set ring_bottom [expr {$port_y - 1.5}]
foreach {x1 y1 x2 y2} [list [expr {$ring_left - 1.6}] [expr {$ring_bottom - 1.6}] [expr {$ring_right + 1.6}] $ring_bottom \
                            [expr {$ring_left - 1.6}] $ring_top [expr {$ring_right + 1.6}] [expr {$ring_top + 1.6}] \
                            [expr {$ring_left - 1.6}] $ring_bottom $ring_left $ring_top \
                            $ring_right $ring_bottom [expr {$ring_right + 1.6}] $ring_top] {
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        set a [expr {$x1 + 0.5}]; set b [expr {$x2 - 0.5}]
        rect psubdiff $a [expr {$yc - 0.25}] $b [expr {$yc + 0.25}]
        rect psubdiffcont [expr {$a + 0.2}] [expr {$yc - 0.085}] [expr {$b - 0.2}] [expr {$yc + 0.085}]
        rect locali [expr {$a + 0.12}] [expr {$yc - 0.085}] [expr {$b - 0.12}] [expr {$yc + 0.085}]
        rect viali [expr {$a + 0.2}] [expr {$yc - 0.085}] [expr {$b - 0.2}] [expr {$yc + 0.085}]
    } else {
        set a [expr {$y1 + 0.5}]; set b [expr {$y2 - 0.5}]
        rect psubdiff [expr {$xc - 0.25}] $a [expr {$xc + 0.25}] $b
        rect psubdiffcont [expr {$xc - 0.085}] [expr {$a + 0.2}] [expr {$xc + 0.085}] [expr {$b - 0.2}]
        rect locali [expr {$xc - 0.085}] [expr {$a + 0.12}] [expr {$xc + 0.085}] [expr {$b - 0.12}]
        rect viali [expr {$xc - 0.085}] [expr {$a + 0.2}] [expr {$xc + 0.085}] [expr {$b - 0.2}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}
puts [format "rf_switch: cell %.1f x %.1f um" [expr {$ring_right - $ring_left + 3.2}] [expr {$ring_top - $ring_bottom + 3.2}]]

# save the cell and its generated devices
save rf_switch

# Drop the empty startup cell, which writeall would try to save under no name.
cellname delete (UNNAMED)
writeall force
quit -noprompt

# rf_switch layout

drc off

# Start from an empty cell. A plain load would read the rf_switch.mag of an earlier run.
cellname create rf_switch
load rf_switch

# Set a box before the first device, or the generator places it in the startup cell.
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# Each device: name, fingers, channel length, gate and well nets, and the side where its
# gate contacts are joined (-1 left, 1 right), so the RX arm mirrors the TX arm.
# Fingers are 10 um wide. The generator steps the fingers by the channel length plus
# 0.29 um, and by at least 0.48 um, which leaves room for the alternating gate contacts.
set gap 3.0
set devices {
    M2 10 0.15 tx_shunt_gate  tx_shunt_well  -1
    M1 28 0.15 tx_series_gate tx_series_well -1
    M3 28 0.15 rx_series_gate rx_series_well 1
    M4 10 0.15 rx_shunt_gate  rx_shunt_well  1
}

# place the four switch devices in a row
set x 0.0
foreach {name nf l gate well side} $devices {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w 10
    dict set p l $l
    dict set p nf $nf
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$p
    set pitch [expr {max($l + 0.29, 0.48)}]
    set span [expr {$nf * $pitch / 2.0}]
    set half [expr {$span + 0.835}]
    place $name $x -6.05
    dict set geometry $name [list [expr {$x + $half}] $nf $pitch $span $half $gate $well $side]
    set x [expr {$x + 2 * $half + $gap}]
}
set right [expr {$x - $gap}]

# deep n-well with its n-well ring and separators
rect dnwell -1.5 -7.55 [expr {$right + 1.5}] 7.55
rect nwell -2.1 -8.15 [expr {$right + 2.1}] 8.15
dict for {name g} $geometry {
    lassign $g cx nf pitch span half
    box [expr {$cx - $half}]um -6.05um [expr {$cx + $half}]um 6.05um
    erase nwell
}

# n-well tap on the ring top side
rect nsubdiff -0.5 6.5 [expr {$right + 0.5}] 7.1
rect nsubdiffcont -0.3 6.715 [expr {$right + 0.3}] 6.885
rect viali -0.3 6.715 [expr {$right + 0.3}] 6.885
rect metal1 -0.36 6.655 [expr {$right + 0.36}] 6.945
pin DNW metal1 20 6.655 21 6.945

# strap the fingers, COM and VSS in the upper half and TX and RX in the lower half
foreach {name drain_up} {M2 0 M1 1 M3 1 M4 0} {
    lassign [dict get $geometry $name] cx nf pitch span
    set x1 [expr {$cx - $span - 0.18}]
    set x2 [expr {$cx + $span + 0.18}]
    foreach y {0.8 -4.7} {
        set y2 [expr {$y + 3.9}]
        foreach layer {metal2 metal3 metal4 metal5} { rect $layer $x1 $y $x2 $y2 }
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$cx - $span + $j * $pitch}]
        # odd diffusions are the drains
        set up [expr {$j % 2 == $drain_up}]
        set y [expr {$up ? 0.8 : -4.7}]
        rect metal1 [expr {$xs - 0.16}] [expr {$y + 0.06}] [expr {$xs + 0.16}] [expr {$y + 3.84}]
        rect via1 [expr {$xs - 0.13}] [expr {$y + 0.1}] [expr {$xs + 0.13}] [expr {$y + 3.8}]
    }
    foreach y {0.8 -4.7} {
        set y1 [expr {$y + 0.35}]
        set y2 [expr {$y + 3.55}]
        foreach via {via2 via3 via4} { rect $via [expr {$x1 + 0.35}] $y1 [expr {$x2 - 0.35}] $y2 }
    }
}

# join the gate contacts around one side, tap the well on the other, and run both down
set resistor_y -22.61
set head_top [expr {$resistor_y + 11.3}]
dict for {name g} $geometry {
    lassign $g cx nf pitch span half gate well side
    set loop [expr {$cx + $side * ($half + 0.45)}]
    set tap [expr {$cx - $side * ($span + 0.57)}]
    foreach y {5.16 -5.39} {
        set end [expr {$cx + $side * ($half + 0.6)}]
        set start [expr {$cx - $side * ($span - 0.09)}]
        rect metal1 [expr {min($start, $end)}] $y [expr {max($start, $end)}] [expr {$y + 0.23}]
    }
    rect metal1 [expr {$loop - 0.15}] $head_top [expr {$loop + 0.15}] 5.39
    rect viali [expr {$tap - 0.085}] -4.5 [expr {$tap + 0.085}] 4.5
    rect metal1 [expr {$tap - 0.145}] $head_top [expr {$tap + 0.145}] 4.56
    pin $gate metal1 [expr {$loop - 0.15}] -2 [expr {$loop + 0.15}] 2
    pin $well metal1 [expr {$tap - 0.145}] -2 [expr {$tap + 0.145}] 2
    dict set feeds $name [list $loop $tap]
}

# 20 kohm gate and body feeds below the deep n-well
set r [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set r l 19.1
foreach {name gate_res well_res gate_port well_port} {
    M1 R1 R2 TX_GS TX_BS
    M2 R3 R4 TX_GH TX_BH
    M3 R5 R6 RX_GS RX_BS
    M4 R7 R8 RX_GH RX_BH
} {
    lassign [dict get $feeds $name] loop tap
    foreach res [list $gate_res $well_res] x [list $loop $tap] port [list $gate_port $well_port] {
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $res {*}$r
        place $res [expr {$x - 1.005}] [expr {$resistor_y - 12.46}]
        pin $port metal1 [expr {$x - 0.125}] [expr {$resistor_y - 11.6}] [expr {$x + 0.125}] [expr {$resistor_y - 9.5}]
    }
}

# RF routes on met5, COM over both series drains and TX and RX over the sources
lassign [dict get $geometry M1] m1x - - m1span m1half
lassign [dict get $geometry M2] m2x - - m2span
lassign [dict get $geometry M3] m3x - - m3span
lassign [dict get $geometry M4] m4x - - m4span
set comx [expr {$m1x + $m1half + $gap / 2.0}]
set middle [expr {$right / 2.0}]
set ring_left -16.5
set ring_right [expr {$right + 16.5}]
set ring_bottom -37.0
set ring_top 33.0
set tx_stack -6.0
set rx_stack [expr {$right + 4.0}]
rect metal5 [expr {$m1x - $m1span - 0.18}] 0.8 [expr {$m3x + $m3span + 0.18}] 4.7
rect metal5 [expr {$comx - 4.5}] 0.8 [expr {$comx + 4.5}] 31.3
# TX and RX also run over the gate and body feeds, to keep their routes near 0.06 ohm
rect metal5 $tx_stack -9.5 [expr {$m1x + $m1span + 0.18}] -0.8
rect metal5 [expr {$m3x - $m3span - 0.18}] -9.5 [expr {$rx_stack + 1.6}] -0.8
rect metal5 [expr {$ring_left - 1.6}] 0.8 [expr {$m2x + $m2span + 0.18}] 4.7
rect metal5 [expr {$m4x - $m4span - 0.18}] 0.8 [expr {$ring_right + 1.6}] 4.7
pin COM metal5 [expr {$comx - 4.5}] 5.0 [expr {$comx + 4.5}] 8.0
pin TX metal5 $tx_stack -4.7 [expr {$tx_stack + 1.6}] -0.8
pin RX metal5 $rx_stack -4.7 [expr {$rx_stack + 1.6}] -0.8

# drop TX and RX to met2 and the shunt sources to the VSS ring
foreach {x y} [list $tx_stack -4.7 $rx_stack -4.7 [expr {$ring_left - 1.6}] 0.8 $ring_right 0.8] {
    foreach layer {metal2 metal3 metal4} { rect $layer $x $y [expr {$x + 1.6}] [expr {$y + 3.9}] }
    foreach via {via2 via3 via4} { rect $via [expr {$x + 0.15}] [expr {$y + 0.35}] [expr {$x + 1.45}] [expr {$y + 3.55}] }
    if {$y > 0} { rect via1 [expr {$x + 0.15}] [expr {$y + 0.35}] [expr {$x + 1.45}] [expr {$y + 3.55}] }
}

# C2 of the pi match between the deep n-well and the long resistors, clear of every device
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w 8.5
dict set c l 8.5
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 {*}$c
place C1 [expr {$comx - 5.18}] 10.55
rect via4 [expr {$comx - 4.38}] 11.35 [expr {$comx + 2.9}] 18.65
rect metal3 [expr {$ring_left - 1.6}] 14.5 [expr {$comx - 4.7}] 15.5
rect metal2 [expr {$ring_left - 1.6}] 14.5 $ring_left 15.5
rect via2 [expr {$ring_left - 1.45}] 14.6 [expr {$ring_left - 0.15}] 15.4
rect via1 [expr {$ring_left - 1.45}] 14.6 [expr {$ring_left - 0.15}] 15.4

# deep n-well tie, VSS returns of COM, TX and RX, in rows above the capacitor
set r [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
foreach {name l y} {R9 75 23.0 R11 60 25.5 R12 60 28.0 R10 60 30.5} {
    dict set r l $l
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$r
    select cell $name
    rotate 90
    select clear
    place $name [expr {$middle - $l / 2.0 - 2.91}] [expr {$y - 1.005}]
    dict set heads $name [list [expr {$middle - $l / 2.0 - 1.0}] [expr {$middle + $l / 2.0 + 1.0}] $y]
}

# DNW from the ring tap to the left end of R9, VDD on its right end
lassign [dict get $heads R9] left_end right_end y
rect metal1 [expr {$left_end - 0.15}] 6.655 [expr {$left_end + 0.15}] [expr {$y + 0.15}]
rect metal1 [expr {$left_end - 0.15}] 6.655 0 6.945
pin VDD metal1 [expr {$right_end - 0.9}] [expr {$y - 0.125}] [expr {$right_end + 0.9}] [expr {$y + 0.125}]

# VSS ends of the returns to the ring
foreach {name end} {R11 right R12 left R10 left} {
    lassign [dict get $heads $name] left_end right_end y
    if {$end eq "left"} {
        rect metal1 $ring_left [expr {$y - 0.15}] $left_end [expr {$y + 0.15}]
    } else {
        rect metal1 $right_end [expr {$y - 0.15}] $ring_right [expr {$y + 0.15}]
    }
}

# TX and RX risers on met2 to the returns, COM on met4 to R10
lassign [dict get $heads R11] left_end right_end y
rect metal2 $tx_stack -4.7 [expr {$tx_stack + 1.6}] [expr {$y + 0.4}]
rect metal2 [expr {min($tx_stack, $left_end - 1.0)}] [expr {$y - 0.4}] [expr {max($tx_stack + 1.6, $left_end + 1.0)}] [expr {$y + 0.4}]
rect metal1 [expr {$left_end - 0.95}] [expr {$y - 0.16}] [expr {$left_end + 0.95}] [expr {$y + 0.16}]
rect via1 [expr {$left_end - 0.9}] [expr {$y - 0.13}] [expr {$left_end + 0.9}] [expr {$y + 0.13}]
lassign [dict get $heads R12] left_end right_end y
rect metal2 $rx_stack -4.7 [expr {$rx_stack + 1.6}] [expr {$y + 0.4}]
rect metal2 [expr {min($rx_stack, $right_end - 1.0)}] [expr {$y - 0.4}] [expr {max($rx_stack + 1.6, $right_end + 1.0)}] [expr {$y + 0.4}]
rect metal1 [expr {$right_end - 0.95}] [expr {$y - 0.16}] [expr {$right_end + 0.95}] [expr {$y + 0.16}]
rect via1 [expr {$right_end - 0.9}] [expr {$y - 0.13}] [expr {$right_end + 0.9}] [expr {$y + 0.13}]
lassign [dict get $heads R10] left_end right_end y
rect metal4 [expr {$comx + 2.0}] [expr {$y - 0.8}] [expr {$right_end + 1.0}] [expr {$y + 0.8}]
rect via4 [expr {$comx + 2.5}] [expr {$y - 0.6}] [expr {$comx + 4.2}] [expr {$y + 0.6}]
foreach layer {metal2 metal3} { rect $layer [expr {$right_end - 1.0}] [expr {$y - 0.5}] [expr {$right_end + 1.0}] [expr {$y + 0.5}] }
rect metal1 [expr {$right_end - 0.95}] [expr {$y - 0.16}] [expr {$right_end + 0.95}] [expr {$y + 0.16}]
rect via1 [expr {$right_end - 0.9}] [expr {$y - 0.13}] [expr {$right_end + 0.9}] [expr {$y + 0.13}]
foreach via {via2 via3} { rect $via [expr {$right_end - 0.9}] [expr {$y - 0.4}] [expr {$right_end + 0.9}] [expr {$y + 0.4}] }

# substrate tap ring, VSS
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
pin VSS metal1 0 [expr {$ring_bottom - 1.6}] 2 $ring_bottom

# save the cell and its generated devices
save rf_switch

# Drop the empty startup cell, which writeall would try to save under no name.
cellname delete (UNNAMED)
writeall force
quit -noprompt

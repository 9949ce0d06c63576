# rail_clamp layout

drc off
snap internal

# Start from an empty cell, not from the one an earlier run saved here
file delete -force rail_clamp.mag
load rail_clamp

# Paint one layer on a box given in um
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Stack vias on one box, growing the metal between them so that every via keeps its enclosure
proc stack {layers x0 y0 x1 y1} {
    set grown {via1 metal2 via2 metal3 via3 metal4}
    foreach layer $layers {
        if {[dict exists $grown $layer]} {
            rect [dict get $grown $layer] [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
        }
        rect $layer $x0 $y0 $x1 $y1
    }
}

# Place a generated device with its centre at (x, y)
proc device {kind name x y args} {
    set p [sky130::${kind}_defaults]
    foreach {key value} $args { dict set p $key $value }
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name {*}$p
    select cell $name
    set bb [box values]
    set dx [expr {round($x / 0.005 - ([lindex $bb 0] + [lindex $bb 2]) / 2.0)}]
    set dy [expr {round($y / 0.005 - ([lindex $bb 1] + [lindex $bb 3]) / 2.0)}]
    move right ${dx}i
    move up ${dy}i
    select clear
}

puts "rail_clamp: place the clamp, R1 and C1"

# Clamp M7, 100 fingers of 20 um with a p-tap ring
set mx 34.0
set my 13.0
device sky130_fd_pr__nfet_01v8 M7 $mx $my w 20 l 0.15 nf 100 viagb 100

# Trigger resistor and MIM; Magic extracts the 10 segments of 25.3 um as L = 250 um after the bends
set rx 42.54
set ry 40.83
device sky130_fd_pr__res_high_po_0p35 R1 $rx $ry l 25.3 nx 10 snake 1 viagb 100
set cx 20.08
set cy 43.45
device sky130_fd_pr__cap_mim_m3_1 C1 $cx $cy w 31.5 l 31.5 wmax 31.5 lmax 31.5

puts "rail_clamp: wire the clamp"

# Join the gate pads of both rows on the right, where clamp_gate arrives
set gx0 60.4
set gx1 60.9
rect metal1 [expr {$mx - 23.425}] [expr {$my + 10.16}] $gx1 [expr {$my + 10.39}]
rect metal1 [expr {$mx - 23.905}] [expr {$my - 10.39}] $gx1 [expr {$my - 10.16}]
rect metal1 $gx0 [expr {$my - 10.39}] $gx1 [expr {$my + 10.39}]

# Take drains to VDD in the upper half and sources to VSS in the lower half
for {set k 0} {$k <= 100} {incr k} {
    set xs [expr {$mx + ($k - 50) * 0.48}]
    if {$k % 2 == 0} {
        rect via1 [expr {$xs - 0.13}] [expr {$my + 0.9}] [expr {$xs + 0.13}] [expr {$my + 9.4}]
    } else {
        rect via1 [expr {$xs - 0.13}] [expr {$my - 9.4}] [expr {$xs + 0.13}] [expr {$my - 0.9}]
    }
}

# Tie the p-tap ring to the VSS plate below the device
rect metal1 [expr {$mx - 24.545}] [expr {$my - 12.0}] [expr {$mx + 24.545}] [expr {$my - 10.67}]
rect via1 [expr {$mx - 24.4}] [expr {$my - 11.9}] [expr {$mx + 24.4}] [expr {$my - 11.0}]

# Stack the plates to metal5; 1.6 um gaps keep the metal5 rule on every layer
set px0 [expr {$mx - 24.4}]
set px1 [expr {$mx + 24.4}]
stack {metal2 via2 via3 via4} $px0 [expr {$my - 12.0}] $px1 [expr {$my - 0.8}]
stack {metal2 via2 via3 via4} $px0 [expr {$my + 0.8}] $px1 [expr {$my + 9.6}]

puts "rail_clamp: place and wire the inverter chain"

# Draw metal5 VSS at the bottom, metal5 VDD above and off the MIM, and a metal3 VSS spine and rail
set top 59.5
set right 62.0
rect metal5 0 0 $right [expr {$my - 0.8}]
rect metal5 0 [expr {$my + 0.8}] $right 26.6
rect metal5 37.8 26.6 $right $top
rect metal3 0.5 1.0 3.6 59.4
stack {via3 via4} 0.6 1.1 3.5 [expr {$my - 0.9}]
rect metal3 0.5 25.0 $right 26.2

# Wire one generated MOS: gate bars, strips to an output and a supply band, ring tap
proc wire_device {type xc yc hx strips s0 s1 bars ring} {
    set len [expr {$s1 - $s0}]
    set lo [list [expr {$yc + $s0 + 0.05}] [expr {$yc + $s0 + 0.4 * $len}]]
    set hi [list [expr {$yc + $s0 + 0.6 * $len}] [expr {$yc + $s1 - 0.05}]]
    if {$type eq "p"} { set out $lo; set supply $hi } else { set out $hi; set supply $lo }
    set cx0 [expr {$xc - $hx - 0.7}]

    # Run the gate bars to the input connector on the left
    foreach bar $bars {
        lassign $bar b0 b1 bx
        rect metal1 $cx0 [expr {$yc + $b0}] [expr {$xc + $bx}] [expr {$yc + $b1}]
    }

    # Take even strips to the output band and odd strips to the supply band
    set i 0
    foreach xs $strips {
        lassign [expr {$i % 2 == 0 ? $out : $supply}] b0 b1
        set inset [expr {min(0.05, ($b1 - $b0 - 0.26) / 2.0)}]
        rect metal1 [expr {$xc + $xs - 0.13}] $b0 [expr {$xc + $xs + 0.13}] $b1
        rect via1 [expr {$xc + $xs - 0.13}] [expr {$b0 + $inset}] [expr {$xc + $xs + 0.13}] [expr {$b1 - $inset}]
        incr i
    }
    set ext [expr {[lindex $strips end] + 0.13}]
    foreach band [list $out $supply] {
        rect metal2 [expr {$xc - $ext}] [lindex $band 0] [expr {$xc + $ext}] [lindex $band 1]
    }

    # Tap the ring on its metal1 side, then reach the supply
    lassign $ring r0 r1 rh
    rect via1 [expr {$xc - $rh + 0.1}] [expr {$yc + $r0 - 0.015}] [expr {$xc + $rh - 0.1}] [expr {$yc + $r1 + 0.015}]
    if {$type eq "p"} {
        set pad [expr {$yc + $r1 + 0.4}]
        rect metal2 [expr {$xc - $ext}] [lindex $supply 0] [expr {$xc + $ext}] $pad
        stack {via2 via3 via4} [expr {$xc - 1.0}] $pad [expr {$xc + 1.0}] [expr {$pad + 2.0}]
    } else {
        rect metal2 [expr {$xc - $ext}] 25.0 [expr {$xc + $ext}] [lindex $supply 1]
        rect via2 [expr {$xc - $ext}] 25.05 [expr {$xc + $ext}] 26.15
    }
    return $out
}

# Inverter chain, NMOS below PMOS with every gap at ygap. Each device lists its generator
# arguments, then offsets read from the generated cell: half height, strip x, strip y range,
# gate pad rows (y range and right edge) and the metal1 side of its ring.
set ygap 40.2
set strips1 {-0.22 0.22}
set strips2 {-0.48 0 0.48}
set strips6 {-1.44 -0.96 -0.48 0 0.48 0.96 1.44}
set chain [list \
    [list 49.6 1.055 51.885 \
        [list M2 {w 1 nf 1 topc 1 botc 0} 1.395 $strips1 -0.655 0.345 {{0.505 0.735 0.145}} {-1.245 -1.015 0.765}] \
        [list M1 {w 2 nf 1 topc 0 botc 1} 1.92 $strips1 -0.82 1.18 {{-1.255 -1.025 0.145}} {1.54 1.77 0.765}]] \
    [list 53.4 1.315 55.925 \
        [list M4 {w 4 nf 1 topc 1 botc 0} 2.895 $strips1 -2.155 1.845 {{2.005 2.235 0.145}} {-2.745 -2.515 0.765}] \
        [list M3 {w 4 nf 2} 3.095 $strips2 -2.0 2.0 {{-2.435 -2.205 -0.095} {2.205 2.435 0.385}} {2.715 2.945 1.025}]] \
    [list 58.4 2.275 $gx1 \
        [list M6 {w 10 nf 2} 6.05 $strips2 -5.0 5.0 {{-5.39 -5.16 -0.095} {5.16 5.39 0.385}} {-5.9 -5.67 1.025}] \
        [list M5 {w 10 nf 6} 6.095 $strips6 -5.0 5.0 {{-5.435 -5.205 0.865} {5.205 5.435 1.345}} {5.715 5.945 1.985}]]]

set stage 0
foreach column $chain {
    lassign $column xc hx next_x1 ndev pdev

    lassign $ndev name args hy strips s0 s1 bars ring
    set yn [expr {$ygap - 0.7 - $hy}]
    device sky130_fd_pr__nfet_01v8 $name $xc $yn l 0.15 viagb 100 {*}$args
    set n_out [wire_device n $xc $yn $hx $strips $s0 $s1 $bars $ring]
    set n_ext [expr {[lindex $strips end] + 0.13}]
    set n_bar [expr {$yn + [lindex $bars 0 0]}]

    lassign $pdev name args hy strips s0 s1 bars ring
    set yp [expr {$ygap + 0.7 + $hy}]
    device sky130_fd_pr__pfet_01v8 $name $xc $yp l 0.15 viagt 100 {*}$args
    set p_out [wire_device p $xc $yp $hx $strips $s0 $s1 $bars $ring]
    set p_bar [expr {$yp + [lindex $bars end 1]}]
    set ext [expr {min($n_ext, [lindex $strips end] + 0.13)}]

    # Join input connector, output plate and the strip to the next stage
    set cx0 [expr {$xc - $hx - 0.7}]
    set cx1 [expr {$xc - $hx - 0.2}]
    rect metal1 $cx0 [expr {min($n_bar, $ygap - 0.25)}] $cx1 [expr {max($p_bar, $ygap + 0.25)}]
    rect metal2 [expr {$xc - $ext}] [lindex $n_out 0] [expr {$xc + $ext}] [lindex $p_out 1]
    rect metal2 $xc [expr {$ygap - 0.25}] $next_x1 [expr {$ygap + 0.25}]
    if {$stage > 0} {
        rect via1 $cx0 [expr {$ygap - 0.25}] $cx1 [expr {$ygap + 0.25}]
    } else {
        set in_x0 $cx0
        set in_x1 $cx1
    }
    incr stage
}

# Bring clamp_gate down to the gate bars of M7
rect metal2 $gx0 [expr {$my + 9.9}] $gx1 [expr {$ygap + 0.25}]
rect via1 $gx0 [expr {$my + 9.9}] $gx1 [expr {$my + 10.39}]

puts "rail_clamp: wire the trigger"

# Take the R1 ends up, VDD on the left to metal5 and trigger on the right to metal4
set left [expr {$rx - 3.735}]
set right_end [expr {$rx + 3.735}]
set e0 [expr {$ry - 12.5}]
set e1 [expr {$ry - 10.34}]
rect mcon [expr {$left - 0.175}] $e0 [expr {$left + 0.175}] $e1
rect mcon [expr {$right_end - 0.175}] $e0 [expr {$right_end + 0.175}] $e1
rect metal1 [expr {$left - 0.5}] 28.4 [expr {$left + 1.6}] 31.9
stack {via1 via2 via3 via4} [expr {$left - 0.4}] 29.8 [expr {$left + 1.5}] 31.8
rect metal1 [expr {$right_end - 0.2}] 28.4 [expr {$right_end + 0.5}] 30.45
stack {via1 via2 via3} [expr {$right_end - 0.15}] 28.5 [expr {$right_end + 0.45}] 30.35
rect metal4 [expr {$right_end - 0.2}] 28.4 [expr {$right_end + 0.5}] 60.6

# Tie the R1 ring to the VSS rail
rect metal1 [expr {$rx - 4.45}] 25.1 [expr {$rx + 4.45}] [expr {$ry - 12.95}]
stack {via1 via2} [expr {$rx - 4.3}] 25.15 [expr {$rx + 4.3}] 26.15

# Run trigger from the MIM top plate, over its bottom-plate strip and R1, into the first stage
rect metal4 30.0 58.0 33.0 60.6
rect metal4 30.0 59.8 [expr {$right_end + 0.5}] 60.6
rect metal4 [expr {$right_end - 0.2}] [expr {$ygap - 0.5}] $in_x1 [expr {$ygap + 0.5}]
stack {via1 via2 via3} $in_x0 [expr {$ygap - 0.5}] $in_x1 [expr {$ygap + 0.5}]

puts "rail_clamp: label ports and nets"

# Label a net, and make it a port when it has an index
proc pin {name layer x0 y0 x1 y1 {index 0}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$index > 0} {
        port make $index
        port use [expr {$name eq "VDD" ? "power" : "ground"}]
        port class inout
    }
}
pin VDD metal5 40.0 56.0 60.0 59.0 1
pin VSS metal5 5.0 1.0 60.0 4.0 2
pin trigger metal4 40.0 59.8 41.0 60.6
pin stage_1 metal2 50.6 [expr {$ygap - 0.25}] 51.2 [expr {$ygap + 0.25}]
pin stage_2 metal2 54.4 [expr {$ygap - 0.25}] 55.0 [expr {$ygap + 0.25}]
pin clamp_gate metal2 $gx0 30.0 $gx1 31.0

select top cell
save rail_clamp
writeall force
puts "rail_clamp: done"
quit -noprompt

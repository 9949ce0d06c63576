# ant_esd layout

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device with its centre at x y in um
proc place {name x y} {
    select cell $name
    set bb [box values]
    set llx [expr {round($x * 200) - ([lindex $bb 2] - [lindex $bb 0]) / 2}]
    set lly [expr {round($y * 200) - ([lindex $bb 3] - [lindex $bb 1]) / 2}]
    move to ${llx}i ${lly}i
    select clear
}

# Paint a tap line with its contacts and metal1, centre line from x1 y1 to x2 y2
proc tap {diff contact x1 y1 x2 y2} {
    set h [expr {$y1 == $y2}]
    if {$h} {
        rect $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y1 + 0.205}]
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.085}] [expr {$x2 + 0.165}] [expr {$y1 + 0.085}]
        rect viali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y1 + 0.3}]
    } else {
        rect $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x1 + 0.205}] [expr {$y2 + 0.205}]
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.165}] [expr {$x1 + 0.085}] [expr {$y2 + 0.165}]
        rect viali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x1 + 0.3}] [expr {$y2 + 0.3}]
    }
}

load ant_esd -silent
box 0 0 0 0

# Columns: D2 D3 D4 D5 in their own p-wells, then D1; 5.04 um device well and a 2 um n-well strip
set pitch 7.04
set hw 2.52
set hh 13.19
for {set k 0} {$k < 5} {incr k} {
    set x($k) [expr {$k * $pitch}]
}
set xl [expr {$x(0) - $hw - 2.0}]
set xr [expr {$x(4) + $hw + 2.0}]
set yt [expr {$hh + 2.0}]

puts "ant_esd: place the diodes and C1"

# String diodes: two 1 x 25 um n+ stripes each, 104 um of junction edge for the zap current
set p [sky130::sky130_fd_pr__diode_pw2nd_05v5_defaults]
dict set p w 1
dict set p l 25
dict set p nx 2
foreach k {0 1 2 3} name {D2 D3 D4 D5} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 $name {*}$p
    place $name $x($k) 0
}

# D1 to VDD: the same stripes in the deep n-well's own n-well, so it needs no guard ring of its own
set p [sky130::sky130_fd_pr__diode_pd2nw_05v5_defaults]
dict set p w 1
dict set p l 25
dict set p nx 2
dict set p guard 0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__diode_pd2nw_05v5 D1 {*}$p
place D1 $x(4) 0

# C1 of the pi match, 9 x 9 um, over bare substrate
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 9
dict set p l 9
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 {*}$p
set xc 41.0
place C1 $xc 0

puts "ant_esd: draw the wells and taps"

# Deep n-well with its n-well ring and strips, one p-well hole for each string diode
rect dnwell $xl -$yt $xr $yt
rect nwell [expr {$xl - 0.4}] [expr {-$yt - 0.4}] [expr {$xr + 0.4}] [expr {$yt + 0.4}]
foreach k {0 1 2 3} {
    box [expr {$x($k) - $hw}]um -${hh}um [expr {$x($k) + $hw}]um ${hh}um
    erase nwell
    paint pwell
}

# N-well taps at VDD: ring and one strip between each pair of columns
set yr [expr {$hh + 1.0}]
tap nsd nsc [expr {$xl + 1.0}] -$yr [expr {$xr - 1.0}] -$yr
tap nsd nsc [expr {$xl + 1.0}] $yr [expr {$xr - 1.0}] $yr
for {set k 0} {$k <= 5} {incr k} {
    set xs [expr {$k * $pitch - $pitch / 2.0}]
    tap nsd nsc $xs -$yr $xs $yr
}

# Substrate taps at VSS around the deep n-well and C1
set xo [expr {$xl - 1.21}]
set xe 48.5
set xm [expr {$xr + 1.21}]
set yo [expr {$yt + 1.21}]
tap psd psc $xo -$yo $xe -$yo
tap psd psc $xo $yo $xe $yo
tap psd psc $xo -$yo $xo $yo
tap psd psc $xm -$yo $xm $yo
tap psd psc $xe -$yo $xe $yo

puts "ant_esd: wire the string, ANT, VSS and VDD"

# Diode rings to metal1, and via1 down each stripe
set ring {{-2.34 -13.01 -2.17 13.01} {-0.49 -13.01 -0.32 13.01} {0.32 -13.01 0.49 13.01}
          {2.17 -13.01 2.34 13.01} {-2.34 12.84 -0.32 13.01} {0.32 12.84 2.34 13.01}
          {-2.34 -13.01 -0.32 -12.84} {0.32 -13.01 2.34 -12.84}}
for {set k 0} {$k < 5} {incr k} {
    foreach r $ring {
        lassign $r a b c d
        rect viali [expr {$x($k) + $a}] $b [expr {$x($k) + $c}] $d
        rect metal1 [expr {$x($k) + $a - 0.06}] [expr {$b - 0.06}] [expr {$x($k) + $c + 0.06}] [expr {$d + 0.06}]
    }
    foreach s {-1 1} {
        rect via1 [expr {$x($k) + $s * 0.92}] -12.4 [expr {$x($k) + $s * 1.74}] 12.4
    }
}

# Ring contacts that take each p-well from the net before it
for {set k 0} {$k < 4} {incr k} {
    rect metal1 [expr {$x($k) - 2.43}] -12.6 [expr {$x($k) - 2.11}] 12.6
    rect via1 [expr {$x($k) - 2.4}] -12.5 [expr {$x($k) - 2.14}] 12.5
}

# D1 ring to the VDD taps on both sides
rect metal1 [expr {$x(4) - $pitch / 2.0 - 0.3}] -13.04 [expr {$x(4) - 2.11}] 13.04
rect metal1 [expr {$x(4) + 2.11}] -13.04 [expr {$x(4) + $pitch / 2.0 + 0.3}] 13.04

# String plates on metal2: each diode's stripes to the next diode's ring
set names {string_1 string_2 string_3}
for {set k 0} {$k < 3} {incr k} {
    set k1 [expr {$k + 1}]
    rect metal2 [expr {$x($k) - 1.8}] -12.5 [expr {$x($k1) - 2.11}] 12.5
    box [expr {$x($k) + 2.8}]um 0um [expr {$x($k) + 2.8}]um 0um
    label [lindex $names $k] c metal2
}

# ANT: metal2 only over the D5 and D1 stripes, which keeps it off the rings below, then a plate to metal5
foreach k {3 4} {
    foreach s {-1 1} {
        rect metal2 [expr {$x($k) + $s * 0.86}] -12.5 [expr {$x($k) + $s * 1.8}] 12.5
        rect via2 [expr {$x($k) + $s * 0.9}] -12.4 [expr {$x($k) + $s * 1.76}] 12.4
    }
}
set a1 [expr {$x(3) - 1.8}]
set a2 [expr {$x(4) + 1.8}]
rect metal3 $a1 -12.5 $a2 12.5
rect metal4 $a1 -12.5 $a2 12.5
rect metal5 $a1 -12.3 $a2 12.3
rect via3 [expr {$a1 + 0.1}] -12.4 [expr {$a2 - 0.1}] 12.4
rect via4 [expr {$a1 + 0.2}] -12.1 [expr {$a2 - 0.2}] 12.1

# ANT on metal5 to the pin, down to C1's top plate beside its contact field
rect metal5 $a1 -5.0 [expr {$xe + 0.3}] 5.0
rect metal4 [expr {$xm - 0.9}] -4.3 [expr {$xc - 4.9}] 4.3
rect via4 [expr {$xm - 0.7}] -4.1 [expr {$xc - 5.4}] 4.1
box [expr {$xe - 1.0}]um 0um [expr {$xe - 1.0}]um 0um
label ANT c metal5
port make

# VSS: D2's p-well and the left substrate taps on metal2, down to the bottom band
set vl [expr {$xo - 0.3}]
rect metal2 $vl -18.5 [expr {$x(0) - 2.11}] 12.5
rect via1 [expr {$x(0) - 2.4}] -12.5 [expr {$x(0) - 2.14}] 12.5
rect via1 [expr {$xo - 0.27}] -$yo [expr {$xo + 0.27}] 12.4

# VSS band along the bottom taps, metal2 to metal5
set vb [expr {-$yo + 0.45}]
rect metal2 $vl -18.5 [expr {$xe + 0.3}] $vb
rect metal3 $vl -18.5 [expr {$xe + 0.3}] $vb
rect metal4 $vl -18.5 [expr {$xe + 0.3}] $vb
rect metal5 $vl -22.0 [expr {$xe + 0.3}] $vb
rect via1 [expr {$xo - 0.27}] [expr {-$yo - 0.27}] [expr {$xe + 0.27}] [expr {-$yo + 0.27}]
rect via2 [expr {$vl + 0.1}] -18.4 [expr {$xe + 0.2}] [expr {$vb - 0.1}]
rect via3 [expr {$vl + 0.1}] -18.4 [expr {$xe + 0.2}] [expr {$vb - 0.1}]
rect via4 [expr {$vl + 0.2}] -18.3 [expr {$xe + 0.1}] [expr {$vb - 0.2}]

# C1 bottom plate down to the VSS band on metal3
rect metal3 [expr {$xc - 5.0}] $vb [expr {$xc + 5.0}] -4.7
box [expr {$vl + 1.0}]um -20um [expr {$vl + 1.0}]um -20um
label VSS c metal5
port make

# VDD band along the top taps, metal2 to metal5
set vt [expr {$yr - 0.3}]
rect metal2 $xl $vt $xr 19.0
rect metal3 $xl $vt $xr 19.0
rect metal4 $xl $vt $xr 19.0
rect metal5 $xl 14.1 $xr 21.0
rect via1 [expr {$xl + 0.73}] [expr {$yr - 0.27}] [expr {$xr - 0.73}] [expr {$yr + 0.27}]
rect via2 [expr {$xl + 0.1}] [expr {$vt + 0.1}] [expr {$xr - 0.1}] 18.9
rect via3 [expr {$xl + 0.1}] [expr {$vt + 0.1}] [expr {$xr - 0.1}] 18.9
rect via4 [expr {$xl + 0.2}] 14.3 [expr {$xr - 0.2}] 18.8

# VDD column beside D1 for its zap current, metal2 to metal4
set d1 [expr {$x(4) + 2.45}]
set d2 [expr {$xr - 0.6}]
rect metal2 $d1 -13.04 $d2 $vt
rect metal3 $d1 -13.04 $d2 $vt
rect metal4 $d1 -13.04 $d2 $vt
rect via1 [expr {$d1 + 0.06}] -12.9 [expr {$d2 - 0.4}] 12.9
rect via2 [expr {$d1 + 0.1}] -12.9 [expr {$d2 - 0.1}] 12.9
rect via3 [expr {$d1 + 0.1}] -12.9 [expr {$d2 - 0.1}] 12.9
box 0um 20um 0um 20um
label VDD c metal5
port make

puts "ant_esd: save"

# Save the cell and its generated devices
select top cell
port ANT index 1
port VDD index 2
port VSS index 3
save ant_esd
writeall force
quit -noprompt

drc off
file mkdir build/layout

# HELPERS
proc snapped {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

# a vertical or horizontal wire of the given width between two points
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

proc centred {x y dx dy} {
    box values [snapped [expr {$x - $dx}]]um [snapped [expr {$y - $dy}]]um \
        [snapped [expr {$x + $dx}]]um [snapped [expr {$y + $dy}]]um
}

proc mcon {x y} {
    centred $x $y 0.085 0.085
    sky130::mcon_draw
}

proc via1 {x y} {
    centred $x $y 0.13 0.13
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.14 0.14
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.16 0.16
    sky130::via3_draw
}

# one cell for each device size, drawn by the kit's generator around its own origin
proc device {name model params} {
    load $name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
}

proc place {cell name x y {orient 0}} {
    centred $x $y 0 0
    getcell $cell $orient child 0 0
    identify $name
}

# a tap ring on the centre lines of its contacts, as the generator draws its own
proc ring {x y width height} {
    centred $x $y 0 0
    sky130::guard_ring $width $height \
        [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
}

# DEVICES
# 1.4 um between bars, so that each tap has a switch of the first row under it
set pitch 1.4
device dac_ladder sky130_fd_pr__res_high_po_0p35 {w 0.35 l 9.1 nx 77 res_spacing 1.05}
device dac_switch sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 guard 0 topc 1 botc 0}
device dac_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 topc 1 botc 0}
device dac_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.5 topc 1 botc 0}
device dac_decap sky130_fd_pr__cap_mim_m3_1 {w 31.6 l 31.6}

load mintrip_dac

# LADDER
# Bar b stands at x = b * pitch. Bars 0, 1, 75 and 76 are dummies tied to VSS at both ends, bar 2 is
# XRB1 from VSS, and bar 74 is XR63 up to IL. The node after active bar a joins bars a + 1 and
# a + 2, at the top for even a and at the bottom for odd a, so every tap Lk (node a = 10 + k) is a
# jumper between two heads.
place dac_ladder XR [expr {38 * $pitch}] 0

proc head_tie {b side} {
    global pitch
    set x [expr {$b * $pitch}]
    set y [expr {$side * 7.195}]
    mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$side > 0 ? 6.1 : $y - 0.145}] \
        [expr {$x + 0.145}] [expr {$side > 0 ? $y + 0.145 : -6.1}]
}
foreach b {0 1 75 76} {
    head_tie $b 1
    head_tie $b -1
}
head_tie 2 1

for {set a 1} {$a <= 72} {incr a} {
    set x0 [expr {($a + 1) * $pitch - 0.125}]
    set x1 [expr {($a + 2) * $pitch + 0.125}]
    if {$a % 2 == 0} {
        rect m1 $x0 6.1 $x1 6.6
    } else {
        rect m1 $x0 -6.6 $x1 -6.1
    }
}

# IL leaves bar 74 sideways into the slot of a 64th tap
rect m1 [expr {74 * $pitch - 0.125}] -6.6 [expr {74.5 * $pitch + 0.13}] -6.1

# SELECTOR
# One row for each bit, LSB first. A switch takes its input on its left diffusion from above and
# gives its output from its right diffusion; the outputs of a pair meet on a metal 1 join under
# the row, and the next row's switch stands with its input under the left end of that join.
# Over each row run two gate buses, TkB below (even switches, straight up from the gate) and Tk
# above (odd switches, through a metal 2 jumper).
set rowpitch 2.625
set yd0 -10.2
for {set s 0} {$s < 64} {incr s} {
    set xs(0,$s) [expr {(11.5 + $s) * $pitch + 0.395}]
}
for {set k 1} {$k < 6} {incr k} {
    for {set i 0} {$i < (64 >> $k)} {incr i} {
        set xs($k,$i) [expr {$xs([expr {$k - 1}],[expr {2 * $i}]) + 0.79}]
    }
}

proc switch_row {k} {
    global xs yd0 rowpitch
    set yd [expr {$yd0 - $k * $rowpitch}]
    set n [expr {64 >> $k}]
    for {set i 0} {$i < $n} {incr i} {
        set x $xs($k,$i)
        place dac_switch S${k}_$i $x $yd
        via1 [expr {$x - 0.395}] [expr {$yd - 0.155}]
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.23}] [expr {$yd + 0.215}] [expr {$x + 0.23}] [expr {$yd + 0.75}]
        } else {
            via1 $x [expr {$yd + 0.33}]
            wire m2 0.26 $x [expr {$yd + 0.33}] $x [expr {$yd + 1.35}]
            via1 $x [expr {$yd + 1.35}]
        }
        set xo [expr {$x + 0.395}]
        rect m1 [expr {$xo - 0.115}] [expr {$yd - 0.525}] [expr {$xo + 0.115}] [expr {$yd - 0.365}]
        if {$i % 2 == 1} {
            set xl [expr {$xs($k,[expr {$i - 1}]) + 0.395}]
            rect m1 [expr {$xl - 0.115}] [expr {$yd - 0.825}] [expr {$xo + 0.115}] [expr {$yd - 0.525}]
        }
    }
    return [expr {$xs($k,[expr {$n - 1}]) + 0.5}]
}

for {set k 0} {$k < 6} {incr k} {
    set busend($k) [switch_row $k]
}

# taps down to the first row
set ya [expr {$yd0 - 0.155}]
for {set s 0} {$s < 63} {incr s} {
    set x [expr {(11.5 + $s) * $pitch}]
    set y [expr {$s % 2 == 0 ? 6.35 : -6.35}]
    via1 $x $y
    wire m2 0.2 $x $y $x $ya
}
set xil [expr {74.5 * $pitch}]
via1 $xil -6.35
wire m2 0.2 $xil -6.35 $xil $ya

# each join down to the input of the switch under its left end
for {set k 1} {$k < 6} {incr k} {
    set yj [expr {$yd0 - ($k - 1) * $rowpitch - 0.675}]
    set yi [expr {$yd0 - $k * $rowpitch - 0.155}]
    for {set i 0} {$i < (64 >> $k)} {incr i} {
        set x [expr {$xs($k,$i) - 0.395}]
        via1 $x $yj
        wire m2 0.2 $x $yj $x $yi
    }
}

# substrate ring round the selector, strapped to the ladder's own ring
set ringx0 15.3
set ringx1 105.9
set ringy0 -24.6
set ringy1 -7.7
ring [expr {($ringx0 + $ringx1) / 2}] [expr {($ringy0 + $ringy1) / 2}] \
    [expr {$ringx1 - $ringx0}] [expr {$ringy1 - $ringy0}]
foreach x {20.0 100.0} {
    rect li [expr {$x - 0.2}] $ringy1 [expr {$x + 0.2}] -7.2
}

# INVERTERS
# Code inverters in a row under the left end, T5 leftmost and EN beyond it. Each is the NMOS with its
# gate up and the PMOS flipped above it; the input column climbs to the bit's Tk bus, the output
# column to its TkB bus.
set yn -30.0
set yvdd -25.2
set yvssn -31.6
set ybottom -33.0
proc inverter {name xc} {
    global yn yvdd yvssn
    set yp [expr {$yn + 2.9}]
    place dac_n XN$name $xc $yn
    place dac_p XP$name $xc $yp v
    rect m1 [expr {$xc - 0.145}] [expr {$yn + 0.215}] [expr {$xc + 0.145}] [expr {$yp - 0.445}]
    rect m1 [expr {$xc - 1.45}] [expr {$yn + 1.085}] $xc [expr {$yn + 1.315}]
    via1 [expr {$xc - 1.3}] [expr {$yn + 1.2}]
    set x [expr {$xc + 0.395}]
    via1 $x [expr {$yn - 0.15}]
    via1 $x [expr {$yp + 0.3}]
    rect li [expr {$xc - 1.05}] [expr {$yn - 0.35}] [expr {$xc - 0.31}] [expr {$yn - 0.15}]
    rect li [expr {$xc - 1.05}] [expr {$yp + 0.3}] [expr {$xc - 0.31}] [expr {$yp + 0.5}]
    mcon $xc [expr {$yn - 0.84}]
    wire m1 0.3 $xc [expr {$yn - 0.84}] $xc $yvssn
    mcon $xc [expr {$yp + 1.075}]
    wire m1 0.3 $xc [expr {$yp + 1.075}] $xc $yvdd
}

for {set k 0} {$k < 6} {incr k} {
    set xc [expr {13.5 - 3.0 * $k}]
    inverter $k $xc
    set xin [expr {$xc - 1.3}]
    set xout [expr {$xc + 0.395}]
    set yd [expr {$yd0 - $k * $rowpitch}]
    set ytk [expr {$yd + 1.35}]
    set ytkb [expr {$yd + 0.75}]
    wire m1 0.3 $xin $ytk $busend($k) $ytk
    wire m1 0.3 $xout $ytkb $busend($k) $ytkb
    via1 $xin $ytk
    via1 $xout $ytkb
    wire m2 0.26 $xin $ybottom $xin $ytk
    wire m2 0.26 $xout [expr {$yn - 0.15}] $xout $ytkb
    set pin(T$k) $xin
}

# sleep: EN's inverter at the far left, ENB under the selector on metal 3 to the switch at IL
set xc -4.5
inverter EN $xc
set xin [expr {$xc - 1.3}]
set xout [expr {$xc + 0.395}]
set yenb -27.6
wire m2 0.26 $xin $ybottom $xin [expr {$yn + 1.2}]
wire m2 0.26 $xout [expr {$yn - 0.15}] $xout [expr {$yn + 3.2}]
via2 $xout $yenb
set pin(EN) $xin

set xsl 108.4
set ysl -10.2
set xup 107.0
place dac_n XSL $xsl $ysl
rect li [expr {$xsl - 1.05}] [expr {$ysl - 0.35}] [expr {$xsl - 0.31}] [expr {$ysl - 0.15}]
rect li $ringx1 [expr {$ysl - 0.1}] [expr {$xsl - 1.0}] [expr {$ysl + 0.1}]
via1 $xsl [expr {$ysl + 0.33}]
wire m2 0.26 $xsl [expr {$ysl + 0.33}] $xsl -9.5
wire m2 0.26 $xup -9.5 $xsl -9.5
wire m2 0.26 $xup $yenb $xup -9.5
via2 $xup $yenb
wire m3 0.3 $xout $yenb $xup $yenb
set xd [expr {$xsl + 0.395}]
via1 $xd [expr {$ysl - 0.155}]
wire m2 0.2 $xd [expr {$ysl - 0.155}] $xd -7.5
wire m2 0.2 $xil -7.5 $xd -7.5

# supplies of the inverter row
set xleft -6.5
wire m1 0.5 [expr {$xc - 1.4}] $yvdd 15.0 $yvdd
wire m1 0.5 $xleft $yvssn 15.0 $yvssn
rect nwell [expr {$xc - 1.23}] [expr {$yn + 2.9 - 1.34}] [expr {13.5 + 1.23}] [expr {$yn + 2.9 + 1.34}]

# VTH AND DECOUPLING
# The capacitor lies over the ladder and the selector, whose wiring stays on metal 1 and 2, so its
# VSS bottom plate also shields them. It is mirrored to put its bottom-plate contact on the left,
# and the last join (VTH) comes up through a via stack beyond its right edge to the top plate.
set yvss -26.6
set yvth [expr {$yd0 - 5 * $rowpitch - 0.675}]
set xcap 36.0
set ycap -8.6
set xvth 62.0
place dac_decap XCD $xcap $ycap h
via1 $xvth $yvth
via2 $xvth $yvth
via3 $xvth $yvth
rect m3 [expr {$xvth - 0.35}] [expr {$yvth - 0.35}] [expr {$xvth + 0.35}] [expr {$yvth + 0.35}]
rect m4 [expr {$xcap + 16.0}] [expr {$yvth - 0.3}] [expr {$xvth + 0.4}] [expr {$yvth + 0.7}]
rect m3 [expr {$xcap - 16.73}] [expr {$ycap - 15.9}] [expr {$xcap + 16.73}] $yvss
wire m3 0.8 $xleft $yvss 106.0 $yvss

foreach x {20.0 35.0 55.0 70.0 85.0 100.0} {
    mcon $x $ringy0
    wire m1 0.3 $x $ringy0 $x $yvss
    via1 $x $yvss
    via2 $x $yvss
}
wire m1 0.3 $xleft $yvssn $xleft $yvss
via1 $xleft $yvss
via2 $xleft $yvss

# PORTS
set index 1
foreach {net layer x y} [list \
        VDD m1 [expr {$xc - 1.2}] $yvdd \
        VSS m3 $xleft $yvss \
        IL m2 106.5 -7.5 \
        EN m2 $pin(EN) $ybottom \
        T0 m2 $pin(T0) $ybottom \
        T1 m2 $pin(T1) $ybottom \
        T2 m2 $pin(T2) $ybottom \
        T3 m2 $pin(T3) $ybottom \
        T4 m2 $pin(T4) $ybottom \
        T5 m2 $pin(T5) $ybottom \
        VTH m1 30.0 $yvth] {
    centred $x $y 0.1 0.1
    label $net c $layer
    port make $index
    incr index
}

gds write build/layout/mintrip_dac.gds
quit -noprompt

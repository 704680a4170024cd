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
proc ring {type x y width height} {
    if {$type eq "p"} {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    centred $x $y 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $kind]
}

# DEVICES
# Gate contacts on top only, so drains and sources leave downwards to the buses under the row
device integ_sw sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0}
device integ_dm sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 guard 0 topc 1 botc 0}
device integ_cs sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 2 topc 1 botc 0}
device integ_cm sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 0.5 nf 2 topc 1 botc 0}
device integ_cd sky130_fd_pr__nfet_g5v0d10v5 {w 0.5 l 0.5 topc 1 botc 0}
device integ_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 topc 1 botc 0}
device integ_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 topc 1 botc 0}
device integ_ci sky130_fd_pr__cap_mim_m3_1 {w 31.6 l 31.6}

load mintrip_integ

# BUS TRACKS
set yvss 17.2
set yint 18.35
set yng 19.25
set yvdd 27.8
wire m2 0.8 -15.4 $yvss 10.2 $yvss
wire m2 0.5 -14.2 $yint 3.0 $yint
wire m2 0.4 -14.8 $yng -8.1 $yng
wire m2 0.8 -15.4 $yvdd 10.2 $yvdd

# INTEGRATION CAPACITOR
# The top plate is INT and leaves northwards on metal 4 over the VSS rail; the bottom plate shields
# INT from everything under it.
place integ_ci XCI 0 0
rect m4 3.0 15.0 4.0 18.75
via3 3.5 $yint
rect m3 2.6 18.2 3.75 18.5
via2 2.8 $yint
foreach x {-10.0 8.0} {
    rect m3 [expr {$x - 0.5}] 15.9 [expr {$x + 0.5}] 17.6
    via2 $x $yvss
}

# RESET SWITCH AND DUMMY
# The switch is two mirrored halves with INT between them, and the dummy's two halves sit outside,
# so the charge the switch leaves on INT meets the dummy's on both sides alike.
set yr 21.6
set yd [expr {$yr - 0.25}]
place integ_dm XDM_A -1.9 $yd
place integ_sw XSW_A -0.5 $yr h
place integ_sw XSW_B 0.5 $yr
place integ_dm XDM_B 1.9 $yd h
ring p 0 21.55 5.5 2.9

set ybot [expr {$yr - 0.655}]
foreach {x0 x1 xc} {-0.28 0.28 0 -2.12 -1.68 -1.9 1.68 2.12 1.9} {
    rect m1 [expr {$x0 - 0.115}] 20.55 [expr {$x0 + 0.115}] $ybot
    rect m1 [expr {$x1 - 0.115}] 20.55 [expr {$x1 + 0.115}] $ybot
    rect m1 [expr {$x0 - 0.115}] 20.55 [expr {$x1 + 0.115}] 20.78
    wire m1 0.3 $xc 20.55 $xc $yint
    via1 $xc $yint
}
foreach x {-0.72 0.72} {
    wire m1 0.23 $x $ybot $x $yvss
    via1 $x $yvss
}
foreach x {-2.5 2.5} {
    mcon $x 20.1
    wire m1 0.3 $x 20.1 $x $yvss
    via1 $x $yvss
}

# gates: RUNB on the switch halves, RUND on the dummy halves
rect m1 -0.645 22.105 0.645 22.335
via1 0 22.22
wire m2 0.3 0 22.22 0 23.6
wire m2 0.3 0 23.6 6.22 23.6
foreach x {-1.9 1.9} {
    via1 $x 21.72
    via2 $x 21.72
    wire m3 0.3 $x 21.72 $x 25.0
}
wire m3 0.3 -1.9 25.0 9.22 25.0

# CLAMP
set xcm -5.6
place integ_cm XCM $xcm 23.5
wire m1 0.23 $xcm 20.845 $xcm $yint
via1 $xcm $yint
foreach dx {-0.79 0.79} {
    set x [expr {$xcm + $dx}]
    wire m1 0.23 $x 20.845 $x $yvss
    via1 $x $yvss
}
rect m1 [expr {$xcm - 0.625}] 26.005 [expr {$xcm + 0.625}] 26.235
mcon -6.9 20.19
wire m1 0.3 -6.9 20.19 -6.9 $yvss
via1 -6.9 $yvss

set xcd -9.9
place integ_cd XCD $xcd 21.3
set xs [expr {$xcd - 0.395}]
set xd [expr {$xcd + 0.395}]
wire m1 0.23 $xs 20.895 $xs $yvss
via1 $xs $yvss
wire m1 0.23 $xd 20.895 $xd 20.55
rect m1 [expr {$xd - 0.115}] 20.55 -8.1 20.78
rect m1 [expr {$xcd - 0.23}] 21.555 -8.1 21.785
mcon -10.8 20.24
wire m1 0.3 -10.8 20.24 -10.8 $yvss
via1 -10.8 $yvss

# NG spine from the sense device's drains up to the mirror's gates
wire m1 0.3 -8.1 $yng -8.1 26.12
via1 -8.1 $yng
rect m1 -8.25 26.005 [expr {$xcm - 0.625}] 26.235

set xcs -13.9
place integ_cs XCS $xcs 23.3
wire m1 0.23 $xcs 20.62 $xcs $yint
via1 $xcs $yint
foreach dx {-0.64 0.64} {
    set x [expr {$xcs + $dx}]
    wire m1 0.23 $x 20.62 $x $yng
    via1 $x $yng
}
rect m1 [expr {$xcs - 0.475}] 25.825 [expr {$xcs + 0.475}] 26.055
via1 $xcs 25.94
wire m2 0.3 $xcs 25.94 $xcs $yvdd
mcon -14.9 26.455
wire m1 0.3 -14.9 26.455 -14.9 $yvdd
via1 -14.9 $yvdd

# RUN INVERTERS
# NMOS below with its gate up, PMOS flipped above with its gate down: the gates meet in the channel
# and the drains are joined over the devices on metal 2.
foreach {name xc} {1 6.0 2 9.0} {
    place integ_n XIN$name $xc 21.0
    place integ_p XIP$name $xc 23.9 v
    rect m1 [expr {$xc - 0.145}] 21.215 [expr {$xc + 0.145}] 23.455
    rect m1 [expr {$xc - 1.45}] 22.085 $xc 22.315
    via1 [expr {$xc - 1.3}] 22.2
    set x [expr {$xc + 0.22}]
    via1 $x 20.85
    via1 $x 24.2
    wire m2 0.26 $x 20.85 $x 24.2
    rect li [expr {$xc - 0.875}] 20.65 [expr {$xc - 0.135}] 20.85
    rect li [expr {$xc - 0.875}] 24.2 [expr {$xc - 0.135}] 24.4
    mcon $xc 20.16
    wire m1 0.3 $xc 20.16 $xc $yvss
    via1 $xc $yvss
    mcon $xc 24.975
    wire m1 0.3 $xc 24.975 $xc $yvdd
    via1 $xc $yvdd
}

rect nwell 4.945 22.56 10.055 25.24

# RUN enters on metal 3 above the inverters
via2 4.7 22.2
wire m3 0.3 4.7 22.2 10.6 22.2
# RUNB to the second inverter, RUND back to the dummies
wire m2 0.3 6.22 22.2 7.7 22.2
wire m2 0.26 9.22 24.2 9.22 25.0
via2 9.22 25.0

# PORTS
set index 1
foreach {net layer x y} {INT m2 -14.0 18.35 RUN m3 10.4 22.2 VSS m2 10.0 17.2 VDD m2 10.0 27.8} {
    centred $x $y 0.1 0.1
    label $net c $layer
    port make $index
    incr index
}

gds write build/layout/mintrip_integ.gds
quit -noprompt

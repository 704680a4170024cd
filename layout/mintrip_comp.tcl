cellname rename (UNNAMED) mintrip_comp
load mintrip_comp

# HELPERS
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tap {type x1 x2 y} {
    if {$type == "n"} {
        set d nsubdiff; set c nsubdiffcont
    } else {
        set d psubdiff; set c psubdiffcont
    }
    rect $d $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $c [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# DEVICES
# One generator cell for each size, gate contact on top only, so that source and drain leave
# downwards and gates upwards. The contact rows found in the cell give the terminal positions.
set defs [dict create]
proc makedef {model w l nf} {
    global defs
    set key "$model $w $l $nf"
    if {![dict exists $defs $key]} {
        set d [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 topc 1 botc 0]
        load $d
        box values -100000 -100000 100000 100000
        if {[string match *pfet* $model]} { select area pdiffc } else { select area ndiffc }
        lassign [select bbox] cx1 cy1 cx2 cy2
        select clear
        box values -100000 -100000 100000 100000
        select area polycont
        lassign [select bbox] px1 py1 px2 py2
        select clear
        dict set defs $key [list $d [expr {$cx1 / 200.0}] [expr {$cy1 / 200.0}] \
            [expr {$cx2 / 200.0}] [expr {$cy2 / 200.0}] [expr {($py1 + $py2) / 400.0}]]
        load mintrip_comp
    }
    return [dict get $defs $key]
}

set devices [dict create]
proc place {name model w l nf x y nets gate} {
    global devices
    lassign [makedef sky130_fd_pr__$model $w $l $nf] d cx1 cy1 cx2 cy2 py
    set ox [g [expr {$x - $cx1 + 0.06}]]
    set oy [g [expr {$y - $cy1 + 0.06}]]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $d child 0 0
    identify $name
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$ox + $cx1 + 0.085 + $i * $pitch}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$ox + $cx1 + 0.085 + ($i + 0.5) * $pitch}]
    }
    dict set devices $name [dict create strips $strips nets $nets gates $gates gate $gate \
        bottom $y gatey [expr {$oy + $py}]]
    return [expr {$ox + $cx2 + 0.06}]
}

proc row {specs x y} {
    set names {}
    foreach s $specs {
        lassign $s name model w l nf nets gate
        set x [expr {[place $name $model $w $l $nf $x $y $nets $gate] + 0.8}]
        lappend names $name
    }
    return $names
}

proc rowtop {names} {
    global devices
    set top -1e9
    foreach n $names { set top [expr {max($top, [dict get $devices $n gatey])}] }
    return [expr {$top + 0.2}]
}

# CHANNELS
# Below a row its sources and drains, above it its gates, each on m1 down or up to one m2 track
# a net. Nets that leave a channel do so on m3 trunks. A1 and A2 lie on the outer tracks, away
# from O1, O2 and CLKD, which move while the latch decides.
set tracks [dict create]
proc track {chan net y x} {
    global tracks
    set xs {}
    if {[dict exists $tracks $chan $net xs]} { set xs [dict get $tracks $chan $net xs] }
    dict set tracks $chan $net y $y
    dict set tracks $chan $net xs [lappend xs $x]
}

proc below {chan names nets ytop} {
    global devices tracks
    set k 0
    foreach n $nets { dict set tracks $chan $n y [expr {$ytop - 0.25 - 0.5 * $k}]; incr k }
    foreach name $names {
        set dv [dict get $devices $name]
        foreach x [dict get $dv strips] n [dict get $dv nets] {
            set y [dict get $tracks $chan $n y]
            set y0 [expr {[dict get $dv bottom] + 0.1}]
            rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y
            via1 $x $y
            track $chan $n $y $x
        }
    }
    return [expr {$ytop - 0.5 * $k}]
}

proc above {chan names nets ybottom} {
    global devices tracks
    set k 0
    foreach n $nets { dict set tracks $chan $n y [expr {$ybottom + 0.25 + 0.5 * $k}]; incr k }
    foreach name $names {
        set dv [dict get $devices $name]
        set n [dict get $dv gate]
        set y [dict get $tracks $chan $n y]
        foreach x [dict get $dv gates] {
            rect metal1 [expr {$x - 0.115}] [dict get $dv gatey] [expr {$x + 0.115}] $y
            via1 $x $y
            track $chan $n $y $x
        }
    }
    return [expr {$ybottom + 0.5 * $k}]
}

# m3 trunk at x through every channel that carries the net, plus extra points (taps, pins)
proc trunk {net x {extra {}} {skip {}}} {
    global tracks
    set ys $extra
    dict for {chan nets} $tracks {
        if {[dict exists $nets $net] && [lsearch $skip $chan] < 0} {
            set y [dict get $nets $net y]
            via2 $x $y
            track $chan $net $y $x
            lappend ys $y
        }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

# tap strip m1 onto a trunk: via1 beside the trunk, via2 on it
proc drop {x y} {
    via1 [expr {$x - 0.5}] $y
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    via2 $x $y
}

proc pin {name index x y} {
    box [g [expr {$x - 0.15}]]um [g [expr {$y - 0.15}]]um \
        [g [expr {$x + 0.15}]]um [g [expr {$y + 0.15}]]um
    label $name center metal3
    port make $index
}

# ROWS (name model w l nf strip-nets gate-net), left to right
set rowN {
    {XCKN nfet_01v8 1 0.15 1 {VSS CLKB} CLK}
    {XCDN nfet_01v8 0.84 0.15 1 {VSS CLKD} CLKB}
    {XN1N nfet_01v8 0.42 0.15 1 {N1 G1} RN}
    {XN2N nfet_01v8 0.42 0.15 1 {G1 VSS} SN}
    {XN3N nfet_01v8 0.42 0.15 1 {N2 G2} CLKB}
    {XN4N nfet_01v8 0.42 0.15 1 {G2 VSS} N1}
    {XN5N nfet_01v8 0.42 0.15 1 {VSS PG} N2}
    {XB1M nfet_01v8 0.84 0.15 1 {VSS B1} CLKB}
    {XB1N nfet_01v8 0.84 0.15 1 {B1 RN} O1}
    {XR1 nfet_01v8 0.42 0.15 1 {X1 VSS} CLKD}
    {XR3 nfet_01v8 0.42 0.15 1 {O1 VSS} CLKD}
    {XM5 nfet_01v8 1 1 1 {O1 VSS} O2}
    {XM6 nfet_01v8 1 1 1 {VSS O2} O1}
    {XR4 nfet_01v8 0.42 0.15 1 {VSS O2} CLKD}
    {XR2 nfet_01v8 0.42 0.15 1 {VSS X2} CLKD}
    {XB2N nfet_01v8 0.84 0.15 1 {SN B2} O2}
    {XB2M nfet_01v8 0.84 0.15 1 {B2 VSS} CLKB}
    {XL1N nfet_01v8 0.84 0.15 1 {Q L1} SN}
    {XL2N nfet_01v8 0.84 0.15 1 {L1 VSS} QB}
    {XL3N nfet_01v8 0.84 0.15 1 {QB L2} RN}
    {XL4N nfet_01v8 0.84 0.15 1 {L2 VSS} Q}
}
set rowP2 {
    {XCKP pfet_01v8 2 0.15 1 {VDD CLKB} CLK}
    {XCDP pfet_01v8 0.42 1 1 {VDD CLKD} CLKB}
    {XN1P pfet_01v8 0.42 0.35 1 {VDD N1} RN}
    {XN2P pfet_01v8 0.42 0.35 1 {N1 VDD} SN}
    {XN3P pfet_01v8 0.42 0.35 1 {VDD N2} CLKB}
    {XN4P pfet_01v8 0.42 0.35 1 {N2 VDD} N1}
    {XN5P pfet_01v8 0.42 0.35 1 {VDD PG} N2}
    {XB1Q pfet_01v8 0.84 0.35 1 {VDD RN} CLKB}
    {XB1P pfet_01v8 0.84 0.35 1 {RN VDD} O1}
    {XM3 pfet_01v8_lvt 2 1 1 {O1 X1} O2}
    {XM1 pfet_01v8_lvt 4 1 2 {TS X1 TS} A2}
    {XMT pfet_01v8 0.42 4 1 {VDD TS} CLKD}
    {XM2 pfet_01v8_lvt 4 1 2 {TS X2 TS} A1}
    {XM4 pfet_01v8_lvt 2 1 1 {X2 O2} O1}
    {XB2P pfet_01v8 0.84 0.35 1 {VDD SN} O2}
    {XB2Q pfet_01v8 0.84 0.35 1 {SN VDD} CLKB}
    {XPT pfet_01v8 0.42 4 1 {VDD PS} PG}
    {XL1P pfet_01v8 0.84 0.35 1 {VDD Q} SN}
    {XL2P pfet_01v8 0.84 0.35 1 {Q VDD} QB}
    {XL3P pfet_01v8 0.84 0.35 1 {VDD QB} RN}
    {XL4P pfet_01v8 0.84 0.35 1 {QB VDD} Q}
}
set rowP1 {
    {XDUM1 pfet_01v8_lvt 8 2 2 {VDD VDD VDD} VDD}
    {XP1A pfet_01v8_lvt 8 2 2 {PS A1 PS} INP}
    {XP2A pfet_01v8_lvt 8 2 2 {PS A2 PS} INN}
    {XP2B pfet_01v8_lvt 8 2 2 {PS A2 PS} INN}
    {XP1B pfet_01v8_lvt 8 2 2 {PS A1 PS} INP}
    {XDUM2 pfet_01v8_lvt 8 2 2 {VDD VDD VDD} VDD}
}

# BOTTOM UP
set x0 12.0
set xend 61.5
tap p 0.4 $xend 0.3
set yp0 0.3

set y [expr {0.9 + 0.5 * 20}]
below S3 [set n1 [row $rowN [expr {$x0 + 5.55}] [expr {$y + 0.4}]]] \
    {VSS CLKB CLKD N1 G1 N2 G2 PG B1 RN X1 O1 O2 X2 SN B2 Q L1 QB L2} $y
set y [above G3 $n1 {CLK CLKB RN SN N1 N2 O1 CLKD O2 QB Q} [rowtop $n1]]

set yp1 [expr {$y + 0.5}]
tap p $x0 $xend $yp1
set ynw [expr {$yp1 + 0.9}]

set y [expr {$ynw + 0.3 + 0.5 * 16}]
below S2 [set p2 [row $rowP2 $x0 [expr {$y + 0.4}]]] \
    {VDD CLKB CLKD N1 N2 PG RN O1 X1 TS X2 O2 SN PS Q QB} $y
set y [above G2 $p2 {CLK CLKB RN SN N1 N2 O1 O2 CLKD PG QB Q A2 A1} [rowtop $p2]]

set yn1 [expr {$y + 0.4}]
tap n $x0 $xend $yn1

set y [expr {$yn1 + 0.5 + 0.5 * 4}]
below S1 [set p1 [row $rowP1 $x0 [expr {$y + 0.4}]]] {VDD PS A1 A2} $y
set y [above G1 $p1 {VDD INP INN} [rowtop $p1]]

set yn2 [expr {$y + 0.4}]
tap n $x0 $xend $yn2
set ytop [expr {$yn2 + 0.6}]
rect nwell [expr {$x0 - 0.6}] $ynw [expr {$xend + 0.4}] [expr {$yn2 + 0.6}]

# LOAD RESISTORS
# twelve 34 um segments at a 0.83 um pitch, A B B A A B B A A B B A, entered at the top
set xr 5.6
set yr 22.0
set rdef [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 34 nx 12 guard 0]
load mintrip_comp
box ${xr}um ${yr}um ${xr}um ${yr}um
getcell $rdef child 0 0
identify XRES
proc seg {i} { global xr; return [expr {$xr + ($i - 5.5) * 0.83}] }
set rt [expr {$yr + 18.0}]
set rb [expr {$yr - 18.0}]

# jumpers: adjacent heads on m1, the others on m2 over the pair between
foreach {a b} {3 4 7 8} { rect metal1 [seg $a] [expr {$rt - 0.6}] [seg $b] [expr {$rt - 0.3}] }
foreach {a b} {1 2 5 6 9 10} { rect metal1 [seg $a] [expr {$rb + 0.3}] [seg $b] [expr {$rb + 0.6}] }
foreach {a b} {2 5 6 9} {
    via1 [seg $a] [expr {$rt + 0.5}]
    via1 [seg $b] [expr {$rt + 0.5}]
    rect metal2 [seg $a] [expr {$rt + 0.385}] [seg $b] [expr {$rt + 0.615}]
}
foreach {a b} {0 3 4 7 8 11} {
    via1 [seg $a] [expr {$rb - 0.5}]
    via1 [seg $b] [expr {$rb - 0.5}]
    rect metal2 [seg $a] [expr {$rb - 0.615}] [seg $b] [expr {$rb - 0.385}]
}

# heads to their trunks
rect metal1 [seg 10] [expr {$rt - 0.6}] [seg 11] [expr {$rt - 0.3}]
via1 [seg 0] [expr {$rt + 0.5}]
via1 [seg 1] [expr {$rt + 1.1}]
via1 [seg 11] [expr {$rt + 0.5}]
dict set tracks R A1 y [expr {$rt + 0.5}]
dict set tracks R A1 xs [list [seg 0]]
dict set tracks R A2 y [expr {$rt + 1.1}]
dict set tracks R A2 xs [list [seg 1]]
dict set tracks R VSS y [expr {$rt + 0.5}]
dict set tracks R VSS xs [list [seg 11]]

# TRUNKS
trunk A1 [expr {[seg 0] - 0.6}]
trunk A2 [expr {[seg 1] + 0.6}]
trunk VSS [expr {[seg 11] + 0.6}] [list $yp0]
drop [expr {[seg 11] + 0.6}] $yp0
trunk CLK 12.9
trunk CLKB 13.8
trunk CLKD 14.8
trunk N1 15.7
trunk N2 16.6
trunk PG 17.5
trunk INP 20.6 [list $ytop]
trunk INN 27.7 [list $ytop]
trunk RN 27.32
trunk O1 28.16
trunk X1 32.36
trunk X2 40.36
trunk O2 44.56
trunk SN 45.4
trunk PS 52.5
trunk Q 55.67
trunk QB 59.13
trunk VDD 61.0 [list $yn1 $yn2]
drop 61.0 $yn1
drop 61.0 $yn2
trunk VSS 60.1 [list $yp0 $yp1] R
drop 60.1 $yp0
drop 60.1 $yp1

# m2 along every track
dict for {chan nets} $tracks {
    dict for {net t} $nets {
        set xs [lsort -real [dict get $t xs]]
        set y [dict get $t y]
        rect metal2 [lindex $xs 0] [expr {$y - 0.115}] [lindex $xs end] [expr {$y + 0.115}]
    }
}

# PINS
pin VDD 1 61.0 $yn2
pin VSS 2 60.1 $yp0
pin INP 3 20.6 $ytop
pin INN 4 27.7 $ytop
pin CLK 5 12.9 [dict get $tracks G3 CLK y]
pin Q 6 55.67 [dict get $tracks S3 Q y]

# OUTPUT
file mkdir build/layout
gds write build/layout/mintrip_comp.gds
quit -noprompt

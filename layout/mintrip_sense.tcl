drc off
file mkdir build/layout
file delete build/layout/mintrip_sense.gds

# GRID AND RULES
# Every device is a kit generator cell with its gate contact on top, so the drains and sources
# leave downwards on metal 1 and the gates upwards. Metal 2 tracks run along the channels between
# the rows, and metal 3 spines join a net's tracks. The MIM plates cover metal 1 and 2 only.
set pitch 0.6
set stub 0.2
set track 0.2
set spinewidth 0.3
set pad 0.43
set spinepitch 0.8

proc snapped {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

proc via1 {x y} {
    global pad
    set h [expr {$pad / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect m3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect m4 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
}

# via pads closer than a spacing apart on one wire are joined at full pad width, so that no
# notch is left between them
proc fill {layer at positions direction} {
    set h 0.24
    foreach a [lrange $positions 0 end-1] b [lrange $positions 1 end] {
        if {$b - $a > 1.0} continue
        if {$direction eq "horizontal"} {
            rect $layer $a [expr {$at - $h}] $b [expr {$at + $h}]
        } else {
            rect $layer [expr {$at - $h}] $a [expr {$at + $h}] $b
        }
    }
}

# DEVICE CELLS
# One generator cell for each size, measured once: diffusion box and gate contact box
proc devcell {model w l nf} {
    global cells work defunits
    set key "$model $w $l $nf"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    units {*}$defunits
    set name [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 topc 1 botc 0]
    load $name
    units microns
    select top cell
    if {[string match *pfet* $model]} {
        select area mvpdiff
    } else {
        select area mvndiff
    }
    set diff [select bbox]
    select top cell
    select area pc
    set gate [select bbox]
    select clear
    load $work
    set cells($key) [list $name $diff $gate]
    return $cells($key)
}

# FLOORPLAN
# A row lists its items from left to right:
#   mos NAME MODEL W L NF {diffusion nets, left to right} GATE WELL
#                             (a gate marked @ is tied to the nearest tap of its row)
#                             (a net marked ~ is a shared diffusion inside a stack, left unwired)
#   tap NET HEIGHT WELL       (an n tap inside a well, a p tap where WELL is "")
#   gap DX
set rows {
    P1 {
        tap VHV 5 VHV  gap 0.8
        mos DUML pfet 5 4 1 {VHV VHV} @VHV VHV
        mos XM2A pfet 5 4 1 {D2 VHV} G VHV
        mos XM1A pfet 5 4 1 {SN VHV} G VHV
        mos XM2B pfet 5 4 1 {D2 VHV} G VHV
        mos XM1B pfet 5 4 1 {SN VHV} G VHV
        mos XM2C pfet 5 4 1 {D2 VHV} G VHV
        mos DUMR pfet 5 4 1 {VHV VHV} @VHV VHV
        gap 0.8  tap VHV 5 VHV  gap 1.2
        mos XCL pfet 0.42 1 1 {D2 GC} D2 VHV
    }
    P2 {
        tap VHV 2 VHV  gap 0.8
        mos XPA pfet 2 4 1 {XA VHV} XA VHV
        mos XPB pfet 2 4 1 {F VHV} XA VHV
        mos XPS pfet 2 4 1 {YC VHV} XA VHV
        gap 1.0
        mos XPC pfet 2 4 1 {XC VHV} XC VHV
        mos XPD pfet 2 4 1 {GC VHV} XC VHV
        gap 1.0
        mos XMA pfet 0.42 20 1 {AD VHV} G VHV
        gap 1.0
        mos XBD pfet 2 4 1 {BF VHV} BG VHV
        mos XBP pfet 2 4 1 {F VHV} BG VHV
        gap 0.8  tap VHV 2 VHV
    }
    P3 {
        mos XMC1 pfet 5 1 3 {C2 D2 C2 D2} GC WD2  gap 0.8  tap D2 5 WD2  gap 3.8
        mos XMC2 pfet 5 1 3 {INT C2 INT C2} T2 WC2  gap 0.8  tap C2 5 WC2  gap 3.8
        mos XPF pfet 2 0.5 1 {G F} VR WF  gap 0.8  tap F 2 WF  gap 3.8
        mos XBF pfet 2 0.5 1 {BG BF} VR WBF  gap 0.8  tap BF 2 WBF  gap 3.8
        mos XGL pfet 2 1 8 {T2 G T2 G T2 G T2 G T2} VR WG  gap 0.8  tap G 2 WG  gap 3.8
        mos XTD1 pfet 1 1 1 {T1 T} T1 WT  gap 0.8  tap T 1 WT  gap 3.8
        mos XTD2 pfet 1 1 1 {T2 T1} T2 WT1  gap 0.8  tap T1 1 WT1  gap 3.8
        mos XCD1 pfet 1 1 1 {T4 T3} T4 WT3  gap 0.8  tap T3 1 WT3  gap 3.8
        mos XCD2 pfet 1 1 1 {T5 T4} T5 WT4  gap 0.8  tap T4 1 WT4  gap 3.8
        mos XPSC pfet 2 1 1 {Y YC} T WYC  gap 0.8  tap YC 2 WYC
    }
    N1 {
        tap VSS 4 {}  gap 0.8
        mos XNA nfet 4 2 1 {XA T} SNS {}
        mos XNB nfet 4 2 1 {G T} VR {}
        gap 0.8  tap VSS 4 {}  gap 0.8
        mos XNC nfet 4 2 1 {XC T3} SN {}
        mos XND nfet 4 2 1 {GC T3} D2 {}
        gap 0.8  tap VSS 4 {}  gap 0.8
        mos XMKH nfet 3 1 1 {SN KH} T2 {}
        mos XMKE nfet 1 4 1 {KH KE} KEEP {}
        mos XMK nfet 1 2 12 {KE VSS KE VSS KE VSS KE VSS KE VSS KE VSS KE} Y {}
        mos XMD nfet 1 2 1 {Y VSS} Y {}
        gap 0.8  tap VSS 2 {}  gap 0.8
        mos XTC nfet 2 1 1 {T2 TS} NBC {}
        mos XCC nfet 1 1 1 {T5 CS} NBC {}
        mos XBDC nfet 1 1 1 {BG BS1} T {}
        mos XBGC nfet 1 1 1 {G BS2} T {}
        gap 0.8  tap VSS 2 {}
    }
    N2 {
        tap VSS 1 {}  gap 0.8
        mos XTF nfet 0.42 20 6 {TS ~TF1 VSS ~TF2 TS ~TF3 VSS} NB {}
        gap 0.8  tap VSS 1 {}
    }
    N3 {
        tap VSS 1 {}  gap 0.8
        mos XOF nfet 0.42 20 4 {Y ~OF1 VSS ~OF2 Y} NB {}
        mos XCS nfet 0.42 10 1 {CS VSS} NB {}
        gap 0.8  tap VSS 1 {}  gap 0.8
        mos XAD nfet 0.5 4 1 {AD VSS} AD {}
        mos XAT nfet 0.5 4 3 {TS VSS TS VSS} AD {}
        mos XOA nfet 0.5 4 2 {Y VSS Y} AD {}
        gap 0.8  tap VSS 1 {}
    }
    N4 {
        tap VSS 1 {}  gap 0.8
        mos XKT nfet 0.42 1 1 {SN KS} T1 {}
        mos XK0 nfet 0.42 4 1 {KS K1} KEEP {}
        mos XK nfet 0.42 20 5 {K1 ~K2 ~K3 ~K4 ~K5 VSS} NB {}
        gap 0.8  tap VSS 1 {}
    }
    N5 {
        tap VSS 1 {}  gap 0.8
        mos XBS nfet 0.42 20 2 {BS1 VSS BS2} NB {}
        gap 0.8  tap VSS 1 {}
    }
}

# clearance between a row's diffusion and the next row's gate contacts: wells of different nets
# must stay 2 um apart
array set clearance {P3 4.0 N1 3.0}
set ports {VHV SN INT VR NB NBC KEEP VSS SNS}

# track order where it matters: VHV runs between SN and the mirror output and cascode nets
array set order {1,upper {SN VHV D2 GC}}
set model(pfet) sky130_fd_pr__pfet_g5v0d10v5
set model(nfet) sky130_fd_pr__nfet_g5v0d10v5

set work mintrip_sense_work
load $work
set defunits [units]
units microns

# X PLACEMENT
# Terminals are kept as {net x}: drains and sources per row, gates per row
set rownames {}
foreach {row items} $rows {
    lappend rownames $row
    set x 0.0
    set height($row) 0.0
    set sd($row) {}
    set gates($row) {}
    set placed($row) {}
    set i 0
    while {$i < [llength $items]} {
        set kind [lindex $items $i]
        switch $kind {
            gap {
                set x [expr {$x + [lindex $items [expr {$i + 1}]]}]
                incr i 2
            }
            tap {
                lassign [lrange $items [expr {$i + 1}] [expr {$i + 3}]] net h well
                lappend placed($row) [list tap $net $x $h $well]
                lappend sd($row) [list $net [expr {$x + 0.145}]]
                if {$h > $height($row)} {set height($row) $h}
                set x [expr {$x + 0.29}]
                set xend($row) $x
                incr i 4
            }
            mos {
                lassign [lrange $items [expr {$i + 1}] [expr {$i + 8}]] name type w l nf nets gate well
                lassign [devcell $model($type) $w $l $nf] cell diff pc
                lassign $diff dx0 dy0 dx1 dy1
                lassign $pc px0 py0 px1 py1
                lappend placed($row) [list mos $name $cell $x $dx0 $dy0 $dx1 $dy1 $px0 $py0 $px1 $py1 $well $gate]
                for {set k 0} {$k <= $nf} {incr k} {
                    if {[string index [lindex $nets $k] 0] eq "~"} continue
                    lappend sd($row) [list [lindex $nets $k] [expr {$x + 0.145 + $k * ($l + 0.29)}]]
                }
                if {[string index $gate 0] ne "@"} {
                    lappend gates($row) [list $gate [expr {$x + ($px0 + $px1) / 2.0 - $dx0}] [expr {$py1 - $dy0 + 0.03}]]
                }
                set top [expr {$py1 - $dy0 + 0.03}]
                if {$top > $height($row)} {set height($row) $top}
                set xend($row) [expr {$x + $dx1 - $dx0}]
                set x [expr {$xend($row) + 0.6}]
                incr i 9
            }
        }
    }
    set width($row) $x
}

# CHANNELS
# Channel k lies above row k. Its upper part takes the drains and sources of the row above it,
# its lower part the gates of the row below it; each net has one track in each part it uses.
proc nets_of {terms} {
    set out {}
    foreach t $terms {
        set n [lindex $t 0]
        if {[lsearch -exact $out $n] < 0} {lappend out $n}
    }
    return $out
}

set nrows [llength $rownames]
set y -1.0
for {set k 0} {$k <= $nrows} {incr k} {
    set parts {}
    if {$k > 0} {
        set above [lindex $rownames [expr {$k - 1}]]
        lappend parts upper $sd($above)
        set y [expr {$base($above) - 0.8}]
    }
    if {$k < $nrows} {
        lappend parts lower $gates([lindex $rownames $k])
    }
    foreach {part terms} $parts {
        set nets [nets_of $terms]
        if {[info exists order($k,$part)]} {
            set first {}
            foreach net $order($k,$part) {
                if {[lsearch -exact $nets $net] >= 0} {lappend first $net}
            }
            set nets [concat $first [lsearch -all -inline -not -regexp $nets "^([join $first |])\$"]]
        }
        foreach net $nets {
            set tracky($k,$part,$net) $y
            lappend users($k,$part,$net) {}
            set y [expr {$y - $pitch}]
        }
    }
    set last [expr {$y + $pitch}]
    if {$k < $nrows} {
        set row [lindex $rownames $k]
        set top [expr {$last - 0.8}]
        if {$k > 0 && [info exists clearance($row)]} {
            set floor [expr {$base($above) - $clearance($row)}]
            if {$top > $floor} {set top $floor}
        }
        set base($row) [expr {$top - $height($row)}]
    }
}
set bottom [expr {$y - 1.0}]

# DEVICES, TAPS AND WELLS
foreach row $rownames {
    foreach item $placed($row) {
        if {[lindex $item 0] eq "mos"} {
            lassign $item - name cell x dx0 dy0 dx1 dy1 px0 py0 px1 py1 well gate
            box values 0 0 0 0
            getcell $cell child ${dx0}um ${dy0}um parent [snapped $x]um [snapped $base($row)]um
            set ox [expr {$x - $dx0}]
            set oy [expr {$base($row) - $dy0}]
            # one metal 1 bar over all the gate contacts
            rect m1 [expr {$ox + $px0 - 0.03}] [expr {$oy + $py0 - 0.03}] [expr {$ox + $px1 + 0.03}] [expr {$oy + $py1 + 0.03}]
            if {[string index $gate 0] eq "@"} {
                set near {}
                foreach other $placed($row) {
                    if {[lindex $other 0] ne "tap"} continue
                    set tx [lindex $other 2]
                    if {$near eq "" || abs($tx - $x) < abs($near - $x)} {set near $tx}
                }
                set a [expr {min($near, $ox + $px0 - 0.03)}]
                set b [expr {max($near + 0.29, $ox + $px1 + 0.03)}]
                rect m1 $a [expr {$oy + $py0 - 0.03}] $b [expr {$oy + $py1 + 0.03}]
                rect m1 [expr {$near + 0.03}] $base($row) [expr {$near + 0.26}] [expr {$oy + $py1 + 0.03}]
            }
            set bbox [list $x $base($row) [expr {$x + $dx1 - $dx0}] [expr {$base($row) + $dy1 - $dy0}]]
        } else {
            lassign $item - net x h well
            set y0 $base($row)
            set y1 [expr {$y0 + $h}]
            set cy0 [expr {$y0 + 0.12}]
            set cy1 [expr {$y1 - 0.12}]
            if {$cy1 - $cy0 < 0.17} {set cy1 [expr {$cy0 + 0.17}]}
            if {$well eq ""} {
                rect mvpsd $x $y0 [expr {$x + 0.29}] [expr {$cy1 + 0.12}]
                rect mvpsc [expr {$x + 0.06}] $cy0 [expr {$x + 0.23}] $cy1
            } else {
                rect mvnsd $x $y0 [expr {$x + 0.29}] [expr {$cy1 + 0.12}]
                rect mvnsc [expr {$x + 0.06}] $cy0 [expr {$x + 0.23}] $cy1
            }
            rect li [expr {$x + 0.06}] [expr {$cy0 - 0.08}] [expr {$x + 0.23}] [expr {$cy1 + 0.08}]
            rect mcon [expr {$x + 0.06}] $cy0 [expr {$x + 0.23}] $cy1
            rect m1 [expr {$x + 0.03}] [expr {$cy0 - 0.06}] [expr {$x + 0.26}] [expr {$cy1 + 0.06}]
            set bbox [list $x $y0 [expr {$x + 0.29}] [expr {$cy1 + 0.12}]]
        }
        if {$well ne ""} {
            if {[info exists wellbox($well)]} {
                lassign $wellbox($well) a b c d
                lassign $bbox e f g h
                set wellbox($well) [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
            } else {
                set wellbox($well) $bbox
            }
        }
    }
}
# a tap strip under every row but P3 keeps each diffusion within 15 um of a tap
foreach row $rownames {
    if {$row eq "P3"} continue
    set x0 0.0
    set x1 $xend($row)
    set y0 [expr {$base($row) - 0.86}]
    set y1 [expr {$base($row) - 0.45}]
    if {[string index $row 0] eq "P"} {
        rect mvnsd $x0 $y0 $x1 $y1
        rect mvnsc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
        lassign $wellbox(VHV) a b c d
        set wellbox(VHV) [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] $c $d]
    } else {
        rect mvpsd $x0 $y0 $x1 $y1
        rect mvpsc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    }
    rect li [expr {$x0 + 0.12}] [expr {$y0 + 0.04}] [expr {$x1 - 0.12}] [expr {$y1 - 0.04}]
    foreach item $placed($row) {
        if {[lindex $item 0] eq "tap"} {
            set x [lindex $item 2]
            rect li [expr {$x + 0.06}] [expr {$y0 + 0.04}] [expr {$x + 0.23}] [expr {$base($row) + 0.3}]
        }
    }
}
foreach well [array names wellbox] {
    lassign $wellbox($well) a b c d
    rect nwell [expr {$a - 0.6}] [expr {$b - 0.6}] [expr {$c + 0.6}] [expr {$d + 0.6}]
}

# STUBS
for {set k 0} {$k < $nrows} {incr k} {
    set row [lindex $rownames $k]
    foreach t $gates($row) {
        lassign $t net x top
        set ty $tracky($k,lower,$net)
        rect m1 [expr {$x - $stub / 2}] [expr {$base($row) + $top - 0.2}] [expr {$x + $stub / 2}] $ty
        via1 $x $ty
        lappend users($k,lower,$net) $x
        lappend stubx($k,lower,$net) $x
    }
    set below [expr {$k + 1}]
    foreach t $sd($row) {
        lassign $t net x
        set ty $tracky($below,upper,$net)
        rect m1 [expr {$x - $stub / 2}] $ty [expr {$x + $stub / 2}] [expr {$base($row) + 0.2}]
        via1 $x $ty
        lappend users($below,upper,$net) $x
        lappend stubx($below,upper,$net) $x
    }
}

# MIM CAPACITORS
# Both sit right of the mirror and its loads, with only metal 1 and 2 under them. Each bottom plate
# takes a metal 3 tab on its left edge, and each top plate leaves on metal 4 to the left; both drop
# to the nearest track of their net, which is extended to them.
set mimx [expr {max($width(P1), $width(P2)) + 3.0}]
proc mim {name top bottom size x ytop} {
    global tracky users stubx work defunits plates
    units {*}$defunits
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    load $cell
    units microns
    select top cell
    select area m3
    lassign [select bbox] mx0 my0 mx1 my1
    select top cell
    select area mimcap
    lassign [select bbox] cx0 cy0 cx1 cy1
    select clear
    load $work
    set ox [expr {$x - $mx0}]
    set oy [expr {$ytop - $my1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $ox]um [snapped $oy]um
    set plate [list [expr {$ox + $mx0}] [expr {$oy + $my0}] [expr {$ox + $mx1}] [expr {$oy + $my1}]]
    lappend plates $plate
    set left [lindex $plate 0]
    foreach {net kind} [list $bottom bottom $top top] {
        set best {}
        set reach -1e9
        foreach key [array names tracky *,$net] {
            set ty $tracky($key)
            if {$ty < [lindex $plate 1] + 1.0 || $ty > [lindex $plate 3] - 1.0} continue
            set far [lindex [lsort -real $stubx($key)] end]
            if {$far > $reach} {
                set best $key
                set reach $far
            }
        }
        if {$best eq ""} {error "no $net track under $name"}
        set ty $tracky($best)
        if {$kind eq "bottom"} {
            set vx [expr {$left - 0.6}]
            via2 $vx $ty
            rect m3 [expr {$vx - 0.24}] [expr {$ty - 0.24}] [expr {$left + 0.1}] [expr {$ty + 0.24}]
        } else {
            set vx [expr {$left - 1.5}]
            via2 $vx $ty
            via3 $vx $ty
            rect m4 [expr {$vx - 0.26}] [expr {$ty - 0.26}] [expr {$ox + $cx0 + 1.0}] [expr {$ty + 0.26}]
        }
        lappend users($best) $vx
    }
    return [lindex $plate 2]
}
set plates {}
set right [mim XCM F SN 26 $mimx -0.5]
set right [mim XCC2 GC VHV 22 [expr {$right + 3.0}] -0.5]

# SPINES
# A net that uses more than one channel, and every port, gets a metal 3 spine near the middle of
# its terminals; a spine moves sideways until it clears the others and the MIM plates.
foreach key [array names tracky] {
    set net [lindex [split $key ,] 2]
    lappend count($net) $key
}
set spines {}
foreach net [array names count] {
    if {[llength $count($net)] < 2 && [lsearch -exact $ports $net] < 0} continue
    set xs {}
    set ys {}
    foreach key $count($net) {
        lappend ys $tracky($key)
        foreach x $stubx($key) {lappend xs $x}
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set ylow [lindex $ys 0]
    if {[lsearch -exact $ports $net] >= 0} {set ylow $bottom}
    set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]] * 20.0) / 20.0}]
    lappend spines [list $net $want $ylow [lindex $ys end]]
}
set taken {}
foreach spine [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 3] - [lindex $a 2]) < ([lindex $b 3] - [lindex $b 2]) ? -1 : 1}}}} $spines] {
    lassign $spine net want ylow yhigh
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$want + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $spinepitch}]
        set free 1
        foreach t $taken {
            lassign $t tx ty0 ty1
            if {abs($tx - $x) < $spinepitch && $ylow < $ty1 + 1.0 && $yhigh > $ty0 - 1.0} {set free 0; break}
        }
        foreach plate $plates {
            lassign $plate a b c d
            if {$x > $a - 2.5 && $x < $c + 1.0 && $ylow < $d + 1.0 && $yhigh > $b - 1.0} {set free 0; break}
        }
        if {$free} break
    }
    if {!$free} {error "no room for the spine of $net"}
    set spinex($net) $x
    lappend taken [list $x $ylow $yhigh]
    rect m3 [expr {$x - $spinewidth / 2}] $ylow [expr {$x + $spinewidth / 2}] $yhigh
    set ys {}
    foreach key $count($net) {lappend ys $tracky($key)}
    fill m3 $x [lsort -real $ys] vertical
}

# TRACKS
foreach key [array names tracky] {
    set net [lindex [split $key ,] 2]
    set xs [lsearch -all -inline -not -exact $users($key) {}]
    if {[info exists spinex($net)]} {
        lappend xs $spinex($net)
        via2 $spinex($net) $tracky($key)
    }
    if {[llength $xs] < 2} {
        error "net $net has a single terminal in $key"
    }
    set xs [lsort -real $xs]
    set ty $tracky($key)
    rect m2 [expr {[lindex $xs 0] - 0.24}] [expr {$ty - $track / 2}] [expr {[lindex $xs end] + 0.24}] [expr {$ty + $track / 2}]
    fill m2 $ty $xs horizontal
}

# FLATTEN AND PORTS
# Ports are the ends of their spines at the bottom edge, in the schematic's order
flatten mintrip_sense
load mintrip_sense
units microns
set index 1
foreach net $ports {
    set x $spinex($net)
    rect m3 [expr {$x - $spinewidth / 2}] $bottom [expr {$x + $spinewidth / 2}] [expr {$bottom + 0.6}]
    label $net c m3
    port make $index
    incr index
}
select top cell
puts "CELL BOX [box values]"
gds write build/layout/mintrip_sense.gds
quit -noprompt

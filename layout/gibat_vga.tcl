# gibat_vga drawn from the kit's device generators; writes build/gds/gibat_vga.gds
drc off
cellname create gibat_vga
load gibat_vga

proc f {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
proc mcon {x y} {
    r li [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    r m1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc via1 {x y} {
    r m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    r m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    r m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc place {cell x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    getcell $cell child 0 0
}
proc lbl {name layer x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    label $name c $layer
}

# devices: schematic sizes, 2 um fingers
set NG [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 4 guard 0 viagate 0]
# steering pair: metal 1 on the top third of the middle (drain) stripe and the
# bottom third of the outer (x) stripes only. Full stripes coupled x to op by
# 0.66 fF a device and fed the off units' signal to the tank (code 2 at 3.1 deg
# from code 15 at tt, extracted; 2.4 deg so)
set NS [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 2 guard 0 viagate 0 viasrc -30 viadrn +30]
set N1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 viagate 0]
set N2 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 viagate 0]
set P1 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 viagate 0]
set P2 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 2 guard 0 viagate 0]
set CM [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 40 l 40]
set RB [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 9]

# tracks, bottom to top: vdd bus (m2 and m3, 2 um: 6.5 mA dumped at code 0,
# ff_hot), op and on between two vdd lines (mirror-equal neighbours), gate drive.
# op and on on m3 alone, 0.6 um (4.1 mA; 3.25 mA each at ff_hot): with m2 as well
# they carried 57 fF each against 41
set VB1 5.0
set VB2 7.0
set WO 0.3
set G1 1.6
set G2 1.2
set yop [expr {$VB2+$G2+$WO}]
set yon [expr {$yop+2*$WO+$G1}]
set yvh [expr {$yon+$WO+$G2+0.2}]
set trk [list vdd [expr {($VB1+$VB2)/2}] op $yop on $yon vdh $yvh]
set yt [expr {$yvh+1.0}]
foreach t {s3 sb3 s2 sb2 s1 sb1 s0 sb0} {lappend trk $t $yt; set yt [expr {$yt+0.8}]}
proc ty {name} { return [dict get $::trk $name] }
# gate tracks 1.2 um apart (0.4 um gave 13.7 fF between gp and gn). The upper one
# couples more to every x node (the x bar is above it), so they cross over once,
# beside the replica: west of XX gp runs low and gn high, east of it the reverse,
# and each bit's p halves see gp as near and as far as its n halves see gn
set YLO -0.8
set YHI 0.8
# vss bus: m1, m2 and m3 under the gm row
set SB1 -6.1
set SB2 -2.1

# array: 35 half units at 4 um, the bias block's replica half in the middle (XC);
# bit at distance d from it. Each bit's halves sit at +/-d and p and n swap sides
# past the centre, so every bit's p and n centroids are the replica's (bit 0: +/-4 um)
set bitof {0 3 2 3 1 3 2 3 D}
set XC 68.0
set XX [expr {$XC-1.85}]
set XL -2.0
set XR [expr {2*$XC+2.0}]

proc via1v {x y1 y2} {
    r m1 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
    r m2 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
    r via1 [expr {$x-0.13}] [expr {$y1+0.03}] [expr {$x+0.13}] [expr {$y2-0.03}]
}

proc via2v {x y1 y2} {
    r m2 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    r m3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    r via2 [expr {$x-0.14}] [expr {$y1+0.06}] [expr {$x+0.14}] [expr {$y2-0.06}]
}

# a half's gate track
proc ygate {x side} {
    if {($side eq "p") == ($x < $::XX)} {return $::YLO} else {return $::YHI}
}

proc half {x side bit} {
    global NG NS YLO YHI SB2 VB1 VB2 WO
    place $NG $x 0
    place $NS [expr {$x-0.8}] 3.2
    place $NS [expr {$x+0.8}] 3.2
    # gm gate: li bars top and bottom, joined at the right
    r li [expr {$x-0.405}] 1.19 [expr {$x+1.575}] 1.36
    r li [expr {$x-0.885}] -1.36 [expr {$x+1.575}] -1.19
    r li [expr {$x+1.245}] -1.36 [expr {$x+1.575}] 1.36
    # steering gates: joined at the outer sides
    set xs [expr {$x-0.8}]
    r li [expr {$xs-1.1}] 4.39 [expr {$xs+0.405}] 4.56
    r li [expr {$xs-1.1}] 1.84 [expr {$xs-0.075}] 2.01
    r li [expr {$xs-1.1}] 1.84 [expr {$xs-0.77}] 4.56
    set xd [expr {$x+0.8}]
    r li [expr {$xd+0.075}] 4.39 [expr {$xd+1.1}] 4.56
    r li [expr {$xd-0.405}] 1.84 [expr {$xd+1.1}] 2.01
    r li [expr {$xd+0.77}] 1.84 [expr {$xd+1.1}] 4.56
    # gm sources strapped into the vss bus
    foreach dx {-0.96 0 0.96} {
        r m1 [expr {$x+$dx-0.115}] [expr {$SB2-0.5}] [expr {$x+$dx+0.115}] -0.9
    }
    # x node: gm drains and steering sources on one bar
    foreach dx {-0.48 0.48} {
        r m1 [expr {$x+$dx-0.115}] 0.9 [expr {$x+$dx+0.115}] 1.5
    }
    foreach dx {-1.28 -0.32 0.32 1.28} {
        r m1 [expr {$x+$dx-0.115}] 1.7 [expr {$x+$dx+0.115}] 2.3
    }
    r m1 [expr {$x-1.395}] 1.45 [expr {$x+1.395}] 1.75
    # gate straps
    mcon [expr {$x+1.41}] 0.75
    mcon [expr {$xs-0.935}] 3.2
    mcon [expr {$xd+0.935}] 3.2
    if {$side eq "D"} {
        # dummy: every terminal to vss, through the x bar and the gm gate strap
        r m1 [expr {$x+1.25}] [expr {$SB2-0.5}] [expr {$x+1.57}] 1.75
        r m1 [expr {$x+1.25}] 1.45 [expr {$x+1.895}] 1.75
        r m1 [expr {$xs-1.095}] 3.0 [expr {$xs-0.775}] 4.9
        r m1 [expr {$xd+0.775}] 1.45 [expr {$xd+1.095}] 4.9
        r m1 [expr {$xs-0.115}] 4.0 [expr {$xs+0.115}] 4.9
        r m1 [expr {$xd-0.115}] 4.0 [expr {$xd+0.115}] 4.9
        r m1 [expr {$xs-1.095}] 4.6 [expr {$xd+1.095}] 4.9
        return
    }
    r m1 [expr {$x+1.25}] -0.95 [expr {$x+1.57}] 0.95
    if {$side eq "R"} {
        # replica: gm gate on vbn (m3 from below, between the gate tracks); the
        # signal steering gate at vdd, its drain up to the rd track; the dump
        # device off, gate on its source, drain on the vdd bus as in a unit
        set ym [expr {($YLO+$YHI)/2}]
        via1 [expr {$x+1.41}] $ym
        via2 [expr {$x+1.41}] $ym
        r m1 [expr {$xs-1.095}] 3.0 [expr {$xs-0.775}] [expr {$VB2-0.15}]
        via1v [expr {$xs-0.935}] [expr {$VB1+0.15}] [expr {$VB2-0.15}]
        # rd: straight up across the tracks (0.06 fF each; along sb0 it took 5.6 fF)
        set yr [expr {[ty sb0]+0.8}]
        r m1 [expr {$xs-0.115}] 4.0 [expr {$xs+0.115}] [expr {$yr+0.16}]
        via1 $xs $yr
        r m2 [expr {$xs-0.16}] $yr [expr {$xs+0.16}] [expr {$yr+1.6}]
        lbl rd m2 $xs [expr {$yr+1.4}]
        r m1 [expr {$x+1.25}] 1.45 [expr {$x+1.895}] 1.75
        r m1 [expr {$xd+0.775}] 1.45 [expr {$xd+1.095}] 3.4
        r m1 [expr {$xd-0.115}] 4.0 [expr {$xd+0.115}] [expr {$VB2-0.15}]
        via1v $xd [expr {$VB1+0.15}] [expr {$VB2-0.15}]
        return
    }
    via1 [expr {$x+1.41}] [ygate $x $side]
    set ts [ty s$bit]
    set tb [ty sb$bit]
    r m1 [expr {$xs-1.095}] 3.0 [expr {$xs-0.775}] [expr {$ts+0.2}]
    via1 [expr {$xs-0.935}] $ts
    r m1 [expr {$xd+0.775}] 3.0 [expr {$xd+1.095}] [expr {$tb+0.2}]
    via1 [expr {$xd+0.935}] $tb
    # outputs: op and on straps both reach the on track, for equal loads
    set yn [ty on]
    r m1 [expr {$xs-0.115}] 4.0 [expr {$xs+0.115}] [expr {$yn+$WO-0.02}]
    if {$side eq "p"} {set yo [ty op]} else {set yo $yn}
    via1v $xs [expr {$yo-0.32}] [expr {$yo+0.32}]
    via2v $xs [expr {$yo-0.32}] [expr {$yo+0.32}]
    # dump: two cuts into the vdd bus
    r m1 [expr {$xd-0.115}] 4.0 [expr {$xd+0.115}] [expr {$VB2-0.15}]
    via1v $xd [expr {$VB1+0.15}] [expr {$VB2-0.15}]
}

for {set h 0} {$h <= 34} {incr h} {
    set x [expr {4.0*$h}]
    set m [expr {min($h, 34-$h)}]
    set bit [lindex $bitof [expr {8-$m/2}]]
    if {$h == 17} {
        half $x R R
    } elseif {$bit eq "D"} {
        half $x D D
    } elseif {$h == 18} {
        half $x n 0
    } elseif {$m % 2 == 0} {
        half $x p $bit
    } else {
        half $x n $bit
    }
}

# steering drivers: two inverters between vlo and vdd, left of the array
set XD0 -25.6
proc driver {x bit} {
    global N1 N2 P1 P2
    place $N1 [expr {$x-1.0}] 0
    place $N2 [expr {$x+1.0}] 0
    place $P1 [expr {$x-1.0}] 3.6
    place $P2 [expr {$x+1.0}] 3.6
    # input: MN1 and MP1 gates, out to the west on li, then m2 down to the pin
    r li [expr {$x-1.165}] 0.69 [expr {$x-0.835}] 2.365
    r li [expr {$x-2.05}] 1.38 [expr {$x-1.0}] 1.62
    mcon [expr {$x-1.9}] 1.5
    via1 [expr {$x-1.9}] 1.5
    r m2 [expr {$x-2.06}] -3.6 [expr {$x-1.74}] 1.66
    lbl g$bit m2 [expr {$x-1.9}] -3.4
    # sb: first inverter's drains, second inverter's gates
    r m1 [expr {$x-0.895}] 0.4 [expr {$x-0.665}] 2.7
    r m1 [expr {$x-0.895}] 1.65 [expr {$x+0.645}] 1.95
    mcon [expr {$x+0.5}] 1.8
    r li [expr {$x+0.355}] 1.655 [expr {$x+1.165}] 1.945
    r li [expr {$x+0.835}] 1.19 [expr {$x+1.165}] 2.365
    r li [expr {$x+1.075}] 4.835 [expr {$x+2.1}] 5.005
    r li [expr {$x+0.595}] 2.195 [expr {$x+2.1}] 2.365
    r li [expr {$x+1.77}] 2.195 [expr {$x+2.1}] 5.005
    # s: second inverter's drains
    r m1 [expr {$x+1.105}] 0.9 [expr {$x+1.335}] 2.46
    r m1 [expr {$x+0.885}] 2.3 [expr {$x+1.335}] 2.46
    r m1 [expr {$x+0.885}] 2.3 [expr {$x+1.115}] 2.7
    # sources: vlo below, vdd above (bus and n-well tap)
    r m1 [expr {$x-1.335}] -1.45 [expr {$x-1.105}] -0.4
    r m1 [expr {$x+0.665}] -1.45 [expr {$x+0.895}] -0.9
    set tv [ty vdd]
    foreach dx {-1.22 0.52 1.48} {
        r m1 [expr {$x+$dx-0.115}] 4.5 [expr {$x+$dx+0.115}] [expr {$tv+0.2}]
        via1 [expr {$x+$dx}] $tv
        mcon [expr {$x+$dx}] 5.45
    }
    # outputs up to the bit's tracks
    set ts [ty s$bit]
    set tb [ty sb$bit]
    r m1 [expr {$x+0.885}] 4.5 [expr {$x+1.115}] [expr {$ts+0.2}]
    via1 [expr {$x+1.0}] $ts
    r m1 [expr {$x-0.895}] 4.5 [expr {$x-0.665}] [expr {$tb+0.2}]
    via1 [expr {$x-0.78}] $tb
}
foreach j {0 1 2 3} {
    driver [expr {-9.4 - 4.6*$j}] [expr {3 - $j}]
}
# driver wells and rails
r nwell -25.4 1.9 -6.8 5.95
r nsd -25.1 5.2 -7.1 5.7
r nsc -25.0 5.36 -7.2 5.54
r li -25.0 5.28 -7.2 5.62
r m1 -25.6 -1.8 -6.9 -1.4

# substrate taps: p+ tap, li and m1; the contacts of the sides stop short of
# the top and bottom rows
proc taph {y x1 x2} {
    r psd $x1 [expr {$y-0.35}] $x2 [expr {$y+0.35}]
    r li [expr {$x1+0.1}] [expr {$y-0.25}] [expr {$x2-0.1}] [expr {$y+0.25}]
    for {set x [expr {$x1+0.2}]} {$x < $x2-0.9} {set x [expr {$x+4.0}]} {
        r psc $x [expr {$y-0.09}] [expr {$x+0.6}] [expr {$y+0.09}]
        r mcon $x [expr {$y-0.085}] [expr {$x+0.6}] [expr {$y+0.085}]
    }
    r m1 $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
}
proc tapv {x y1 y2} {
    r psd [expr {$x-0.35}] $y1 [expr {$x+0.35}] $y2
    r li [expr {$x-0.25}] [expr {$y1+0.1}] [expr {$x+0.25}] [expr {$y2-0.1}]
    for {set y [expr {$y1+0.8}]} {$y < $y2-1.4} {set y [expr {$y+4.0}]} {
        r psc [expr {$x-0.09}] $y [expr {$x+0.09}] [expr {$y+0.6}]
        r mcon [expr {$x-0.085}] $y [expr {$x+0.085}] [expr {$y+0.6}]
    }
    r m1 [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2
}
# guard rings: one round the drivers, one round the array; both tap lines
# stand between them
set RB1 -2.35
set RB2 [expr {[ty sb0]+1.65}]
set RXL -26.65
set RXD -5.65
set RXA -4.35
set RXR [expr {$XR+3.25}]
taph $RB1 [expr {$RXL-0.35}] [expr {$RXR+0.35}]
taph $RB2 [expr {$RXL-0.35}] [expr {$RXR+0.35}]
foreach xr [list $RXL $RXD $RXA $RXR] { tapv $xr [expr {$RB1-0.35}] [expr {$RB2+0.35}] }

# vss bus under the array: m1, m2 and m3, m3 open where the gate feeds cross.
# Vias in short patches: Magic's resistance extraction lumps one via area at one
# point, so one long via area left the bus on m1 alone
proc vias {layer x1 x2 y1 y2} {
    for {set x [expr {$x1+0.2}]} {$x < $x2-0.9} {set x [expr {$x+2.0}]} {
        r $layer $x $y1 [expr {$x+0.8}] $y2
    }
}
set BX1 [expr {$RXA-0.35}]
set BX2 [expr {$RXR+0.35}]
# m1 under 3 um: wider m1 needs 0.28 um to the straps (met1.3a)
set SM1 [expr {$SB2-2.8}]
r m1 $BX1 $SM1 $BX2 $SB2
r m2 $BX1 $SB1 $BX2 $SB2
vias via1 $BX1 $BX2 [expr {$SM1+0.2}] [expr {$SB2-0.8}]
set xm $BX1
# m3 open at the gate feeds and at vbn's
foreach xg [list [expr {$XC-28}] [expr {$XC-5}] $XC [expr {$XC+5}] [expr {$XC+28}]] {
    r m3 $xm $SB1 [expr {$xg-0.8}] $SB2
    vias via2 $xm [expr {$xg-0.8}] [expr {$SB1+0.2}] [expr {$SB2-0.2}]
    set xm [expr {$xg+0.8}]
}
r m3 $xm $SB1 $BX2 $SB2
vias via2 $xm $BX2 [expr {$SB1+0.2}] [expr {$SB2-0.2}]
# the first label is the extracted port: the centre
lbl vss m1 $XC [expr {($SM1+$SB2)/2}]
lbl vss m1 $BX1 [expr {($SM1+$SB2)/2}]
lbl vss m1 $BX2 [expr {($SM1+$SB2)/2}]

# tracks
set XT1 [expr {$XL-0.5}]
set XT2 [expr {$XR+1.5}]
foreach {t y} $trk {
    if {$t eq "vdd" || $t eq "op" || $t eq "on" || $t eq "vdh"} continue
    r m2 $XD0 [expr {$y-0.2}] $XT2 [expr {$y+0.2}]
}
# gate tracks and their crossover: gn on m2 down at XX, gp over it on m3
r m2 $XT1 [expr {$YLO-0.2}] [expr {$XX-0.35}] [expr {$YLO+0.2}]
r m2 [expr {$XX+0.65}] [expr {$YHI-0.2}] $XT2 [expr {$YHI+0.2}]
r m2 $XT1 [expr {$YHI-0.2}] [expr {$XX+0.2}] [expr {$YHI+0.2}]
r m2 [expr {$XX-0.2}] [expr {$YLO-0.2}] [expr {$XX+0.2}] [expr {$YHI+0.2}]
r m2 [expr {$XX-0.2}] [expr {$YLO-0.2}] $XT2 [expr {$YLO+0.2}]
via2 [expr {$XX-0.55}] $YLO
via2 [expr {$XX+0.85}] $YHI
r m3 [expr {$XX-0.75}] [expr {$YLO-0.2}] [expr {$XX-0.35}] [expr {$YHI+0.2}]
r m3 [expr {$XX-0.75}] [expr {$YHI-0.2}] [expr {$XX+1.05}] [expr {$YHI+0.2}]
# vdd bus, and its line above on, joined at both ends outside op and on
set XV1 [expr {$RXA+0.95}]
set XV2 [expr {$RXR-0.95}]
r m2 $XD0 $VB1 $XV2 $VB2
r m3 $XD0 $VB1 $XV2 $VB2
vias via2 $XD0 $XV2 [expr {$VB1+0.2}] [expr {$VB2-0.2}]
set yh [ty vdh]
r m2 [expr {$XV1-0.2}] [expr {$yh-0.2}] [expr {$XV2+0.2}] [expr {$yh+0.2}]
r m3 [expr {$XV1-0.2}] [expr {$yh-0.2}] [expr {$XV2+0.2}] [expr {$yh+0.2}]
vias via2 $XV1 $XV2 [expr {$yh-0.14}] [expr {$yh+0.14}]
foreach xv [list $XV1 $XV2] {
    r m1 [expr {$xv-0.2}] $VB1 [expr {$xv+0.2}] [expr {$yh+0.2}]
    via1v $xv [expr {$VB1+0.15}] [expr {$VB2-0.15}]
    via1 $xv $yh
}
# op and on
foreach t {op on} {
    set y [ty $t]
    r m3 $XT1 [expr {$y-$WO}] $XT2 [expr {$y+$WO}]
}
lbl vdd m2 $XC [ty vdd]
lbl vdd m2 [expr {$XD0+0.5}] [ty vdd]
lbl vdd m2 [expr {$XV2-0.5}] [ty vdd]
lbl op m3 [expr {$XR+1.0}] [ty op]
lbl on m3 [expr {$XR+1.0}] [ty on]
lbl vlo m1 [expr {$XD0+0.4}] -1.6

# coupling MIMs under the bus, mirrored about the array's centre; top plate = ap, an
set YC -27.6
set XM1 [expr {$XC-28}]
set XM2 [expr {$XC+28}]
place $CM $XM1 $YC
place $CM $XM2 $YC
foreach {x y} [list $XM1 $YLO $XM2 $YLO] {
    via2 $x $y
    r m3 [expr {$x-0.2}] [expr {$YC+19.0}] [expr {$x+0.2}] $y
}
foreach {x n} [list $XM1 ap $XM2 an] {
    r m4 [expr {$x-1.0}] [expr {$YC-1.0}] [expr {$x+1.0}] [expr {$YC+1.0}]
    lbl $n m4 $x $YC
}

# gate-bias resistors between the MIMs: top to gp/gn, bottom to vbn
set YR -17.5
foreach {x y} [list [expr {$XC-5}] $YLO [expr {$XC+5}] $YLO] {
    place $RB $x $YR
    via1 $x [expr {$YR+5.5}]
    via2 $x [expr {$YR+5.5}]
    r m3 [expr {$x-0.2}] [expr {$YR+5.5}] [expr {$x+0.2}] $y
    via2 $x $y
    r m1 [expr {$x-0.125}] [expr {$YR-7.6}] [expr {$x+0.125}] [expr {$YR-5.0}]
}
r m1 [expr {$XC-5.2}] [expr {$YR-7.8}] [expr {$XC+5.2}] [expr {$YR-7.4}]
lbl vbn m1 $XC [expr {$YR-7.6}]
# vbn up to the replica's gm gate: m3 through the bus's opening on the centre line,
# then across under the gate tracks
set YJ -1.5
via1 $XC [expr {$YR-7.6}]
via2 $XC [expr {$YR-7.6}]
r m3 [expr {$XC-0.2}] [expr {$YR-7.6}] [expr {$XC+0.2}] [expr {$YJ+0.2}]
r m3 [expr {$XC-0.2}] [expr {$YJ-0.2}] [expr {$XC+1.61}] [expr {$YJ+0.2}]
r m3 [expr {$XC+1.21}] [expr {$YJ-0.2}] [expr {$XC+1.61}] [expr {($YLO+$YHI)/2}]

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/gds
gds write build/gds/gibat_vga.gds
quit -noprompt

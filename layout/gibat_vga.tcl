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

# tracks: m2, 0.4 um, above the steering row; op and on 0.8 um clear of their
# neighbours (side coupling adds to the tank)
set trk {vdd 5.2 op 6.4 on 7.6 vss 8.8 s3 9.6 sb3 10.4 s2 11.2 sb2 12.0 s1 12.8 sb1 13.6 s0 14.4 sb0 15.2}
proc ty {name} { return [dict get $::trk $name] }
set YGP -0.55
set YGN 0.25

# array: 17 positions of two half units (p, n) at 4 um; bit at distance d from the
# centre position. Each bit's pairs sit at +/-d and p and n swap sides past the
# centre, so every bit's p and n centroids are the array's centre (bit 0: +/-2 um)
set bitof {0 3 2 3 1 3 2 3 D}
set XL -2.0
set XR 134.0

proc half {x side bit} {
    global NG NS YGP YGN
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
    # gm sources to the vss rail
    foreach dx {-0.96 0 0.96} {
        r m1 [expr {$x+$dx-0.115}] -2.15 [expr {$x+$dx+0.115}] -0.9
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
        # dummy: every terminal to vss
        r m1 [expr {$x+1.25}] -2.15 [expr {$x+1.57}] 1.75
        r m1 [expr {$x+1.25}] 1.45 [expr {$x+1.895}] 1.75
        set top [ty vss]
        r m1 [expr {$xs-1.095}] 3.0 [expr {$xs-0.775}] [expr {$top+0.2}]
        r m1 [expr {$xd+0.775}] 1.45 [expr {$xd+1.095}] [expr {$top+0.2}]
        r m1 [expr {$xs-0.115}] 4.0 [expr {$xs+0.115}] [expr {$top+0.2}]
        r m1 [expr {$xd-0.115}] 4.0 [expr {$xd+0.115}] [expr {$top+0.2}]
        foreach xv [list [expr {$xs-0.935}] [expr {$xd+0.935}] $xs $xd] { via1 $xv $top }
        return
    }
    r m1 [expr {$x+1.25}] -0.95 [expr {$x+1.57}] 0.95
    if {$side eq "p"} {via1 [expr {$x+1.41}] $YGP} else {via1 [expr {$x+1.41}] $YGN}
    set ts [ty s$bit]
    set tb [ty sb$bit]
    r m1 [expr {$xs-1.095}] 3.0 [expr {$xs-0.775}] [expr {$ts+0.2}]
    via1 [expr {$xs-0.935}] $ts
    r m1 [expr {$xd+0.775}] 3.0 [expr {$xd+1.095}] [expr {$tb+0.2}]
    via1 [expr {$xd+0.935}] $tb
    # outputs: op and on straps both reach the on track, for equal loads
    r m1 [expr {$xs-0.115}] 4.0 [expr {$xs+0.115}] [expr {[ty on]+0.2}]
    if {$side eq "p"} {via1 $xs [ty op]} else {via1 $xs [ty on]}
    r m1 [expr {$xd-0.115}] 4.0 [expr {$xd+0.115}] [expr {[ty vdd]+0.2}]
    via1 $xd [ty vdd]
}

for {set p 0} {$p <= 16} {incr p} {
    set bit [lindex $bitof [expr {abs($p-8)}]]
    set xa [expr {8.0*$p}]
    set xb [expr {8.0*$p+4.0}]
    if {$bit eq "D"} {
        half $xa D D
        half $xb D D
    } elseif {$p <= 8} {
        half $xa p $bit
        half $xb n $bit
    } else {
        half $xa n $bit
        half $xb p $bit
    }
}

# steering drivers: two inverters between vlo and vdd, left of the array
set XD0 -23.2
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
    # sources: vlo below, vdd above (track and n-well tap)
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
    driver [expr {-7.0 - 4.6*$j}] [expr {3 - $j}]
}
# driver wells and rails
r nwell -23.0 1.9 -4.4 5.95
r nsd -22.7 5.2 -4.7 5.7
r nsc -22.6 5.36 -4.8 5.54
r li -22.6 5.28 -4.8 5.62
r m1 -23.2 -1.8 -4.5 -1.4
lbl vlo m1 -22.8 -1.6

# substrate tap and vss rail under the whole row
r psd $XD0 -2.7 [expr {$XR+1.5}] -2.0
r psc [expr {$XD0+0.15}] -2.44 [expr {$XR+1.35}] -2.26
r li [expr {$XD0+0.1}] -2.6 [expr {$XR+1.4}] -2.1
r mcon [expr {$XD0+0.2}] -2.435 [expr {$XR+1.3}] -2.265
r m1 $XD0 -2.6 [expr {$XR+1.5}] -2.1
lbl vss m1 [expr {$XR+1.0}] -2.35

# tracks
foreach {t y} $trk {
    if {[string match s* $t] || $t eq "vdd"} {set x1 $XD0} else {set x1 [expr {$XL-0.5}]}
    r m2 $x1 [expr {$y-0.2}] [expr {$XR+1.5}] [expr {$y+0.2}]
}
foreach y [list $YGP $YGN] {
    r m2 [expr {$XL-0.5}] [expr {$y-0.2}] [expr {$XR+1.5}] [expr {$y+0.2}]
}
lbl op m2 [expr {$XR+1.0}] [ty op]
lbl on m2 [expr {$XR+1.0}] [ty on]
lbl vdd m2 [expr {$XD0+0.5}] [ty vdd]

# coupling MIMs under the array, mirrored about its centre; top plate = ap, an
set YC -24.2
place $CM 38.0 $YC
place $CM 94.0 $YC
foreach {x y} [list 38.0 $YGP 94.0 $YGN] {
    via2 $x $y
    r m3 [expr {$x-0.2}] [expr {$YC+19.0}] [expr {$x+0.2}] $y
}
foreach {x n} {38.0 ap 94.0 an} {
    r m4 [expr {$x-1.0}] [expr {$YC-1.0}] [expr {$x+1.0}] [expr {$YC+1.0}]
    lbl $n m4 $x $YC
}

# gate-bias resistors between the MIMs: top to gp/gn, bottom to vbn
set YR -14.0
foreach {x y} [list 63.0 $YGP 69.0 $YGN] {
    place $RB $x $YR
    via1 $x [expr {$YR+5.5}]
    via2 $x [expr {$YR+5.5}]
    r m3 [expr {$x-0.2}] [expr {$YR+5.5}] [expr {$x+0.2}] $y
    via2 $x $y
    r m1 [expr {$x-0.125}] [expr {$YR-7.6}] [expr {$x+0.125}] [expr {$YR-5.0}]
}
r m1 62.8 [expr {$YR-7.8}] 69.2 [expr {$YR-7.4}]
lbl vbn m1 66.0 [expr {$YR-7.6}]

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
file mkdir build/gds
gds write build/gds/gibat_vga.gds
quit -noprompt

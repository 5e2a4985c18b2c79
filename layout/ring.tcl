# ring.tcl: the ring (three delay_cell stages, their band segments, the segment gate switches and
# the wiring between them) drawn in Magic with the kit's device generators (sky130::*_draw), placed
# in rows and wired by hand below. Run in batch from build/layout/ (`make layout`): writes ring.gds
# in the current folder and quits.
#
# Floor plan. The cells x1, x2, x3 stand side by side over one WELL n-well that holds every load of
# the ring, with a p+ guard ring around it. A cell is seven columns, one a segment (base of 15 units,
# then b0..b5 of 1..32 units), and sixteen rows of devices, top to bottom:
#   R1, R2   input pair MPB, two rows of one finger a unit (gate INN)
#   R3       drain switches MDB (OUTP)
#   R4, R5   bias loads MLB and diode loads MLD of OUTP, around the OUTP strap   (WELL)
#   R6, R7   diode loads MLD and bias loads MLB of OUTN, around the OUTN strap   (WELL)
#   R8       drain switches MDA (OUTN)
#   R9, R10  input pair MPA (gate INP)
#   R11      tail switch MTS           R12, R13  tail MT, two rows
#   R14      band inverter nfet, gate switch MGN
#   R15      load switch MSW, gate pull-up MGP   (VRING well)
#   R16      band inverter pfet   (VDD well)
# The P side (R1 to R5) and the N side (R6 to R10) mirror each other about the middle of the well,
# so that the stage nodes are drawn alike. A segment of m units is one generator device of m fingers
# a row, which Magic extracts as m equal devices on the same nets.
# Wiring. Source/drain strips (metal1) run straight to a metal2 track in the channel above or below
# their row; gates are joined by local-interconnect bars and leave at the device's side. In a channel
# the tracks that serve the row above lie above those that serve the row below. A column's own nets
# are joined across channels by metal3 links at fixed slots; the stage nodes cross between cells on
# metal3 in the gaps, and the wrap from x3 back to x1 runs on metal4 over x2.
# Units: Magic internal units of 5 nm (magscale 1 2).

snap internal
set topcell ring

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# vias to metal2 are kept per track and drawn at the end (drawvias): pads closer than the metal
# spacing are bridged and a via1 within 0.45 um of the previous one is left out, so that strips
# of two rows with different finger pitches can land on one track
proc v1 {x y} { lappend ::pads1($y) $x }
proc v2 {x y} {
    lappend ::pads2($y) $x
    rect m3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
proc drawvias {} {
    foreach y [array names ::pads1] {
        set last -1000000
        set prev {}
        foreach x [lsort -integer -unique $::pads1($y)] {
            rect m1 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
            if {$prev ne {} && $x - $prev < 100} { rect m1 $prev [expr {$y-32}] $x [expr {$y+32}] }
            if {$x - $last >= 90} {
                rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
                set last $x
            }
            set prev $x
        }
    }
    foreach y [lsort -unique [concat [array names ::pads1] [array names ::pads2]]] {
        set iv {}
        if {[info exists ::pads1($y)]} { foreach x $::pads1($y) { lappend iv [list [expr {$x-32}] [expr {$x+32}] 32] } }
        if {[info exists ::pads2($y)]} { foreach x $::pads2($y) { lappend iv [list [expr {$x-37}] [expr {$x+37}] 37] } }
        set prev {}
        foreach i [lsort -integer -index 0 $iv] {
            lassign $i a b h
            rect m2 $a [expr {$y-$h}] $b [expr {$y+$h}]
            if {$prev ne {}} {
                lassign $prev pa pb ph
                if {$a > $pb && $a - $pb < 40} { rect m2 $pb [expr {$y-32}] $a [expr {$y+32}] }
            }
            if {$prev eq {} || $b > [lindex $prev 1]} { set prev $i }
        }
    }
}
proc v3 {x y} {
    rect m3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect m4 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}
proc lic {x y} {
    rect li [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    rect m1 [expr {$x-23}] [expr {$y-29}] [expr {$x+23}] [expr {$y+29}]
    rect mcon [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
}
proc track {y x1 x2} { rect m2 $x1 [expr {$y-16}] $x2 [expr {$y+16}] }
# a metal3 link at x through the tracks at ys, with a via on each
proc link {x ys} {
    set ys [lsort -integer $ys]
    rect m3 [expr {$x-33}] [expr {[lindex $ys 0]-33}] [expr {$x+33}] [expr {[lindex $ys end]+33}]
    foreach y $ys { v2 $x $y }
}

# one Magic cell for each (type, w, l, nf), drawn by sky130::TYPE_draw with gate contacts at both
# ends on local interconnect only, source/drain contacts up to metal1, no guard ring
proc mkdev {type w l nf} {
    global topcell made
    set name "[string map {sky130_fd_pr__ {}} $type]_w[string map {. p} $w]_l[string map {. p} $l]_nf$nf"
    if {![info exists made($name)]} {
        set made($name) 1
        load $name
        set p [dict merge [sky130::${type}_defaults] [dict create w $w l $l nf $nf m 1 guard 0 \
            topc 1 botc 1 viasrc 100 viadrn 100 viagate 0 full_metal 0]]
        sky130::${type}_draw $p
        load $topcell
    }
    return $name
}
# finger pitch of the generator's devices (shared diffusion, one contact between gates)
proc pitch {l} { return [expr {max(96, round($l*200) + 58)}] }

# dev: place a device centred at (x, y) and wire it.
#   even, odd: {ydest} the track of the strips with even / odd index, or {} for none
#   gate: {ydest} the track where the gate leaves, or {} (bars only)
#   side: l or r, the side where the gate leaves
proc dev {type w l nf x y side even odd gate} {
    set name [mkdev $type $w $l $nf]
    box values $x $y $x $y
    getcell $name child 0 0 parent $x $y
    set p [pitch $l]
    set hw [expr {round($w*100)}]
    set g [expr {[string match *pfet* $type] ? 64 : 55}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + round(($k - $nf/2.0)*$p)}]
        set dest [expr {$k % 2 ? $odd : $even}]
        if {$dest ne {}} {
            rect m1 [expr {$xs-23}] $y [expr {$xs+23}] $dest
            v1 $xs $dest
        }
    }
    # gate pads: top and bottom alternate below 0.26 um with several fingers, else at both ends
    set yt [expr {$y + $hw + $g}]
    set yb [expr {$y - $hw - $g}]
    set hp [expr {$l < 0.26 ? 33 : 50}]
    set xc [expr {$side eq "l" ? $x - round($nf/2.0*$p) - 100 : $x + round($nf/2.0*$p) + 100}]
    set tl {}; set bl {}
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x + round(($j - ($nf-1)/2.0)*$p)}]
        if {$l < 0.26 && $nf > 1} {
            if {$j % 2} { lappend tl $xg } else { lappend bl $xg }
        } else {
            lappend tl $xg; lappend bl $xg
        }
    }
    # with pads at both ends, only the bar on the gate's side is drawn: strips that leave the other
    # way cross no gate bar (less coupling from the loads' gates to their sources)
    if {$gate ne {} && $l >= 0.26} {
        if {$gate > $y} { set bl {} } else { set tl {} }
        lappend tl $xc; lappend bl $xc
        if {$gate > $y} { set bl {} } else { set tl {} }
    } elseif {$gate ne {}} {
        lappend tl $xc; lappend bl $xc
        rect li [expr {$xc-17}] [expr {$yb-17}] [expr {$xc+17}] [expr {$yt+17}]
    }
    foreach {lst yy} [list $tl $yt $bl $yb] {
        if {$lst eq {}} continue
        set lo [tcl::mathfunc::min {*}$lst]
        set hi [tcl::mathfunc::max {*}$lst]
        rect li [expr {$lo - ($lo == $xc ? 17 : $hp)}] [expr {$yy-17}] [expr {$hi + ($hi == $xc ? 17 : $hp)}] [expr {$yy+17}]
    }
    if {$gate ne {}} {
        set ytap [expr {$gate > $y ? $yt : $yb}]
        lic $xc $ytap
        rect m1 [expr {$xc-23}] $ytap [expr {$xc+23}] $gate
        v1 $xc $gate
    }
    return $xc
}

# vertical plan
# channels: tracks top to bottom, 110 apart, the first and last 100 from the rows; "-" leaves a
# track's room empty (well edges)
set chan(c0)  {VSS DB}
set chan(c1)  {INN CS}
set chan(c2)  {DB G}
set chan(c3)  {OUTPl VSS - SR GB}
set chan(c4)  {OUTP}
set chan(c5)  {SR WELL}
set chan(c6)  {OUTN}
set chan(c7)  {GB SR - VSS OUTNl}
set chan(c8)  {G DA}
set chan(c9)  {CS INP}
set chan(c10) {DA CS}
set chan(c11) {G TS}
set chan(c12) {VSS VBN TS}
set chan(c13) {VSS VBP}
set chan(c14) {BkN GB G SR}
set chan(c15) {VRING - - BkN}
set chan(c16) {VDD B5 B4 B3 B2 B1 B0}
# row half-heights: the device's half width plus 0.5 um (its gate pads and n-well)
foreach {r w} {R1 0.42 R2 0.42 R3 0.7 R4 0.7 R5 0.7 R6 0.7 R7 0.7 R8 0.7 R9 0.42 R10 0.42
               R11 2 R12 2 R13 2 R14 0.5 R15 2 R16 1} {
    set rowh($r) [expr {round($w*100) + 100}]
}
set order {c0 R1 c1 R2 c2 R3 c3 R4 c4 R5 c5 R6 c6 R7 c7 R8 c8 R9 c9 R10 c10 R11 c11 R12 c12 R13 c13
           R14 c14 R15 c15 R16 c16}
set y 0
foreach item $order {
    if {[string index $item 0] eq "c"} {
        set j 0
        foreach t $chan($item) {
            if {$t ne "-"} { set ty($item,$t) [expr {$y - 100 - $j*110}] }
            incr j
        }
        set ctop($item) $y
        set y [expr {$y - 200 - ($j-1)*110}]
    } else {
        set rtop($item) $y
        set ry($item) [expr {$y - $rowh($item)}]
        set y [expr {$y - 2*$rowh($item)}]
        set rbot($item) $y
    }
}
set ybottom $y

# horizontal plan: a column is wide enough for its loads (0.67 um a unit) and for the load switch
# beside the gate pull-up, with room for the link slots
set segs {{base 15 0 0} {b0 1 1 1} {b1 2 1 1} {b2 4 2 1} {b3 8 4 2} {b4 16 8 4} {b5 32 16 8}}
set GAP 1400
set SPINE 1000
proc colw {m h} { return [expr {max(400 + 134*$m, 860 + 96*($m+$h), 1000)}] }
set x 0
set cells {x1 x2 x3}
foreach c $cells {
    set cx0($c) $x
    foreach s $segs {
        lassign $s sn m g h
        set colx0($c,$sn) $x
        set x [expr {$x + [colw $m $h]}]
        set colx1($c,$sn) $x
    }
    set cx1($c) $x
    set x [expr {$x + $GAP}]
}
set xend [expr {$x - $GAP}]
set xl [expr {-$SPINE}]
set xr [expr {$xend + $SPINE}]

load $topcell
box values 0 0 0 0

# wells: WELL over the loads (R4 to R7) for the whole block, VRING over R15 and its taps, VDD over
# R16 and its taps
set xwl [expr {$xl + 500}]
set xwr [expr {$xr - 500}]
rect nwell $xwl $rbot(R7) $xwr $rtop(R4)
rect nwell $xl $rbot(R15) $xr $rtop(R15)
rect nwell $xl [expr {$ty(c15,VRING) - 90}] $xr $rbot(R15)
rect nwell $xl $rbot(R16) $xr $rtop(R16)
rect nwell $xl [expr {$ty(c16,VDD) - 90}] $xr $rbot(R16)

# taps: strips along their tracks, tied to the track at every column and spine
proc tapstrip {y kind x1 x2} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d $x1 [expr {$y-50}] $x2 [expr {$y+50}]
    rect li [expr {$x1+20}] [expr {$y-30}] [expr {$x2-20}] [expr {$y+30}]
    rect $c [expr {$x1+40}] [expr {$y-17}] [expr {$x2-40}] [expr {$y+17}]
}
set taps [list [list $ty(c0,VSS) p] [list $ty(c3,VSS) p] [list $ty(c5,WELL) n] [list $ty(c7,VSS) p] \
    [list $ty(c13,VSS) p] [list $ty(c15,VRING) n] [list $ty(c16,VDD) n]]
foreach t $taps {
    lassign $t ty0 kind
    if {$ty0 == $ty(c5,WELL)} {
        tapstrip $ty0 n [expr {$xwl+120}] [expr {$xwr-120}]
    } else {
        tapstrip $ty0 $kind [expr {$xl+40}] [expr {$xr-40}]
    }
}
proc tapties {x} {
    global taps ty xwl xwr
    foreach t $taps {
        set y [lindex $t 0]
        if {$y == $ty(c5,WELL) && ($x < $xwl+200 || $x > $xwr-200)} continue
        lic $x $y
        v1 $x $y
    }
}
# guard ring: the VSS strips of c3 and c7 closed by p+ strips beyond the well's ends
foreach xg [list [expr {$xwl-250}] [expr {$xwr+250}]] {
    rect psd [expr {$xg-50}] $ty(c7,VSS) [expr {$xg+50}] $ty(c3,VSS)
    rect li [expr {$xg-30}] $ty(c7,VSS) [expr {$xg+30}] $ty(c3,VSS)
    for {set yc [expr {$ty(c7,VSS)+120}]} {$yc < $ty(c3,VSS)-100} {incr yc 120} {
        rect psc [expr {$xg-17}] [expr {$yc-17}] [expr {$xg+17}] [expr {$yc+17}]
    }
}

# block-wide tracks
foreach {ch t} {c0 VSS c3 VSS c5 WELL c7 VSS c12 VSS c12 VBN c13 VSS c13 VBP c15 VRING
                c16 VDD c16 B5 c16 B4 c16 B3 c16 B2 c16 B1 c16 B0} {
    track $ty($ch,$t) $xl $xr
}

# the cells
foreach c $cells {
    foreach {ch t} {c1 INN c4 OUTP c6 OUTN c9 INP} {
        track $ty($ch,$t) [expr {$cx0($c)+20}] [expr {$cx1($c)-20}]
    }
    foreach s $segs {
        lassign $s sn m g h
        set x0 $colx0($c,$sn)
        set x1 $colx1($c,$sn)
        set xc [expr {($x0 + $x1)/2}]
        set band [expr {$sn ne "base"}]
        foreach {ch t} {c0 DB c1 CS c2 DB c2 G c3 OUTPl c3 SR c3 GB c5 SR c7 GB c7 SR c7 OUTNl c8 G c8 DA
                        c9 CS c10 DA c10 CS c11 G c11 TS c12 TS c14 BkN c14 GB c14 G c14 SR c15 BkN} {
            if {!$band && $t eq "BkN" && $ch eq "c15"} continue
            track $ty($ch,$t) [expr {$x0+20}] [expr {$x1-20}]
        }

        # input pair MPB and drain switch MDB (P side)
        set n sky130_fd_pr__nfet_01v8
        set p sky130_fd_pr__pfet_01v8
        set lv sky130_fd_pr__pfet_01v8_lvt
        dev $n 0.42 0.15 $m $xc $ry(R1) l $ty(c0,DB) $ty(c1,CS) $ty(c1,INN)
        dev $n 0.42 0.15 $m $xc $ry(R2) l $ty(c2,DB) $ty(c1,CS) $ty(c1,INN)
        dev $n 0.7 0.15 $m $xc $ry(R3) l $ty(c2,DB) $ty(c3,OUTPl) $ty(c2,G)

        # loads: OUTP on the odd (inner) strips
        dev $lv 0.7 0.38 $m $xc $ry(R4) l $ty(c3,SR) $ty(c4,OUTP) $ty(c3,GB)
        dev $lv 0.7 0.38 $m $xc $ry(R5) l $ty(c5,SR) $ty(c4,OUTP) $ty(c4,OUTP)
        dev $lv 0.7 0.38 $m $xc $ry(R6) l $ty(c5,SR) $ty(c6,OUTN) $ty(c6,OUTN)
        dev $lv 0.7 0.38 $m $xc $ry(R7) l $ty(c7,SR) $ty(c6,OUTN) $ty(c7,GB)

        # drain switch MDA and input pair MPA (N side)
        dev $n 0.7 0.15 $m $xc $ry(R8) l $ty(c8,DA) $ty(c7,OUTNl) $ty(c8,G)
        dev $n 0.42 0.15 $m $xc $ry(R9) l $ty(c8,DA) $ty(c9,CS) $ty(c9,INP)
        dev $n 0.42 0.15 $m $xc $ry(R10) l $ty(c10,DA) $ty(c9,CS) $ty(c9,INP)

        # tail switch and tail
        dev $n 2 0.15 $m $xc $ry(R11) l $ty(c10,CS) $ty(c11,TS) $ty(c11,G)
        set ma [expr {($m+1)/2}]
        set mb [expr {$m/2}]
        dev $n 2 0.5 $ma $xc $ry(R12) l $ty(c11,TS) $ty(c12,VSS) $ty(c12,VBN)
        if {$mb > 0} {
            dev $n 2 0.5 $mb $xc $ry(R13) l $ty(c12,TS) $ty(c13,VSS) $ty(c12,VBN)
        }

        # load switch (gate at the left), gate switch and pull-up right-aligned (gates at the right)
        set xsw [expr {$x0 + 200}]
        dev $p 2 0.15 $m [expr {$xsw + 100 + 48*$m}] $ry(R15) l $ty(c14,SR) $ty(c15,VRING) $ty(c14,BkN)
        if {$band} {
            set xg [expr {$x1 - 200}]
            dev $n 0.5 0.15 $g [expr {$xg - 100 - 48*$g}] $ry(R14) r $ty(c13,VBP) $ty(c14,GB) $ty(c14,G)
            dev $p 0.5 0.15 $h [expr {$xg - 100 - 48*$h}] $ry(R15) r $ty(c14,GB) $ty(c15,VRING) $ty(c14,G)
            # band inverter: nfet beside the load switch's gate, pfet under it, gates joined by the G spine
            dev $n 0.5 0.15 1 [expr {$x0 + 350}] $ry(R14) r $ty(c14,BkN) $ty(c13,VSS) $ty(c14,G)
            set bk "B[string index $sn 1]"
            dev $p 1 0.15 1 [expr {$x0 + 350}] $ry(R16) r $ty(c16,VDD) $ty(c15,BkN) $ty(c16,$bk)
        }

        # links: slot 0 G, 1 CS, 2 SR, 3 GB, 4 DB / DA / TS / BkN, 5 the drain switches to the straps
        set s0 [expr {$x0 + 100}]
        if {$band} {
            link $s0 [list $ty(c16,$bk) $ty(c14,G) $ty(c11,G) $ty(c8,G) $ty(c2,G)]
            link [expr {$s0+420}] [list $ty(c3,GB) $ty(c7,GB) $ty(c14,GB)]
            link [expr {$s0+560}] [list $ty(c14,BkN) $ty(c15,BkN)]
        } else {
            link $s0 [list $ty(c16,VDD) $ty(c11,G) $ty(c8,G) $ty(c2,G)]
            link [expr {$s0+420}] [list $ty(c3,GB) $ty(c7,GB) $ty(c13,VBP)]
            link [expr {$s0+560}] [list $ty(c14,BkN) $ty(c13,VSS)]
        }
        link [expr {$s0+140}] [list $ty(c1,CS) $ty(c9,CS) $ty(c10,CS)]
        link [expr {$s0+280}] [list $ty(c3,SR) $ty(c5,SR) $ty(c7,SR) $ty(c14,SR)]
        link [expr {$s0+560}] [list $ty(c0,DB) $ty(c2,DB)]
        link [expr {$s0+560}] [list $ty(c8,DA) $ty(c10,DA)]
        link [expr {$s0+560}] [list $ty(c11,TS) $ty(c12,TS)]
        link [expr {$s0+700}] [list $ty(c3,OUTPl) $ty(c4,OUTP)]
        link [expr {$s0+700}] [list $ty(c6,OUTN) $ty(c7,OUTNl)]
        tapties [expr {$x0+10}]
    }
}

# between the cells: the outputs cross to the next cell's inputs on metal3 (A1, A1N, A2, A2N);
# x3's outputs go back to x1 on metal4 over x2, crossed (OUTP to INN, OUTN to INP)
set g1 $cx1(x1)
set g2 $cx1(x2)
set yw1 $ty(c2,G)
set yw2 $ty(c8,G)
# gap x1 | x2: the wrap's ends, then A1 and A1N
track $ty(c1,INN) [expr {$g1-40}] [expr {$g1+240}]
link [expr {$g1+200}] [list $ty(c1,INN) $yw1]
track $ty(c9,INP) [expr {$g1-40}] [expr {$g1+380}]
link [expr {$g1+340}] [list $ty(c9,INP) $yw2]
track $ty(c4,OUTP) [expr {$g1-40}] [expr {$g1+740}]
track $ty(c9,INP) [expr {$g1+660}] [expr {$cx0(x2)+40}]
link [expr {$g1+700}] [list $ty(c4,OUTP) $ty(c9,INP)]
track $ty(c6,OUTN) [expr {$g1-40}] [expr {$g1+880}]
track $ty(c1,INN) [expr {$g1+800}] [expr {$cx0(x2)+40}]
link [expr {$g1+840}] [list $ty(c6,OUTN) $ty(c1,INN)]
# gap x2 | x3: A2 and A2N, then the wrap's starts
track $ty(c4,OUTP) [expr {$g2-40}] [expr {$g2+240}]
track $ty(c9,INP) [expr {$g2+160}] [expr {$cx0(x3)+40}]
link [expr {$g2+200}] [list $ty(c4,OUTP) $ty(c9,INP)]
track $ty(c6,OUTN) [expr {$g2-40}] [expr {$g2+380}]
track $ty(c1,INN) [expr {$g2+300}] [expr {$cx0(x3)+40}]
link [expr {$g2+340}] [list $ty(c6,OUTN) $ty(c1,INN)]
track $ty(c4,OUTP) [expr {$g2+660}] [expr {$cx0(x3)+40}]
link [expr {$g2+700}] [list $ty(c4,OUTP) $yw1]
track $ty(c6,OUTN) [expr {$g2+800}] [expr {$cx0(x3)+40}]
link [expr {$g2+840}] [list $ty(c6,OUTN) $yw2]
foreach {xa xb y} [list [expr {$g1+200}] [expr {$g2+700}] $yw1 [expr {$g1+340}] [expr {$g2+840}] $yw2] {
    v3 $xa $y
    v3 $xb $y
    rect m4 [expr {$xa-40}] [expr {$y-40}] [expr {$xb+40}] [expr {$y+40}]
}

# ground links and tap ties in the gaps and at the block's ends
set vss [list $ty(c0,VSS) $ty(c3,VSS) $ty(c7,VSS) $ty(c12,VSS) $ty(c13,VSS)]
foreach xs [list [expr {$xl+300}] [expr {$g1+1100}] [expr {$g2+1100}] [expr {$xr-300}]] {
    link $xs $vss
    tapties [expr {$xs-150}]
}

# ports: labels on metal in the top cell
proc port_label {name layer x y} {
    box values [expr {$x-10}] [expr {$y-10}] [expr {$x+10}] [expr {$y+10}]
    label $name c $layer
}
set xlab [expr {$xl+100}]
foreach b {B0 B1 B2 B3 B4 B5 VDD} { port_label $b metal2 $xlab $ty(c16,$b) }
port_label VSS metal2 $xlab $ty(c13,VSS)
port_label VRING metal2 $xlab $ty(c15,VRING)
port_label WELL metal2 $xlab $ty(c5,WELL)
port_label VBP metal2 $xlab $ty(c13,VBP)
port_label VBN metal2 $xlab $ty(c12,VBN)
track $ty(c4,OUTP) [expr {$cx1(x3)-40}] [expr {$xr-100}]
track $ty(c6,OUTN) [expr {$cx1(x3)-40}] [expr {$xr-100}]
port_label OUTP metal2 [expr {$xr-150}] $ty(c4,OUTP)
port_label OUTN metal2 [expr {$xr-150}] $ty(c6,OUTN)
# inner nets named as in the schematic (x1's and x2's outputs)
port_label A1 metal2 [expr {$cx1(x1)+100}] $ty(c4,OUTP)
port_label A1N metal2 [expr {$cx1(x1)+100}] $ty(c6,OUTN)
port_label A2 metal2 [expr {$cx1(x2)+100}] $ty(c4,OUTP)
port_label A2N metal2 [expr {$cx1(x2)+100}] $ty(c6,OUTN)

drawvias
select top cell
puts "ring: [expr {($xr-$xl)/200.0}] um x [expr {-$ybottom/200.0}] um"

gds write ring.gds
quit -noprompt

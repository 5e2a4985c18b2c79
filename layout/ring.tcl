# ring.tcl: the ring (three delay_cell stages, their band segments and the wiring between them) drawn
# in Magic with the kit's device generators (sky130::*_draw), placed in rows and wired by hand below.
# Run in batch from build/layout/ (`make layout`): writes ring.gds in the current folder and quits.
#
# Floor plan. The three cells x1, x2, x3 stand side by side, left to right, so that every load of the
# ring sits in one n-well (WELL, the tuning input) that runs the whole length, and the load switches
# (VRING) and band inverters (VDD) sit in wells of their own, as the schematic's bulks say. A cell is
# seven columns, one a segment (base of 20 units, then b0..b5 of 1..32 units); a column is nine rows of
# devices, top to bottom:
#   R1 band inverter pfet (VDD well)      R2 band inverter nfet
#   R3 load switch pfet (VRING well)      R4 diode loads   LD_P | LD_N   (WELL)
#   R5 bias loads LB_P | LB_N   (WELL)    R6 drain switches MDB | MDA
#   R7 input pair MPB | MPA               R8 tail switch MTS     R9 tail MT
# A segment of m units is one device of m fingers (the pair 2m fingers of 0.5 um), the total width of
# the schematic's m parallel units. The P side (OUTP, INN) and the N side of every row are mirror images
# about the column's axis, and the side that stands left alternates from column to column, so that the
# two sides of the pair and of the loads interleave across the segments.
# Wiring. Each device's source/drain strips (metal1) run straight up or down to a metal2 track in the
# channel above or below its row; its gates are joined by local-interconnect bars and leave at the
# device's outer side. Tracks that serve the row above lie above those that serve the row below, so the
# strips of two rows never meet. A segment's own nets (SR, DA, DB, CS, TS, BkN) run in its column, and
# metal3 links in the column's left margin join a net's tracks in different channels. Taps: n-taps in
# every well and p-taps in three channels run the whole length, tied at every column to their track.
# The stage outputs cross to the next cell's inputs in the gap between cells (metal3); the crossed wrap
# from x3 back to x1 runs in metal3 above the block.
# Units: Magic internal units of 5 nm (magscale 1 2).

snap internal
set PDK sky130

# ---------------- drawing helpers ----------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# metal1-metal2 via with its pads; metal2-metal3 via with its pads; local interconnect to metal1
proc v1 {x y} {
    rect m1 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    rect m2 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc v2 {x y} {
    rect m2 [expr {$x-37}] [expr {$y-37}] [expr {$x+37}] [expr {$y+37}]
    rect m3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
proc lic {x y} {
    rect li [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
    rect m1 [expr {$x-23}] [expr {$y-29}] [expr {$x+23}] [expr {$y+29}]
    rect mcon [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
}
# a metal2 track, 0.16 um wide
proc track {y x1 x2} { rect m2 $x1 [expr {$y-16}] $x2 [expr {$y+16}] }
# a metal3 link from track y1 to track y2 at x, with its vias
proc link {x y1 y2} {
    rect m3 [expr {$x-33}] [expr {min($y1,$y2)-33}] [expr {$x+33}] [expr {max($y1,$y2)+33}]
    v2 $x $y1
    v2 $x $y2
}

# ---------------- devices from the kit's generators ----------------
# one Magic cell for each (type, w, l, nf), drawn by sky130::TYPE_draw with gate contacts at both ends
# on local interconnect only (viagate 0), source/drain contacts up to metal1, no guard ring (the block's
# taps and channels stand in for it)
set topcell ring
proc mkdev {type w l nf} {
    global topcell
    set name "[string map {sky130_fd_pr__ {}} $type]_w[string map {. p} $w]_l[string map {. p} $l]_nf$nf"
    global made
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
proc pitch {l} { if {$l < 0.26} { return 96 } else { return 158 } }

# dev: place a device centred at (x, y) and wire it.
#   even, odd: {net ydest} for the strips with even / odd index (ydest: the track's y), or {} for none;
#     {net ydest novia}: the strips end on a metal1 bar along the track (drawn by the caller), no via
#   gate: {ydest} where the gate leaves (its tap at the device's outer side), or {} (joined otherwise)
#   side: l or r, the side where the gate leaves
# returns the x of the gate connector
proc dev {type w l nf x y side even odd gate} {
    set name [mkdev $type $w $l $nf]
    box values $x $y $x $y
    getcell $name child 0 0 parent $x $y
    set p [pitch $l]
    set hw [expr {round($w*100)}]
    set pf [string match *pfet* $type]
    set g [expr {$pf ? 64 : 55}]
    # source/drain strips: metal1 from the device's centre to the track, via at the track
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + round(($k - $nf/2.0)*$p)}]
        if {$k % 2} { set dest $odd } else { set dest $even }
        if {$dest ne {}} {
            set yd [lindex $dest 1]
            rect m1 [expr {$xs-23}] $y [expr {$xs+23}] $yd
            if {[lindex $dest 2] ne "novia"} { v1 $xs $yd }
        }
    }
    # gate pads: interleaved top/bottom below 0.26 um with several fingers, else at both ends
    set yt [expr {$y + $hw + $g}]
    set yb [expr {$y - $hw - $g}]
    set hp [expr {$l < 0.26 ? 33 : 50}]
    set xl [expr {$x - round($nf/2.0*$p)}]
    set xr [expr {$x + round($nf/2.0*$p)}]
    set xc [expr {$side eq "l" ? $xl - 100 : $xr + 100}]
    set tl {}; set bl {}
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x + round(($j - ($nf-1)/2.0)*$p)}]
        if {$l < 0.26 && $nf > 1} {
            if {$j % 2} { lappend tl $xg } else { lappend bl $xg }
        } else {
            lappend tl $xg; lappend bl $xg
        }
    }
    if {$gate ne {}} {
        set tmin [expr {min([tcl::mathfunc::min {*}$tl] - $hp, $xc - 17)}]
        set tmax [expr {max([tcl::mathfunc::max {*}$tl] + $hp, $xc + 17)}]
        rect li $tmin [expr {$yt-17}] $tmax [expr {$yt+17}]
        set bmin [expr {min([tcl::mathfunc::min {*}$bl] - $hp, $xc - 17)}]
        set bmax [expr {max([tcl::mathfunc::max {*}$bl] + $hp, $xc + 17)}]
        rect li $bmin [expr {$yb-17}] $bmax [expr {$yb+17}]
        rect li [expr {$xc-17}] [expr {$yb-17}] [expr {$xc+17}] [expr {$yt+17}]
        set yd [lindex $gate 0]
        set ytap [expr {$yd > $y ? $yt : $yb}]
        lic $xc $ytap
        rect m1 [expr {$xc-23}] $ytap [expr {$xc+23}] $yd
        v1 $xc $yd
    } else {
        # bars only (the gate is joined by another device's bar)
        rect li [expr {[tcl::mathfunc::min {*}$tl] - $hp}] [expr {$yt-17}] [expr {[tcl::mathfunc::max {*}$tl] + $hp}] [expr {$yt+17}]
        rect li [expr {[tcl::mathfunc::min {*}$bl] - $hp}] [expr {$yb-17}] [expr {[tcl::mathfunc::max {*}$bl] + $hp}] [expr {$yb+17}]
    }
    return $xc
}

# ---------------- vertical plan ----------------
# channels: tracks top to bottom (first and last track 100 from the channel's edges, 110 or 220 apart)
# rows: half-height hw + 100 (the generators' n-well reaches there on the pfets)
set chan(cw) {WN - WP}
set chan(c0) {B5 B4 B3 B2 B1 B0 VDD}
set chan(c1) {BkN}
set chan(c2) {VSS BkN VRING}
set chan(c3) {SR}
set chan(c4) {OUTP OUTN WELL}
set chan(c5) {VBP SR OUTPl OUTNl}
set chan(c6) {G DB DA}
set chan(c7) {INN INP CS VSS}
set chan(c8) {G TS}
set chan(c9) {VBN VSS}
set rowh(R1) 200; set rowh(R2) 150; set rowh(R3) 300; set rowh(R4) 200; set rowh(R5) 200
set rowh(R6) 200; set rowh(R7) 150; set rowh(R8) 300; set rowh(R9) 300
# the stage outputs' and inputs' channels at twice the pitch: less coupling between the two sides
# and to the wells' and ground's tracks (the wiring is most of what the extraction adds to a node)
foreach ch {cw c0 c1 c2 c3 c6 c8 c9} { set cpitch($ch) 110 }
foreach ch {c4 c5 c7} { set cpitch($ch) 220 }
set order {cw c0 R1 c1 R2 c2 R3 c3 R4 c4 R5 c5 R6 c6 R7 c7 R8 c8 R9 c9}
set y 0
foreach item $order {
    if {[string index $item 0] eq "c"} {
        set n [llength $chan($item)]
        set top $y
        set j 0
        foreach t $chan($item) {
            set ty($item,$t) [expr {$top - 100 - $j*$cpitch($item)}]
            incr j
        }
        set h [expr {200 + ($n-1)*$cpitch($item)}]
        # the load switches' well (VRING) and the loads' well (WELL) are 1.27 um apart or more
        if {$item eq "c3"} { set h 360 }
        set y [expr {$y - $h}]
    } else {
        set rtop($item) $y
        set ry($item) [expr {$y - $rowh($item)}]
        set y [expr {$y - 2*$rowh($item)}]
        set rbot($item) $y
    }
}
set ybottom $y

# ---------------- horizontal plan ----------------
# columns of a cell: base (20 units, always on) and the band segments b0..b5
set segs {{base 20} {b0 1} {b1 2} {b2 4} {b3 8} {b4 16} {b5 32}}
set M 800      ;# a column's left margin: metal3 links and tap ties
set GAP 1000   ;# between cells: the stage outputs cross to the next cell's inputs
set SPINE 1200 ;# at the block's ends: the wrap's links, the ground link, the port labels
proc colw {m} { return [expr {$::M + 2*(240 + 192*$m)}] }
set x 0
set cells {x1 x2 x3}
foreach c $cells {
    set cx0($c) $x
    foreach s $segs {
        lassign $s sn m
        set colx0($c,$sn) $x
        set x [expr {$x + [colw $m]}]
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

# ---------------- wells ----------------
# VDD well over R1 and the VDD taps; VRING well over R3 and its taps; one WELL over R4, c4 and R5
rect nwell $xl $rbot(R1) $xr [expr {$ty(c0,VDD) + 90}]
rect nwell $xl $rbot(R3) $xr [expr {$ty(c2,VRING) + 90}]
rect nwell $xl $rbot(R5) $xr $rtop(R4)

# ---------------- taps: a strip the whole length, tied to its track at every column and spine ----------------
proc tapstrip {y kind} {
    global xl xr
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d [expr {$xl+40}] [expr {$y-50}] [expr {$xr-40}] [expr {$y+50}]
    rect li [expr {$xl+60}] [expr {$y-30}] [expr {$xr-60}] [expr {$y+30}]
    rect $c [expr {$xl+80}] [expr {$y-17}] [expr {$xr-80}] [expr {$y+17}]
}
set taps [list [list $ty(c0,VDD) n] [list $ty(c2,VSS) p] [list $ty(c2,VRING) n] [list $ty(c4,WELL) n] \
    [list $ty(c7,VSS) p] [list $ty(c9,VSS) p]]
foreach t $taps { tapstrip {*}$t }
proc tapties {x} {
    global taps
    foreach t $taps {
        set y [lindex $t 0]
        lic $x $y
        rect m1 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
        v1 $x $y
    }
}

# ---------------- block-wide tracks ----------------
foreach {ch t} {c0 B0 c0 B1 c0 B2 c0 B3 c0 B4 c0 B5 c0 VDD c2 VSS c2 VRING c4 WELL c5 VBP c7 VSS c9 VBN c9 VSS} {
    track $ty($ch,$t) $xl $xr
}

# ---------------- the cells ----------------
set ci 0
foreach c $cells {
    # the cell's outputs (c4) and inputs (c7), across the cell; extended into the gaps below
    track $ty(c4,OUTP) [expr {$cx0($c)+20}] [expr {$cx1($c)-20}]
    track $ty(c4,OUTN) [expr {$cx0($c)+20}] [expr {$cx1($c)-20}]
    track $ty(c7,INP) [expr {$cx0($c)+20}] [expr {$cx1($c)-20}]
    track $ty(c7,INN) [expr {$cx0($c)+20}] [expr {$cx1($c)-20}]
    set col 0
    foreach s $segs {
        lassign $s sn m
        set x0 $colx0($c,$sn)
        set x1 $colx1($c,$sn)
        set xc [expr {$x0 + $M + 240 + 192*$m}]
        set band [expr {$sn ne "base"}]
        # the column's own tracks
        foreach {ch t} {c1 BkN c2 BkN c3 SR c5 SR c5 OUTPl c5 OUTNl c6 G c6 DB c6 DA c7 CS c8 G c8 TS} {
            if {!$band && $t eq "BkN"} continue
            track $ty($ch,$t) [expr {$x0+20}] [expr {$x1-20}]
        }
        # P side left in even columns, right in odd ones (the sides interleave across the segments)
        set pl [expr {$col % 2 == 0}]
        set sP [expr {$pl ? -1 : 1}]
        set sideP [expr {$pl ? "l" : "r"}]
        set sideN [expr {$pl ? "r" : "l"}]
        # R1, R2: the band bit's inverter (pfet W 1, nfet W 0.5, L 0.15), gates joined across c1
        if {$band} {
            set bk "B[string index $sn 1]"
            dev sky130_fd_pr__pfet_01v8 1 0.15 1 $xc $ry(R1) l \
                [list BkN $ty(c1,BkN)] [list VDD $ty(c0,VDD)] [list $ty(c0,$bk)]
            dev sky130_fd_pr__nfet_01v8 0.5 0.15 1 $xc $ry(R2) l \
                [list BkN $ty(c1,BkN)] [list VSS $ty(c2,VSS)] {}
            rect li [expr {$xc-17}] [expr {$ry(R2) + 50 + 55 - 17}] [expr {$xc+17}] [expr {$ry(R1) - 100 - 64 + 17}]
            set gsw $ty(c2,BkN)
        } else {
            set gsw $ty(c2,VSS)
        }
        # R3: the load switch, pfet W 2 L 0.15 a unit, source VRING, drain SR, gate BkN (base: VSS)
        dev sky130_fd_pr__pfet_01v8 2 0.15 $m $xc $ry(R3) l \
            [list SR $ty(c3,SR)] [list VRING $ty(c2,VRING)] [list $gsw]
        # R4: diode loads (pfet_01v8_lvt W 1 L 0.5 a unit), drain and gate on the side's output
        set wl [expr {$m*158}]
        set xP [expr {$xc + $sP*(100 + $wl/2)}]
        set xN [expr {$xc - $sP*(100 + $wl/2)}]
        dev sky130_fd_pr__pfet_01v8_lvt 1 0.5 $m $xP $ry(R4) $sideP \
            [list OUTP $ty(c4,OUTP)] [list SR $ty(c3,SR) novia] [list $ty(c4,OUTP)]
        dev sky130_fd_pr__pfet_01v8_lvt 1 0.5 $m $xN $ry(R4) $sideN \
            [list OUTN $ty(c4,OUTN)] [list SR $ty(c3,SR) novia] [list $ty(c4,OUTN)]
        # R5: bias loads, gate VBP
        dev sky130_fd_pr__pfet_01v8_lvt 1 0.5 $m $xP $ry(R5) $sideP \
            [list OUTP $ty(c4,OUTP)] [list SR $ty(c5,SR)] [list $ty(c5,VBP)]
        dev sky130_fd_pr__pfet_01v8_lvt 1 0.5 $m $xN $ry(R5) $sideN \
            [list OUTN $ty(c4,OUTN)] [list SR $ty(c5,SR)] [list $ty(c5,VBP)]
        # R6: drain switches (nfet W 1 L 0.15 a unit): MDB from OUTP to DB, MDA from OUTN to DA
        set wd [expr {$m*96}]
        set xP [expr {$xc + $sP*(100 + $wd/2)}]
        set xN [expr {$xc - $sP*(100 + $wd/2)}]
        dev sky130_fd_pr__nfet_01v8 1 0.15 $m $xP $ry(R6) $sideP \
            [list OUTP $ty(c5,OUTPl)] [list DB $ty(c6,DB)] [list $ty(c6,G)]
        dev sky130_fd_pr__nfet_01v8 1 0.15 $m $xN $ry(R6) $sideN \
            [list OUTN $ty(c5,OUTNl)] [list DA $ty(c6,DA)] [list $ty(c6,G)]
        # R7: the input pair, 2m fingers of W 0.5 L 0.15: MPB (gate INN) under MDB, MPA (gate INP)
        set wp [expr {2*$m*96}]
        set xP [expr {$xc + $sP*(100 + $wp/2)}]
        set xN [expr {$xc - $sP*(100 + $wp/2)}]
        dev sky130_fd_pr__nfet_01v8 0.5 0.15 [expr {2*$m}] $xP $ry(R7) $sideP \
            [list DB $ty(c6,DB)] [list CS $ty(c7,CS)] [list $ty(c7,INN)]
        dev sky130_fd_pr__nfet_01v8 0.5 0.15 [expr {2*$m}] $xN $ry(R7) $sideN \
            [list DA $ty(c6,DA)] [list CS $ty(c7,CS)] [list $ty(c7,INP)]
        # R8: tail switch (nfet W 2 L 0.15 a unit), CS to TS, gate the band bit (base: VDD)
        dev sky130_fd_pr__nfet_01v8 2 0.15 $m $xc $ry(R8) l \
            [list CS $ty(c7,CS) novia] [list TS $ty(c8,TS)] [list $ty(c8,G)]
        # R9: tail (nfet W 2 L 0.5 a unit), TS to VSS, gate VBN
        dev sky130_fd_pr__nfet_01v8 2 0.5 $m $xc $ry(R9) l \
            [list TS $ty(c8,TS) novia] [list VSS $ty(c9,VSS)] [list $ty(c9,VBN)]
        # metal1 bars where two rows of different finger pitch land on one track (SR, CS, TS): the
        # lower row's strips join the bar, the upper row's carry the vias
        foreach {yb hx} [list $ty(c3,SR) [expr {100 + 158*$m + 23}] $ty(c7,CS) [expr {100 + 192*$m + 23}] \
                $ty(c8,TS) [expr {79*$m + 23}]] {
            rect m1 [expr {$xc-$hx}] [expr {$yb-32}] [expr {$xc+$hx}] [expr {$yb+32}]
        }
        # metal3 links in the margin
        if {$band} {
            link [expr {$x0+120}] $ty(c1,BkN) $ty(c2,BkN)
            set gtop $ty(c0,$bk)
        } else {
            set gtop $ty(c0,VDD)
        }
        link [expr {$x0+260}] $ty(c3,SR) $ty(c5,SR)
        link [expr {$x0+400}] $gtop $ty(c8,G)
        v2 [expr {$x0+400}] $ty(c6,G)
        link [expr {$x0+540}] $ty(c4,OUTP) $ty(c5,OUTPl)
        link [expr {$x0+680}] $ty(c4,OUTN) $ty(c5,OUTNl)
        tapties [expr {$x0+60}]
        incr col
    }
    incr ci
}

# ---------------- between the cells: x1's outputs to x2's inputs (A1, A1N), x2's to x3's (A2, A2N) ----------------
foreach {a b} {x1 x2 x2 x3} {
    set g0 $cx1($a)
    track $ty(c4,OUTP) [expr {$g0-40}] [expr {$g0+340}]
    track $ty(c4,OUTN) [expr {$g0-40}] [expr {$g0+640}]
    track $ty(c7,INP) [expr {$g0+260}] [expr {$cx0($b)+40}]
    track $ty(c7,INN) [expr {$g0+560}] [expr {$cx0($b)+40}]
    link [expr {$g0+300}] $ty(c4,OUTP) $ty(c7,INP)
    link [expr {$g0+600}] $ty(c4,OUTN) $ty(c7,INN)
    tapties [expr {$g0+850}]
}

# ---------------- the wrap: x3's OUTP to x1's INN, OUTN to INP, in metal3 above the block ----------------
set g0 $cx1(x3)
track $ty(c4,OUTP) [expr {$g0-40}] [expr {$g0+340}]
track $ty(c4,OUTN) [expr {$g0-40}] [expr {$g0+640}]
rect m3 [expr {$g0+300-33}] [expr {$ty(c4,OUTP)-33}] [expr {$g0+300+33}] [expr {$ty(cw,WP)+33}]
v2 [expr {$g0+300}] $ty(c4,OUTP)
rect m3 [expr {$g0+600-33}] [expr {$ty(c4,OUTN)-33}] [expr {$g0+600+33}] [expr {$ty(cw,WN)+33}]
v2 [expr {$g0+600}] $ty(c4,OUTN)
rect m3 -333 [expr {$ty(cw,WP)-33}] [expr {$g0+333}] [expr {$ty(cw,WP)+33}]
rect m3 -533 [expr {$ty(cw,WN)-33}] [expr {$g0+633}] [expr {$ty(cw,WN)+33}]
track $ty(c7,INN) -340 40
track $ty(c7,INP) -540 40
rect m3 -333 [expr {$ty(c7,INN)-33}] -267 [expr {$ty(cw,WP)+33}]
v2 -300 $ty(c7,INN)
rect m3 -533 [expr {$ty(c7,INP)-33}] -467 [expr {$ty(cw,WN)+33}]
v2 -500 $ty(c7,INP)

# ---------------- spines: the three ground tracks joined at both ends; tap ties ----------------
foreach xs [list [expr {$xl+300}] [expr {$xr-300}]] {
    link $xs $ty(c2,VSS) $ty(c9,VSS)
    v2 $xs $ty(c7,VSS)
    tapties [expr {$xs-150}]
}

# ---------------- ports: labels on metal in the top cell ----------------
proc port_label {name layer x y} {
    box values [expr {$x-10}] [expr {$y-10}] [expr {$x+10}] [expr {$y+10}]
    label $name c $layer
}
set xlab [expr {$xl+100}]
foreach b {B0 B1 B2 B3 B4 B5 VDD} { port_label $b metal2 $xlab $ty(c0,$b) }
port_label VSS metal2 $xlab $ty(c9,VSS)
port_label VRING metal2 $xlab $ty(c2,VRING)
port_label WELL metal2 $xlab $ty(c4,WELL)
port_label VBP metal2 $xlab $ty(c5,VBP)
port_label VBN metal2 $xlab $ty(c9,VBN)
port_label OUTP metal3 [expr {$g0+300}] $ty(cw,WP)
port_label OUTN metal3 [expr {$g0+600}] $ty(cw,WN)
# inner nets named as in the schematic (x1's and x2's outputs)
port_label A1 metal2 [expr {$cx1(x1)+100}] $ty(c4,OUTP)
port_label A1N metal2 [expr {$cx1(x1)+100}] $ty(c4,OUTN)
port_label A2 metal2 [expr {$cx1(x2)+100}] $ty(c4,OUTP)
port_label A2N metal2 [expr {$cx1(x2)+100}] $ty(c4,OUTN)

select top cell
puts "ring: [expr {($xr-$xl)/200.0}] um x [expr {-$ybottom/200.0}] um"

gds write ring.gds
quit -noprompt

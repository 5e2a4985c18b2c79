# replica_bias: the replica bias and swing loop drawn with the kit's device generators (sky130
# Magic PDK, sky130::*_draw through magic::gencell_makecell), placed and wired by hand.
#
# Run by `make layout` from build/layout/ (Magic in batch with the kit's magicrc); writes
# replica_bias.gds in the current directory and quits.
#
# Floor plan (x to the right, y up; um), from the top:
#   - row A: devices with their guard rings' lower edges on one line; under it channel A, a metal3
#     track for each net of row A; under that channel B, a track for each net of row B and of the
#     capacitors; row B hangs under channel B, its terminals rising to it; the capacitors under row B.
#     A net in both channels is tied by a metal4 strap between its two tracks.
#   - every device is one kit generator cell in its own guard ring (p-tap ring for an nfet or a
#     resistor, n-tap ring in its own n-well for a pfet), which is also its body contact (the replica's
#     lvt loads: their n-wells on WELL). Matched devices sit side by side, interleaved (ABBA) where
#     one is split into halves, ratioed mirrors with the odd one in the middle;
#   - every terminal reaches its net's track on its own metal2 strap (source and drain from the middle
#     of their contact strips, the gate from its poly contact on the channel's side by a metal1 jog to
#     the guard ring's right side, the body from the guard ring's left side);
#   - the capacitors: each a column of kit units whose plates the generator ties together; a metal4
#     strap from each plate rises to its track in channel B;
#   - the followers whose body is their source (peak detector and its replica) sit in two deep
#     n-wells (the kit's deep n-well with its n-well ring, tied to VDD);
#   - the resistors: the string, the degeneration and the loops' zeros one kit device for each
#     schematic device (the kit's model has a contact end in every device), the upper end tapped by
#     a metal1 jog; the three filter resistors equal 25 um segments in one guard ring, in series by
#     metal1 straps at their ends (the schematic says so), tapped at their lower ends.
# Ports are labelled on their tracks (metal3) in the top cell.

set PDKTCL 1
load replica_bias -force
snap internal

# ---------------------------------------------------------------- helpers (um in, internal out)
proc u {x} { return [expr {int(round($x / 0.005))}] }
proc bx {x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# contacts: centre snapped to the grid first, sizes in whole grid units (0.005 um), so that no
# contact loses a unit to rounding (a 0.255 um via1 gets no cut)
proc ibox {layer cx cy hx1 hy1 hx2 hy2} {
    box values [expr {$cx-$hx1}] [expr {$cy-$hy1}] [expr {$cx+$hx2}] [expr {$cy+$hy2}]
    paint $layer
}
# via1 on a vertical metal1 strip: met1 and met2 extended along y
proc via1v {x y} {
    set cx [u $x]; set cy [u $y]
    ibox via1 $cx $cy 26 26 26 26
    ibox metal1 $cx $cy 26 32 26 32
    ibox metal2 $cx $cy 26 32 26 32
}
# via1 at the end of a horizontal metal1 jog: met1 extended along x, met2 along y
proc via1h {x y} {
    set cx [u $x]; set cy [u $y]
    ibox via1 $cx $cy 26 26 26 26
    ibox metal1 $cx $cy 32 26 32 26
    ibox metal2 $cx $cy 26 32 26 32
}
proc via2 {x y} {
    set cx [u $x]; set cy [u $y]
    box values [expr {$cx-28}] [expr {$cy-28}] [expr {$cx+28}] [expr {$cy+28}]
    sky130::via2_draw
}
proc via3 {x y} {
    set cx [u $x]; set cy [u $y]
    box values [expr {$cx-32}] [expr {$cy-32}] [expr {$cx+32}] [expr {$cy+32}]
    sky130::via3_draw
}
proc mcon {x y} {
    set cx [u $x]; set cy [u $y]
    box values [expr {$cx-17}] [expr {$cy-17}] [expr {$cx+17}] [expr {$cy+17}]
    sky130::mcon_draw
}

# a generator cell made with its own origin at (0,0), placed with its origin at (x, y)
proc makecell {dev args} {
    load replica_bias
    box values 0 0 0 0
    return [magic::gencell_makecell sky130::$dev {*}$args]
}
proc fbbox {cell} {
    set f [cellname list property $cell FIXED_BBOX]
    return [list [expr {[lindex $f 0]*0.005}] [expr {[lindex $f 1]*0.005}] \
                 [expr {[lindex $f 2]*0.005}] [expr {[lindex $f 3]*0.005}]]
}
proc place {cell name x y} {
    load replica_bias
    set f [fbbox $cell]
    bx [expr {$x + [lindex $f 0]}] [expr {$y + [lindex $f 1]}] [expr {$x + [lindex $f 0]}] [expr {$y + [lindex $f 1]}]
    getcell $cell
    identify $name
}

# every terminal asks for its net's track: (net x ytop layer) into TAPS
set TAPS {}
proc tap {net x y {layer metal2}} { global TAPS CH; lappend TAPS [list $net $x $y $layer $CH] }

set CH A         ;# the channel that the row being placed drops to
set SIDE 1       ;# 1: row A, above its channel (terminals go down); -1: row B, below (terminals go up)
set GAP 1.8       ;# between guard rings: n-well to n-well 1.27 with each well's 0.165 overhang
set X 0.0         ;# running x of the row

# ---------------------------------------------------------------- one transistor
# m: {name model w l body s g d}; placed with its guard ring's lower-left at (x0, YROW + dy)
proc mos_at {m x0 {dy 0}} {
    global YROW SIDE
    lassign $m name model w l body s g d
    set cell [makecell sky130_fd_pr__$model w $w l $l nf 1 viagl 100]
    set f [fbbox $cell]
    set hw [lindex $f 2]; set hh [lindex $f 3]
    set ox [expr {$x0 + $hw + 0.1}]
    set oy [expr {$YROW + $SIDE*($dy + $hh + 0.1)}]
    place $cell $name $ox $oy
    # source (left strip) and drain (right strip): via1 in the strip's middle, metal2 to the channel
    set xs [expr {$ox - $l/2.0 - 0.145}]
    set xd [expr {$ox + $l/2.0 + 0.145}]
    via1v $xs $oy; tap $s $xs $oy
    via1v $xd $oy; tap $d $xd $oy
    # gate: from the poly contact on the channel's side, past the guard ring, then to the ring's right side
    if {[string match nfet* $model]} { set gp [expr {$w/2.0 + 0.275}] } else { set gp [expr {$w/2.0 + 0.32}] }
    set yg [expr {$oy - $SIDE*$gp}]
    set yj [expr {$oy - $SIDE*($hh + 0.7)}]
    set xg [expr {$ox + $hw}]
    rect metal1 [expr {$ox-0.085}] $yj [expr {$ox+0.085}] $yg
    rect metal1 [expr {$ox-0.085}] [expr {$yj-0.13}] $xg [expr {$yj+0.13}]
    via1h $xg $yj; tap $g $xg $yj
    # the other poly contact's metal1 is left unused: widened away from the channel to metal1's least area
    rect metal1 [expr {$ox-0.15}] [expr {$oy+$SIDE*($gp-0.085)}] [expr {$ox+0.15}] [expr {$oy+$SIDE*($gp+0.35)}]
    # body: the guard ring's left side (its metal1), near its end on the channel's side
    set xb [expr {$ox - $hw}]
    set yb [expr {$oy - $SIDE*($hh - 0.45)}]
    via1v $xb $yb; tap $body $xb $yb
    return [expr {$ox + $hw + 0.1}]
}
proc mos {m} {
    global X GAP
    set X [expr {[mos_at $m $X] + $GAP}]
}

# ---------------------------------------------------------------- deep n-well group
# followers whose body is their source: their p-wells isolated by the kit's deep n-well, whose
# n-well ring is tied to VDD; 4.5 um to any other n-well.
proc dnw {name devs} {
    global X YROW
    set X [expr {$X + 3.6}]
    set x0 [expr {$X + 1.8}]
    set x $x0
    foreach m $devs { set x [expr {[mos_at $m $x 0.9] + 1.4}] }
    set x1 [expr {$x - 1.4}]
    # the deep n-well: 1.7 um around the guard rings (the ring's inner n-well edge is 1.03 inside)
    set top 0
    foreach m $devs {
        lassign $m nm model w l
        set top [expr {max($top, $w)}]
    }
    set dl [expr {$x0 - 1.7}]; set dr [expr {$x1 + 1.7}]
    set db [expr {$YROW + 0.9 - 1.7}]
    set dt [expr {$YROW + 0.9 + $top + 2.0 + 1.7}]
    load replica_bias
    bx $dl $db $dr $dt
    sky130::deep_nwell_draw
    # tie the ring (its li runs 0.03 um outside the deep n-well's edge) to VDD
    set yt [expr {$db - 0.03}]
    set xt [expr {$dl + 1.0}]
    mcon $xt $yt
    via1h $xt $yt; tap VDD $xt $yt
    set X [expr {$dr + 0.4 + 4.6}]
}

# ---------------------------------------------------------------- resistor arrays
# equal segments side by side in one guard ring (body VSS); chains: {first last} pairs joined in
# series by metal1 straps at alternate ends (top first); taps: {segment net} at the segment's lower end
proc resarray {name model l nx chains taps} {
    global X YROW
    set cell [makecell sky130_fd_pr__$model l $l nx $nx viagl 100]
    set f [fbbox $cell]
    set hw [lindex $f 2]; set hh [lindex $f 3]
    set ox [expr {$X + $hw + 0.2}]
    set oy [expr {$YROW + $hh + 0.2}]
    place $cell $name $ox $oy
    set pitch 0.83
    set ye [expr {$l/2.0 + 0.9975}]
    foreach ch $chains {
        lassign $ch a b
        for {set k $a} {$k < $b} {incr k} {
            set x1 [expr {$ox + ($k - ($nx-1)/2.0)*$pitch}]
            set x2 [expr {$x1 + $pitch}]
            if {($k - $a) % 2 == 0} { set y [expr {$oy + $ye}] } else { set y [expr {$oy - $ye}] }
            rect metal1 [expr {$x1-0.125}] [expr {$y-0.15}] [expr {$x2+0.125}] [expr {$y+0.15}]
        }
    }
    foreach t $taps {
        lassign $t k net
        set x [expr {$ox + ($k - ($nx-1)/2.0)*$pitch}]
        set y [expr {$oy - $ye}]
        via1v $x $y; tap $net $x $y
    }
    set xb [expr {$ox - $hw}]
    set yb [expr {$oy - $hh + 0.45}]
    via1v $xb $yb; tap VSS $xb $yb
    set X [expr {$ox + $hw + 0.2 + 1.6}]
}

# one segment in its own guard ring, its two ends tapped: the lower end straight down, the upper
# end by a metal1 jog to a strap 0.45 um to the right of the body (the kit's resistor counts one
# contact end a device, so the schematic's devices are drawn one for one where the ends matter)
proc resone {name model l top bot} {
    global X YROW
    set cell [makecell sky130_fd_pr__$model l $l nx 1 viagl 100]
    set f [fbbox $cell]
    set hw [lindex $f 2]; set hh [lindex $f 3]
    set ox [expr {$X + $hw + 0.2}]
    set oy [expr {$YROW + $hh + 0.2}]
    place $cell $name $ox $oy
    set ye [expr {$l/2.0 + 0.9975}]
    via1v $ox [expr {$oy - $ye}]; tap $bot $ox [expr {$oy - $ye}]
    set xt [expr {$ox + 0.45}]
    rect metal1 [expr {$ox-0.125}] [expr {$oy+$ye-0.13}] $xt [expr {$oy+$ye+0.13}]
    via1h $xt [expr {$oy + $ye}]; tap $top $xt [expr {$oy + $ye}]
    set xb [expr {$ox - $hw}]
    set yb [expr {$oy - $hh + 0.45}]
    via1v $xb $yb; tap VSS $xb $yb
    set X [expr {$ox + $hw + 0.2 + 1.6}]
}

# ================================================================ the rows, as lists of commands
# Row A (above its channel): bias, VSW reference and amplifier, the resistors, the replica and its
# amplifier, the peak detector's followers in their deep n-wells. Row B (below its own channel,
# terminals up): the VBNR mirrors and the ratio pair, the mirrors into VBN, the detectors' sinks and
# sources, the valley followers and the comparators.
set ROWA {}
set ROWB {}
# bias: EN inverter, NBIAS mirror and its enable switch, the pfet diode P1
lappend ROWA {mos {MIEP pfet_01v8 1 0.15 VDD VDD EN ENB}}
lappend ROWA {mos {MIEN nfet_01v8 0.5 0.15 VSS VSS EN ENB}}
lappend ROWA {mos {MNS nfet_01v8 4 0.15 VSS VSS EN NBS}}
lappend ROWA {mos {MB1 nfet_01v8 8 2 VSS NBS NBIAS P1}}
lappend ROWA {mos {MPB pfet_01v8 8 1 VDD VDD P1 P1}}
lappend ROWA {mos {MPEN pfet_01v8 1 0.15 VDD VDD EN P1}}
# VSW reference: load diode, its sinks (matched pair side by side), start-up
lappend ROWA {mos {MVD pfet_01v8_lvt 0.7 0.38 VRING VRING VX VX}}
lappend ROWA {mos {MVN1 nfet_01v8 2 2 VSS VSS VG VX}}
lappend ROWA {mos {MVN2 nfet_01v8 2 2 VSS VSS VG VW}}
lappend ROWA {mos {MVSU nfet_01v8 0.42 1 VSS VSS SUG VX}}
lappend ROWA {mos {MVSP pfet_01v8 0.42 4 VDD VDD VG SUG}}
lappend ROWA {mos {MVSN nfet_01v8 1 0.15 VSS VSS VG SUG}}
# VSW amplifier: tail, input pair in halves ABBA, mirror load, hold switch
lappend ROWA {mos {MQT pfet_01v8 4 1 VDD VDD P1 QT}}
lappend ROWA {mos {MQ1a pfet_01v8_lvt 2 1 VDD QT VW QA}}
lappend ROWA {mos {MQ2a pfet_01v8_lvt 2 1 VDD QT VX VG}}
lappend ROWA {mos {MQ2b pfet_01v8_lvt 2 1 VDD QT VX VG}}
lappend ROWA {mos {MQ1b pfet_01v8_lvt 2 1 VDD QT VW QA}}
lappend ROWA {mos {MQ3 nfet_01v8 2 1 VSS VSS QA QA}}
lappend ROWA {mos {MQ4 nfet_01v8 2 1 VSS VSS QA VG}}
lappend ROWA {mos {MVGE nfet_01v8 1 0.15 VSS VSS ENB VG}}
# the resistor string, its four devices side by side (one contact end each, as in the schematic:
# drawn as ten 6.8 um segments it had 4.5 % more resistance and VSW fell 30 mV)
lappend ROWA {resone RS0 res_high_po_0p35 13.6 VRING TH}
lappend ROWA {resone RS1 res_high_po_0p35 27.2 TH VSR}
lappend ROWA {resone RS2 res_high_po_0p35 13.6 VSR TL}
lappend ROWA {resone RS3 res_high_po_0p35 13.6 TL VW}
# replica of one unit segment: load switch, diode and bias halves (on WELL), drain switch,
# pair unit (its two fingers), tail switch
lappend ROWA {mos {MRS pfet_01v8 2 0.15 VRING VRING VSS RSR}}
lappend ROWA {mos {MRD pfet_01v8_lvt 0.7 0.38 WELL RSR VREPL VREPL}}
lappend ROWA {mos {MRB pfet_01v8_lvt 0.7 0.38 WELL RSR VBP VREPL}}
lappend ROWA {mos {MRDS nfet_01v8 0.7 0.15 VSS RDR VDD VREPL}}
lappend ROWA {mos {MRPa nfet_01v8 0.42 0.15 VSS RCS VRING RDR}}
lappend ROWA {mos {MRPb nfet_01v8 0.42 0.15 VSS RCS VRING RDR}}
lappend ROWA {mos {MRTS nfet_01v8 2 0.15 VSS RTS EN RCS}}
# replica amplifier: tail, input pair in halves ABBA, mirror load, hold switch
lappend ROWA {mos {MPT pfet_01v8 8 1 VDD VDD P1 TAIL}}
lappend ROWA {mos {MA1a pfet_01v8_lvt 4 0.5 VDD TAIL VREPL OA1}}
lappend ROWA {mos {MA2a pfet_01v8_lvt 4 0.5 VDD TAIL VSF VBNR}}
lappend ROWA {mos {MA2b pfet_01v8_lvt 4 0.5 VDD TAIL VSF VBNR}}
lappend ROWA {mos {MA1b pfet_01v8_lvt 4 0.5 VDD TAIL VREPL OA1}}
lappend ROWA {mos {MA3 nfet_01v8 4 0.5 VSS VSS OA1 OA1}}
lappend ROWA {mos {MA4 nfet_01v8 4 0.5 VSS VSS OA1 VBNR}}
lappend ROWA {mos {MNEN nfet_01v8 1 0.15 VSS VSS ENB VBNR}}
# peak detector: followers on OUTP, OUTN (body SMAX) and their replica (body RMAX), each pair in
# its own deep n-well (their sinks are in row B); the comparators' degeneration RDA, RDB side by side
lappend ROWA {dnw DNWS {{MDNOUTP nfet_01v8 8 0.15 SMAX SMAX OUTP VDD} {MDNOUTN nfet_01v8 8 0.15 SMAX SMAX OUTN VDD}}}
lappend ROWA {dnw DNWR {{MDNR1 nfet_01v8 8 0.15 RMAX RMAX TH VDD} {MDNR2 nfet_01v8 8 0.15 RMAX RMAX TH VDD}}}
lappend ROWA {resone RDA res_high_po_0p35 30 EA1S EA2S}
lappend ROWA {resone RDB res_high_po_0p35 30 EB1S EB2S}
# the loops' zeros: RBR in series with CBR, RINT with CINT
lappend ROWA {resone RBR res_high_po_0p35 1 VBNR VBNRC}
lappend ROWA {resone RINT res_high_po_0p35 10 VINT VINTC}
# the filter resistors, xhigh_po, in 25 um segments in series: RF (VXH to VBPH) and RFS (VSR to
# VSF) ten each, RNB (NBIAS to NBF) four
lappend ROWA {resarray RFILT res_xhigh_po_0p35 25 24 {{0 9} {10 19} {20 23}} {{0 VXH} {9 VBPH} {10 VSR} {19 VSF} {20 NBIAS} {23 NBF}}}
# VBP follower: the level shift's sources side by side, its replica MFR amid the eight MF units,
# the sink, the enable pull-up and the decoupling pfets
lappend ROWA {mos {MFRS pfet_01v8 1 4 VDD VDD P1 VXH}}
lappend ROWA {mos {MFRW pfet_01v8 1 4 VDD VDD P1 VW}}
foreach i {1 2 3 4} { lappend ROWA [list mos [list MF$i nfet_01v8 10 1 VSS VBP VBPH VDD]] }
lappend ROWA {mos {MFR nfet_01v8 3.1 1 VSS VX VXH VXH}}
foreach i {5 6 7 8} { lappend ROWA [list mos [list MF$i nfet_01v8 10 1 VSS VBP VBPH VDD]] }
lappend ROWA {mos {MFB nfet_01v8 16 4 VSS NBS NBF VBP}}
lappend ROWA {mos {MFEN pfet_01v8 1 0.15 VRING VRING EN VBP}}
foreach i {1 2 3 4 5 6 7 8} { lappend ROWA [list mos [list MCBP$i pfet_01v8 10 10 VRING VRING VBP VRING]] }
# the VBNR mirrors (W=2 L=0.5 units): ratio tail (10), base copy (2) and the replica's tail in the middle
foreach i {1 2 3 4 5} { lappend ROWB [list mos [list MRRT$i nfet_01v8 2 0.5 VSS VSS VBNR RRS]] }
lappend ROWB {mos {MNUa nfet_01v8 2 0.5 VSS VSS VBNR PU}}
lappend ROWB {mos {MRT nfet_01v8 2 0.5 VSS VSS VBNR RTS}}
lappend ROWB {mos {MNUb nfet_01v8 2 0.5 VSS VSS VBNR PU}}
foreach i {6 7 8 9 10} { lappend ROWB [list mos [list MRRT$i nfet_01v8 2 0.5 VSS VSS VBNR RRS]] }
# ratio pair, the pfet mirrors into VBN (each W=16 output in two halves round its diode), the
# ring's tail diode (8 units) and its hold switch
lappend ROWB {mos {MRRA nfet_01v8 8 0.5 VSS RRS VINT VDD}}
lappend ROWB {mos {MRRB nfet_01v8 8 0.5 VSS RRS TH PE}}
lappend ROWB {mos {MPU2a pfet_01v8 8 0.5 VDD VDD PU VBN}}
lappend ROWB {mos {MPU1 pfet_01v8 8 0.5 VDD VDD PU PU}}
lappend ROWB {mos {MPU2b pfet_01v8 8 0.5 VDD VDD PU VBN}}
lappend ROWB {mos {MPE2a pfet_01v8 8 0.5 VDD VDD PE VBN}}
lappend ROWB {mos {MPE1 pfet_01v8 8 0.5 VDD VDD PE PE}}
lappend ROWB {mos {MPE2b pfet_01v8 8 0.5 VDD VDD PE VBN}}
foreach i {1 2 3 4 5 6 7 8} { lappend ROWB [list mos [list MND$i nfet_01v8 2 0.5 VSS VSS VBN VBN]] }
lappend ROWB {mos {MNEN2 nfet_01v8 2 0.15 VSS VSS ENB VBN}}
lappend ROWB {mos {MDNIR1 nfet_01v8 0.5 8 VSS NBS NBIAS RMAX}}
lappend ROWB {mos {MDNIR2 nfet_01v8 0.5 8 VSS NBS NBIAS RMAX}}
lappend ROWB {mos {MDNI nfet_01v8 0.5 8 VSS NBS NBIAS SMAX}}
lappend ROWB {mos {MDNIR3 nfet_01v8 0.5 8 VSS NBS NBIAS RMAX}}
lappend ROWB {mos {MDNIR4 nfet_01v8 0.5 8 VSS NBS NBIAS RMAX}}
lappend ROWB {mos {MDNIR5 nfet_01v8 0.5 8 VSS NBS NBIAS RMAX}}
# valley detector: lvt followers, body at source (SMIN, RMIN) in their own wells; sources 1 : 5
lappend ROWB {mos {MDPOUTP pfet_01v8_lvt 8 0.35 SMIN SMIN OUTP VSS}}
lappend ROWB {mos {MDPOUTN pfet_01v8_lvt 8 0.35 SMIN SMIN OUTN VSS}}
lappend ROWB {mos {MDPR1 pfet_01v8_lvt 8 0.35 RMIN RMIN TL VSS}}
lappend ROWB {mos {MDPR2 pfet_01v8_lvt 8 0.35 RMIN RMIN TL VSS}}
lappend ROWB {mos {MDPIR1 pfet_01v8 0.5 4 VDD VDD P1 RMIN}}
lappend ROWB {mos {MDPIR2 pfet_01v8 0.5 4 VDD VDD P1 RMIN}}
lappend ROWB {mos {MDPI pfet_01v8 0.5 4 VDD VDD P1 SMIN}}
lappend ROWB {mos {MDPIR3 pfet_01v8 0.5 4 VDD VDD P1 RMIN}}
lappend ROWB {mos {MDPIR4 pfet_01v8 0.5 4 VDD VDD P1 RMIN}}
lappend ROWB {mos {MDPIR5 pfet_01v8 0.5 4 VDD VDD P1 RMIN}}
# peak detector's sinks, 1 : 5 interleaved; comparators: tails, pairs, loads, fold (degeneration in row A)
lappend ROWB {mos {META1 pfet_01v8 2 1 VDD VDD P1 EA1S}}
lappend ROWB {mos {META2 pfet_01v8 2 1 VDD VDD P1 EA2S}}
lappend ROWB {mos {METB1 nfet_01v8 2 2 VSS NBS NBIAS EB1S}}
lappend ROWB {mos {METB2 nfet_01v8 2 2 VSS NBS NBIAS EB2S}}
lappend ROWB {mos {MEA1 pfet_01v8_lvt 4 0.5 VDD EA1S SMAX EA1}}
lappend ROWB {mos {MEA2 pfet_01v8_lvt 4 0.5 VDD EA2S RMAX EA2}}
lappend ROWB {mos {MEA3 nfet_01v8 2 1 VSS VSS EA1 EA1}}
lappend ROWB {mos {MEA4 nfet_01v8 2 1 VSS VSS EA1 VINT}}
lappend ROWB {mos {MEA6 nfet_01v8 2 1 VSS VSS EA2 PF}}
lappend ROWB {mos {MEA5 nfet_01v8 2 1 VSS VSS EA2 EA2}}
lappend ROWB {mos {MEP1 pfet_01v8 4 1 VDD VDD PF PF}}
lappend ROWB {mos {MEP2 pfet_01v8 4 1 VDD VDD PF VINT}}
lappend ROWB {mos {MEB1 nfet_01v8 4 0.5 VSS EB1S SMIN VINT}}
lappend ROWB {mos {MEB2 nfet_01v8 4 0.5 VSS EB2S RMIN EB2}}
lappend ROWB {mos {MEB3 pfet_01v8 4 1 VDD VDD EB2 EB2}}
lappend ROWB {mos {MEB4 pfet_01v8 4 1 VDD VDD EB2 VINT}}

# ================================================================ the capacitors (under row B)
# each a column of ny kit units (plates tied by the generator); {cap name w l ny top bottom}
set CAPS {
    {cap CF1 23.33 23.33 3 VBPH VRING}
    {cap CF2 23.33 23.33 3 VBPH VRING}
    {cap CF3 23.33 23.33 3 VBPH VRING}
    {cap CFS1 20 20 2 VSF VRING}
    {cap CFS2 20 20 2 VSF VRING}
    {cap CNB 32 32 1 NBF VSS}
    {cap CBR 22 22 1 VBNRC VSS}
    {cap CVG 16 16 1 VG VSS}
    {cap CINT 14.1 14.1 1 VINTC VSS}
    {cap CSMAX 3 3 1 SMAX VSS}
    {cap CRMAX 3 3 1 RMAX VSS}
    {cap CSMIN 3 3 1 SMIN VSS}
    {cap CRMIN 3 3 1 RMIN VSS}
}
proc cap {name w l ny top bot} {
    global XC YCAP
    set cell [makecell sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny $ny]
    set f [fbbox $cell]
    set pitch [expr {$l + 1.6}]
    set ytop [expr {($ny-1)/2.0*$pitch}]
    set ox [expr {$XC + $w/2.0 + 0.93}]
    set oy [expr {$YCAP - $ytop - $l/2.0 - 0.2}]
    # place: FIXED_BBOX is the last unit's box, at row ny-1
    set fx0 [lindex $f 0]; set fy0 [lindex $f 1]
    load replica_bias
    bx [expr {$ox + $fx0}] [expr {$oy + $fy0}] [expr {$ox + $fx0}] [expr {$oy + $fy0}]
    getcell $cell
    identify $name
    set yt [expr {$oy + $ytop}]
    # top plate: metal4 from the upper unit's plate; bottom plate: from its via3 strip at the right
    tap $top [expr {$ox - 0.73}] $yt metal4
    tap $bot [expr {$ox + $w/2.0 + 0.67}] [expr {$yt + $l/2.0 - 0.3}] metal4
    set XC [expr {$ox + $w/2.0 + 0.93 + 2.5}]
}

# ================================================================ the two channels
# the nets that each row (and the capacitors, in channel B) brings: one metal3 track each
set NETS {VDD VSS VRING WELL NBIAS EN OUTP OUTN VBN VBP ENB NBS P1 VX VG VW SUG TH VSR TL QT QA
          VSF RSR VREPL RDR RCS RTS VBNR TAIL OA1 PU RRS VINT PE SMAX RMAX SMIN RMIN EA1S EB1S
          EA2S EB2S EA1 EA2 PF EB2 VXH VBPH NBF VBNRC VINTC}
proc cmdnets {c} {
    switch [lindex $c 0] {
        mos { return [lrange [lindex $c 1] 4 7] }
        resone { return [list [lindex $c 4] [lindex $c 5] VSS] }
        resarray { set n {VSS}; foreach t [lindex $c 6] { lappend n [lindex $t 1] }; return $n }
        dnw { set n {VDD}; foreach m [lindex $c 2] { lappend n {*}[lrange $m 4 7] }; return $n }
        cap { return [lrange $c 5 6] }
    }
    error "unknown command $c"
}
foreach c $ROWA { foreach n [cmdnets $c] { set INA($n) 1 } }
foreach c [concat $ROWB $CAPS] { foreach n [cmdnets $c] { set INB($n) 1 } }
set NA {}; set NB {}
foreach n $NETS {
    if {[info exists INA($n)]} { lappend NA $n }
    if {[info exists INB($n)]} { lappend NB $n }
}
set PITCH 0.8
set YROWA 6.0
set k 0
foreach n $NA { set TY(A,$n) [expr {$YROWA - 3.6 - $k*$PITCH}]; incr k }
set YB0 [expr {$YROWA - 3.6 - $k*$PITCH - 0.8}]
set k 0
foreach n $NB { set TY(B,$n) [expr {$YB0 - $k*$PITCH}]; incr k }
set YROWB [expr {$YB0 - ($k-1)*$PITCH - 3.6}]
set YCAP [expr {$YROWB - 13.0}]

# ================================================================ placing
set SIDE 1; set CH A; set YROW $YROWA; set X 0.0
foreach c $ROWA { eval $c }
set XROWA $X
set SIDE -1; set CH B; set YROW $YROWB; set X 0.0
foreach c $ROWB { eval $c }
set XROWB $X
set XC 2.0
foreach c $CAPS { eval $c }

# ================================================================ straps and tracks
load replica_bias
foreach c {A B} { foreach n $NETS { set XMIN($c,$n) 1e9; set XMAX($c,$n) -1e9 } }
foreach t $TAPS {
    lassign $t net x y layer ch
    if {![info exists TY($ch,$net)]} { error "net $net has no track in channel $ch" }
    set yt $TY($ch,$net)
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x-0.13}] $yt [expr {$x+0.13}] $y
        via2 $x $yt
    } else {
        rect metal4 [expr {$x-0.3}] $yt [expr {$x+0.3}] $y
        via3 $x $yt
    }
    set XMIN($ch,$net) [expr {min($XMIN($ch,$net), $x)}]
    set XMAX($ch,$net) [expr {max($XMAX($ch,$net), $x)}]
}
# a net in both channels: a metal4 tie from its track in A to its track in B, where the two tracks
# overlap or across their gap, clear of the capacitors' straps and the other ties. Ties right of
# the rows carried every such track across the block (about 130 fF on each detector hold).
set M4X {}
foreach t $TAPS { if {[lindex $t 3] eq "metal4"} { lappend M4X [lindex $t 1] } }
proc m4free {x} {
    global M4X
    foreach u $M4X { if {abs($x - $u) < 1.0} { return 0 } }
    return 1
}
set XT [expr {max($XROWA, $XROWB, $XC) + 1.0}]
foreach n $NETS {
    if {!([info exists INA($n)] && [info exists INB($n)])} continue
    set lo [expr {max($XMIN(A,$n), $XMIN(B,$n))}]
    set hi [expr {min($XMAX(A,$n), $XMAX(B,$n))}]
    set mid [expr {round(($lo + $hi) / 0.1) * 0.05}]
    set x {}
    for {set k 0} {$k <= 2000 && $x eq {}} {incr k} {
        foreach xc [list [expr {$mid + $k*0.05}] [expr {$mid - $k*0.05}]] {
            if {$x eq {} && [m4free $xc]} { set x $xc }
        }
    }
    if {$x eq {}} { set x $XT; set XT [expr {$XT + 1.0}] }
    lappend M4X $x
    rect metal4 [expr {$x-0.3}] $TY(B,$n) [expr {$x+0.3}] $TY(A,$n)
    via3 $x $TY(A,$n)
    via3 $x $TY(B,$n)
    foreach c {A B} {
        set XMIN($c,$n) [expr {min($XMIN($c,$n), $x)}]
        set XMAX($c,$n) [expr {max($XMAX($c,$n), $x)}]
    }
}
foreach c {A B} {
    foreach n $NETS {
        if {![info exists TY($c,$n)]} continue
        if {$XMIN($c,$n) > $XMAX($c,$n)} { error "net $n has no terminal in channel $c" }
        # a track held to one strap is lengthened to metal3's least area
        set x2 [expr {max($XMAX($c,$n), $XMIN($c,$n) + 0.5)}]
        rect metal3 [expr {$XMIN($c,$n)-0.3}] [expr {$TY($c,$n)-0.17}] [expr {$x2+0.3}] [expr {$TY($c,$n)+0.17}]
    }
}

# ================================================================ ports, on their tracks
set i 0
foreach p {VDD VSS VRING WELL NBIAS EN OUTP OUTN VBN VBP} {
    incr i
    if {[info exists TY(A,$p)]} { set c A } else { set c B }
    set x [expr {$XMIN($c,$p) - 0.22}]
    bx [expr {$x-0.06}] [expr {$TY($c,$p)-0.06}] [expr {$x+0.06}] [expr {$TY($c,$p)+0.06}]
    label $p center metal3
    port make $i
}

puts "replica_bias: row A [format %.1f $XROWA] um, row B [format %.1f $XROWB] um, caps to [format %.1f $XC] um; [llength $NA] + [llength $NB] tracks, [llength $TAPS] straps"
select top cell
gds write replica_bias.gds
quit -noprompt

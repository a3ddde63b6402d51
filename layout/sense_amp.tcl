# sense_amp, one column (4.8 um) wide. Coordinates in nm. The gates run horizontally, so every
# source and drain is a horizontal Metal1 strip, and Metal2 columns X1, X2, X3 (between the VSS
# shield and the VDDP track) and X4 (right of VDDP) carry the inner nets vertically. DIN passes
# over the block on Metal4 at x 1.70-1.90, so Metal4 stays clear of x 1.49-2.11.

proc sa_r {layer x1 y1 x2 y2} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    paint $layer
}

# a square cut (contact 160, via 200, TopVia1 620) centred at x y
proc sa_cut {layer size x y} {
    set h [expr {$size / 2}]
    sa_r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Gates across one diffusion strip from x1 to x2, starting at y0 with ngates of length gl.
# ends is the gate edge to end contact centre, gap the inner source/drain length.
# Returns {terminal centres} {gate centres} top.
proc sa_fingers {diff cont x1 x2 y0 gl gap ends ngates} {
    set term [list [expr {$y0 + 150}]]
    set gate {}
    set y [expr {$y0 + $ends + 150}]
    for {set i 0} {$i < $ngates} {incr i} {
        lappend gate [expr {$y + $gl / 2}]
        set y [expr {$y + $gl}]
        if {$i < $ngates - 1} {
            lappend term [expr {$y + $gap / 2}]
            set y [expr {$y + $gap}]
        }
    }
    lappend term [expr {$y + $ends}]
    set top [expr {$y + $ends + 150}]
    sa_r $diff $x1 $y0 $x2 $top
    foreach g $gate {
        sa_r poly [expr {$x1 - 180}] [expr {$g - $gl / 2}] [expr {$x2 + 180}] [expr {$g + $gl / 2}]
    }
    set n [expr {($x2 - $x1 - 300) / 340 + 1}]
    set start [expr {$x1 + ($x2 - $x1 - $n * 160 - ($n - 1) * 180) / 2 + 80}]
    foreach t $term {
        sa_r m1 [expr {$x1 + 20}] [expr {$t - 105}] [expr {$x2 - 20}] [expr {$t + 105}]
        for {set i 0} {$i < $n} {incr i} {
            sa_cut $cont 160 [expr {$start + $i * 340}] $t
        }
    }
    return [list $term $gate $top]
}

proc sa_dummy {x1 x2 y gl} {
    sa_r poly [expr {$x1 - 180}] $y [expr {$x2 + 180}] [expr {$y + $gl}]
}

# poly contact with its poly pad at x y
proc sa_pc {x y} {
    sa_r poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
    sa_cut pc 160 $x $y
}

proc sa_lane {x y1 y2} { sa_r m2 [expr {$x - 100}] $y1 [expr {$x + 100}] $y2 }
proc sa_v1 {x y} { sa_cut via1 200 $x $y }
# via1 at the end of a strip: Metal1 pad with its end caps above and below
proc sa_v1e {x y} {
    sa_r m1 [expr {$x - 105}] [expr {$y - 145}] [expr {$x + 105}] [expr {$y + 145}]
    sa_v1 $x $y
}

# The cell is drawn inside a proc, so that none of its variables leak into the session that
# sources every block of the slice.
proc sa_draw {} {
    file mkdir build/layout
    load sense_amp -silent
    set sa_units [units]
    units internal
    box values -1000 -1000 2000 12000
    select area
    delete
    erase *
    erase labels

    # fixed x positions
    set W 4800
    set X1 2210
    set X2 2620
    set X3 3030
    set X4 4460
    set XP 1110
    set XN 3980
    set VSSX 210
    set VDDPX 3600
    set BLLX 1000
    set OUTBX 3000

    # big devices: W 2.0 um from 1620 to 3620
    set BL 1620
    set BR 3620
    # small devices, centred on X2
    set P5L 2370
    set P5R 2870
    set P3L 2470
    set P3R 2770
    set N6L 2320
    set N6R 2920
    # keepers and setters, centred on X2
    set P8L 2220
    set P8R 3020
    set N12L 2020
    set N12R 3220

    # output stage, NMOS (bottom)

    # OUTB leaves on its track at the bottom edge only
    set yoj 350
    sa_r m1 2850 [expr {$yoj - 105}] 4565 [expr {$yoj + 105}]
    sa_v1 $OUTBX $yoj
    sa_v1e $X4 $yoj

    # substrate ties under the output stage
    sa_r psd $BL 590 $BR 890
    sa_r m1 0 635 3600 845
    for {set i 0} {$i < 6} {incr i} { sa_cut psc 160 [expr {1770 + $i * 340}] 740 }
    sa_v1 $VSSX 740

    # MLN (OUT) and MKN (OUTB)
    lassign [sa_fingers ndiff ndc $P3L $P3R 1100 130 730 365 2] tC gC topC
    # MRESET (R) and MSET (S), one 1.2 um finger each, draining OUT below and OUTB above
    set y [expr {$topC + 210}]
    lassign [sa_fingers ndiff ndc $N12L $N12R $y 130 730 365 2] tB gB topB
    # MJN (Xn) and MIN (Xp), both fed by poly bars from the PMOS above
    set y [expr {$topB + 210}]
    lassign [sa_fingers ndiff ndc $P3L $P3R $y 130 380 190 2] tA gA topA

    # sources
    foreach t [list [lindex $tC 1] [lindex $tB 1] [lindex $tA 1]] {
        sa_r m1 0 [expr {$t - 105}] 2900 [expr {$t + 105}]
        sa_v1 $VSSX $t
    }
    # OUTB drains and MKN gate onto X4
    foreach t [list [lindex $tC 0] [lindex $tB 2]] {
        sa_r m1 2340 [expr {$t - 105}] 4565 [expr {$t + 105}]
        sa_v1e $X4 $t
    }
    set g [lindex $gC 1]
    sa_r poly 2950 [expr {$g - 65}] 3290 [expr {$g + 65}]
    sa_pc 3140 $g
    sa_r m1 3010 [expr {$g - 105}] 4565 [expr {$g + 105}]
    sa_v1e $X4 $g
    # OUT drains and MLN gate onto X2
    foreach t [list [lindex $tC 2] [lindex $tB 0]] {
        sa_r m1 2340 [expr {$t - 105}] 2900 [expr {$t + 105}]
        sa_v1 $X2 $t
    }
    set g [lindex $gC 0]
    sa_r poly 2060 [expr {$g - 65}] 2470 [expr {$g + 65}]
    sa_pc 2210 $g
    sa_r m1 2080 [expr {$g - 105}] 2770 [expr {$g + 105}]
    sa_v1 $X2 $g
    set ybotX2 [expr {$g - 145}]
    # MRESET gate (R) onto X3
    set g [lindex $gB 0]
    sa_pc [expr {$N12R + 220}] $g
    sa_r m1 2885 [expr {$g - 145}] [expr {$N12R + 370}] [expr {$g + 145}]
    sa_v1 $X3 $g
    set ybotX3 [expr {$g - 145}]
    # MSET gate (S) onto X1
    set g [lindex $gB 1]
    sa_pc [expr {$N12L - 220}] $g
    sa_r m1 [expr {$N12L - 370}] [expr {$g - 145}] 2355 [expr {$g + 145}]
    sa_v1 $X1 $g
    set ybotX1 [expr {$g - 145}]
    # R and S drains of the inverters
    set t [lindex $tA 0]
    sa_r m1 2490 [expr {$t - 105}] 3185 [expr {$t + 105}]
    sa_v1 $X3 $t
    set t [lindex $tA 2]
    sa_r m1 2060 [expr {$t - 105}] 2750 [expr {$t + 105}]
    sa_v1 $X1 $t
    # MJN and MIN gates out to the Xn and Xp poly bars
    set gMJN [lindex $gA 0]
    sa_r poly 2950 [expr {$gMJN - 65}] 4130 [expr {$gMJN + 65}]
    set gMIN [lindex $gA 1]
    sa_r poly 960 [expr {$gMIN - 65}] 2290 [expr {$gMIN + 65}]

    # PMOS (one NWell on VDDP)

    set nwb [expr {$topA + 320}]
    set y [expr {$nwb + 400}]
    sa_dummy $P8L $P8R [expr {$y - 200}] 130
    # MLP (OUT) and MKP (OUTB), one 0.8 um finger each, spread for their gate contacts beside the strips
    lassign [sa_fingers pdiff pdc $P8L $P8R $y 130 730 365 2] t5 g5 top5
    set y [expr {$top5 + 270}]
    sa_dummy $P8L $P8R [expr {$y - 200}] 130
    # MJP (Xn) and MIP (Xp)
    lassign [sa_fingers pdiff pdc $P5L $P5R $y 130 380 190 2] t4 g4 top4
    set y [expr {$top4 + 270}]
    sa_dummy $P5L $P5R [expr {$y - 200}] 130
    # latch PMOS, second fingers: M5 (Xn) and M6 (Xp)
    lassign [sa_fingers pdiff pdc $P5L $P5R $y 130 380 190 2] t2 g2 top2
    set y [expr {$top2 + 270}]
    sa_dummy $P5L $P5R [expr {$y - 200}] 130
    # MR2, M6, M5, MR1: M5 and M6 share one centroid with the fingers below
    lassign [sa_fingers pdiff pdc $P5L $P5R $y 130 380 190 4] t1 g1 top1
    set y [expr {$top1 + 270}]
    sa_dummy $P5L $P5R [expr {$y - 200}] 130
    # MR3 (Di) and MR4 (Dr)
    lassign [sa_fingers pdiff pdc $P5L $P5R $y 130 380 190 2] t3 g3 top3
    sa_dummy $P5L $P5R [expr {$top3 + 70}] 130
    # well tie
    set yt [expr {$top3 + 270}]
    sa_r nsd 2370 $yt 3730 [expr {$yt + 300}]
    sa_r m1 2410 [expr {$yt + 45}] 3710 [expr {$yt + 255}]
    for {set i 0} {$i < 4} {incr i} { sa_cut nsc 160 [expr {2540 + $i * 340}] [expr {$yt + 150}] }
    sa_v1e $VDDPX [expr {$yt + 150}]
    set nwt [expr {$yt + 300 + 310}]
    sa_r nwell 1700 $nwb 4400 $nwt

    # VDDP sources
    foreach t [list [lindex $t5 1] [lindex $t4 1] [lindex $t2 1] [lindex $t1 0] [lindex $t1 2] [lindex $t1 4] [lindex $t3 1]] {
        sa_r m1 2390 [expr {$t - 105}] 3705 [expr {$t + 105}]
        sa_v1e $VDDPX $t
    }
    # MLP, MKP: OUTB drain and MKP gate onto X4, OUT drain and MLP gate onto X2
    set t [lindex $t5 0]
    sa_r m1 2490 [expr {$t - 105}] 4565 [expr {$t + 105}]
    sa_v1e $X4 $t
    set g [lindex $g5 1]
    sa_pc [expr {$P8R + 220}] $g
    sa_r m1 [expr {$P8R + 70}] [expr {$g - 105}] 4565 [expr {$g + 105}]
    sa_v1e $X4 $g
    set ytopOUTB [expr {$g + 145}]
    set t [lindex $t5 2]
    sa_r m1 2400 [expr {$t - 105}] 2840 [expr {$t + 105}]
    sa_v1 $X2 $t
    set ytopX2 [expr {$t + 145}]
    set g [lindex $g5 0]
    sa_pc [expr {$P8L - 220}] $g
    sa_r m1 [expr {$P8L - 370}] [expr {$g - 105}] 2770 [expr {$g + 105}]
    sa_v1 $X2 $g
    # MJP, MIP: R onto X3, S onto X1, gates to the Xn and Xp combs
    set t [lindex $t4 0]
    sa_r m1 2390 [expr {$t - 105}] 3185 [expr {$t + 105}]
    sa_v1 $X3 $t
    set ytopX3 [expr {$t + 145}]
    set t [lindex $t4 2]
    sa_r m1 2060 [expr {$t - 105}] 2850 [expr {$t + 105}]
    sa_v1 $X1 $t
    set ytopX1 [expr {$t + 145}]
    set gMJP [lindex $g4 0]
    sa_r poly 3050 [expr {$gMJP - 65}] 4130 [expr {$gMJP + 65}]
    sa_pc $XN $gMJP
    # the Xn poly bar takes Xn down to MJN
    sa_r poly 3830 [expr {$gMJN - 65}] 4130 $gMJP
    set ybotXN [expr {$gMJP - 130}]
    set gMIP [lindex $g4 1]
    sa_r poly 960 [expr {$gMIP - 65}] 2190 [expr {$gMIP + 65}]
    sa_pc $XP $gMIP
    # and the Xp poly bar down to MIN, the same as Xn's
    sa_r poly 960 [expr {$gMIN - 65}] 1260 $gMIP
    set ybotXP [expr {$gMIP - 130}]
    # latch drains to the combs
    foreach t [list [lindex $t2 0] [lindex $t1 3]] {
        sa_r m1 1030 [expr {$t - 105}] 2850 [expr {$t + 105}]
    }
    foreach t [list [lindex $t2 2] [lindex $t1 1]] {
        sa_r m1 2390 [expr {$t - 105}] 4060 [expr {$t + 105}]
    }
    # M5 gates to Xn, M6 gates to Xp
    foreach g [list [lindex $g2 0] [lindex $g1 2]] {
        sa_r poly 3050 [expr {$g - 65}] 4130 [expr {$g + 65}]
        sa_pc $XN $g
    }
    foreach g [list [lindex $g2 1] [lindex $g1 1]] {
        sa_r poly 960 [expr {$g - 65}] 2190 [expr {$g + 65}]
        sa_pc $XP $g
    }
    # reset gates to the SAE bar
    set gSAE {}
    foreach g [list [lindex $g1 0] [lindex $g1 3] [lindex $g3 0] [lindex $g3 1]] {
        sa_r poly 3050 [expr {$g - 65}] 4610 [expr {$g + 65}]
        lappend gSAE $g
    }
    sa_r poly 4310 [expr {[lindex $gSAE 0] - 65}] 4610 [expr {[lindex $gSAE end] + 65}]
    set g [lindex $gSAE end]
    sa_pc $X4 $g
    sa_r m1 4310 [expr {$g - 155}] 4610 [expr {$g + 155}]
    sa_v1 $X4 $g
    set ybotSAE [expr {$g - 145}]
    # Di and Dr of the reset PMOS
    set t [lindex $t3 0]
    sa_r m1 2060 [expr {$t - 105}] 2850 [expr {$t + 105}]
    sa_v1 $X1 $t
    set ybotDi [expr {$t - 145}]
    set t [lindex $t3 2]
    sa_r m1 2390 [expr {$t - 105}] 3185 [expr {$t + 105}]
    sa_v1 $X3 $t

    # latch NMOS: M3 (A, gate Xn) and M4 (B, gate Xp) as ABBA, one finger a segment

    set y [expr {$nwt + 400}]
    sa_dummy $BL $BR [expr {$y - 370}] 300
    lassign [sa_fingers ndiff ndc $BL $BR $y 300 380 190 1] s1t s1g s1top
    set y [expr {$s1top + 440}]
    sa_dummy $BL $BR [expr {$y - 370}] 300
    lassign [sa_fingers ndiff ndc $BL $BR $y 300 380 190 1] s2t s2g s2top
    set y [expr {$s2top + 440}]
    sa_dummy $BL $BR [expr {$y - 370}] 300
    lassign [sa_fingers ndiff ndc $BL $BR $y 300 380 190 1] s3t s3g s3top
    set y [expr {$s3top + 440}]
    sa_dummy $BL $BR [expr {$y - 370}] 300
    lassign [sa_fingers ndiff ndc $BL $BR $y 300 380 190 1] s4t s4g s4top
    sa_dummy $BL $BR [expr {$s4top + 70}] 300

    # Xp drains left, Xn drains right, Di on X1, Dr on X3
    foreach t [list [lindex $s1t 0] [lindex $s4t 1]] { sa_r m1 1030 [expr {$t - 105}] 3600 [expr {$t + 105}] }
    set ytopXP [expr {[lindex $s4t 1] + 105}]
    foreach t [list [lindex $s2t 1] [lindex $s3t 0]] { sa_r m1 1640 [expr {$t - 105}] 4210 [expr {$t + 105}] }
    set ytopXN [expr {[lindex $s3t 0] + 105}]
    foreach t [list [lindex $s1t 1] [lindex $s4t 0]] { sa_v1 $X1 $t }
    foreach t [list [lindex $s2t 0] [lindex $s3t 1]] { sa_v1 $X3 $t }
    # A gates to the right bar (Xn), B gates to the left bar (Xp)
    foreach g [list [lindex $s1g 0] [lindex $s4g 0]] { sa_r poly 3800 [expr {$g - 150}] 4280 [expr {$g + 150}] }
    sa_r poly 3980 [expr {[lindex $s1g 0] - 150}] 4280 [expr {[lindex $s4g 0] + 150}]
    sa_cut pc 160 4130 [lindex $s1g 0]
    foreach g [list [lindex $s2g 0] [lindex $s3g 0]] {
        sa_r poly 960 [expr {$g - 150}] 1440 [expr {$g + 150}]
        sa_cut pc 160 $XP $g
    }
    sa_r poly 960 [expr {[lindex $s2g 0] - 150}] 1260 [expr {[lindex $s3g 0] + 150}]

    # combs
    sa_r m1 1030 $ybotXP 1190 $ytopXP
    sa_r m1 1030 [expr {[lindex $s1t 0] - 105}] 1340 $ytopXP
    sa_r m1 3900 $ybotXN 4060 [expr {[lindex $s1g 0] - 130}]
    sa_r m1 3900 [expr {[lindex $s1g 0] - 130}] 4210 $ytopXN

    # REF row and substrate ties under the pair
    set yref [expr {$s4top + 70 + 300 + 330}]
    sa_r poly 3980 [expr {$yref - 150}] 4280 [expr {$yref + 150}]
    sa_cut pc 160 4130 $yref
    sa_r m1 2510 [expr {$yref - 145}] 4260 [expr {$yref + 145}]
    sa_r m2 2520 [expr {$yref - 360}] 2720 [expr {$yref + 360}]
    sa_v1 $X2 $yref
    sa_cut via2 200 $X2 $yref
    sa_r m3 0 [expr {$yref - 150}] $W [expr {$yref + 150}]
    set yp [expr {$yref + 300}]
    sa_r psd $BL $yp $BR [expr {$yp + 300}]
    sa_r m1 0 [expr {$yp + 45}] 3600 [expr {$yp + 255}]
    for {set i 0} {$i < 6} {incr i} { sa_cut psc 160 [expr {1770 + $i * 340}] [expr {$yp + 150}] }
    sa_v1 $VSSX [expr {$yp + 150}]

    # input pair: M1 (A, IN) and M2 (B, REF) as ABBA over BAAB, dummies at both ends of each row

    set y [expr {$yp + 300 + 440}]
    sa_dummy $BL $BR [expr {$y - 370}] 300
    lassign [sa_fingers ndiff ndc $BL $BR $y 300 380 190 4] p1t p1g p1top
    set y [expr {$p1top + 440}]
    sa_dummy $BL $BR [expr {$y - 370}] 300
    lassign [sa_fingers ndiff ndc $BL $BR $y 300 380 190 4] p2t p2g p2top
    sa_dummy $BL $BR [expr {$p2top + 70}] 300

    foreach t [list [lindex $p1t 0] [lindex $p1t 4] [lindex $p2t 2]] { sa_v1 $X1 $t }
    foreach t [list [lindex $p1t 1] [lindex $p1t 3] [lindex $p2t 1] [lindex $p2t 3]] { sa_v1 $X2 $t }
    foreach t [list [lindex $p1t 2] [lindex $p2t 0] [lindex $p2t 4]] { sa_v1 $X3 $t }
    set ain [list [lindex $p1g 0] [lindex $p1g 3] [lindex $p2g 1] [lindex $p2g 2]]
    set bref [list [lindex $p1g 1] [lindex $p1g 2] [lindex $p2g 0] [lindex $p2g 3]]
    foreach g $ain { sa_r poly 1130 [expr {$g - 150}] 1440 [expr {$g + 150}] }
    foreach g $bref { sa_r poly 3800 [expr {$g - 150}] 4110 [expr {$g + 150}] }
    # narrow gate bars, widened only at their contacts, leave room for the ties beside them
    sa_r poly 1130 [expr {[lindex $ain 0] - 150}] 1260 [expr {[lindex $ain end] + 150}]
    sa_r poly 3980 [expr {$yref - 150}] 4110 [expr {[lindex $bref end] + 150}]
    # IN from the BLL track
    set yin [expr {$p1top + 70 + 150}]
    sa_pc $XP $yin
    sa_r m1 890 [expr {$yin - 145}] 1210 [expr {$yin + 145}]
    sa_v1 $BLLX $yin

    # substrate ties over the pair, and down both sides of it
    set yq [expr {$p2top + 440}]
    sa_r psd $BL $yq $BR [expr {$yq + 300}]
    sa_r m1 0 [expr {$yq + 45}] 4430 [expr {$yq + 255}]
    for {set i 0} {$i < 6} {incr i} { sa_cut psc 160 [expr {1770 + $i * 340}] [expr {$yq + 150}] }
    sa_v1 $VSSX [expr {$yq + 150}]
    sa_r m1 3600 [expr {$yp + 45}] 4430 [expr {$yp + 255}]
    sa_r psd 400 $yp 700 [expr {$yq + 300}]
    sa_r psd 4200 $yp 4500 [expr {$yq + 300}]
    sa_r m1 470 [expr {$yp + 45}] 630 [expr {$yq + 255}]
    sa_r m1 4270 [expr {$yp + 45}] 4430 [expr {$yq + 255}]
    set n [expr {($yq - $yp - 25) / 340}]
    for {set i 1} {$i <= $n} {incr i} {
        sa_cut psc 160 550 [expr {$yp + 150 + $i * 340}]
        sa_cut psc 160 4350 [expr {$yp + 150 + $i * 340}]
    }

    # MT: CS below, VSS above
    lassign [sa_fingers ndiff ndc $BL $BR [expr {$yq + 510}] 130 380 190 1] tT gT topT
    sa_v1 $X2 [lindex $tT 0]
    set t [lindex $tT 1]
    sa_r m1 0 [expr {$t - 105}] 3600 [expr {$t + 105}]
    sa_v1 $VSSX $t
    set g [lindex $gT 0]
    sa_r poly 3800 [expr {$g - 65}] 4610 [expr {$g + 65}]
    sa_pc $X4 $g
    sa_r m1 4310 [expr {$g - 155}] 4610 [expr {$g + 155}]
    sa_v1 $X4 $g

    # SAE line at the top
    set ysae [expr {$topT + 400}]
    sa_r m3 0 [expr {$ysae - 150}] $W [expr {$ysae + 150}]
    sa_cut via2 200 $X4 $ysae
    set H [expr {$ysae + 450}]

    # lanes
    sa_lane $X4 [expr {$yoj - 145}] $ytopOUTB
    sa_lane $X2 $ybotX2 $ytopX2
    sa_lane $X3 $ybotX3 $ytopX3
    sa_lane $X1 $ybotX1 $ytopX1
    sa_lane $X1 $ybotDi [expr {[lindex $p2t 4] + 145}]
    sa_lane $X3 $ybotDi [expr {[lindex $p2t 4] + 145}]
    sa_lane $X2 [expr {[lindex $p1t 1] - 145}] [expr {[lindex $tT 0] + 145}]
    sa_lane $X4 $ybotSAE [expr {$ysae + 145}]

    # CBALANCE over the pair: bottom plate on VSS, top plate REF down to the REF line
    set pb [expr {$yref + 610}]
    sa_r m5 450 $pb 4350 [expr {$pb + 3900}]
    sa_r mimcap 1050 [expr {$pb + 600}] 3750 [expr {$pb + 3300}]
    sa_r m6 1250 [expr {$pb + 800}] 3550 [expr {$pb + 3100}]
    sa_r m6 1580 [expr {$yref - 630}] 3220 [expr {$pb + 1000}]
    sa_r mimcc 1250 [expr {$pb + 800}] 3550 [expr {$pb + 3100}]
    set xi 2400
    sa_r m5 [expr {$xi - 310}] [expr {$yref - 310}] [expr {$xi + 310}] [expr {$yref + 310}]
    sa_r m4 [expr {$xi - 190}] [expr {$yref - 190}] [expr {$xi + 190}] [expr {$yref + 190}]
    sa_cut via3 200 $xi $yref
    sa_cut via4 200 $xi $yref
    sa_cut via5 620 $xi $yref
    set yv [expr {$pb + 1950}]
    sa_r m5 0 [expr {$yv - 300}] 500 [expr {$yv + 300}]
    sa_r m3 0 [expr {$yv - 190}] 380 [expr {$yv + 190}]
    sa_r m4 0 [expr {$yv - 190}] 380 [expr {$yv + 190}]
    sa_cut via2 200 $VSSX $yv
    sa_cut via3 200 $VSSX $yv
    sa_cut via4 200 $VSSX $yv

    # tracks
    sa_r m2 0 0 380 $H
    # BLL ends at the IN contact: below it a track would only load the bitline
    sa_r m2 900 [expr {$yin - 190}] 1100 $H
    sa_r m2 3500 0 3880 $H
    sa_r m2 2900 0 3100 750
    # The VSS shield mirrors VDDP about the pair's axis (x 2.62), so that the Di lane has the same
    # neighbours as the Dr lane. It stops short of the edges, beyond which the assembler steps DIN
    # between Metal2 and Metal4, and narrows beside the IN track to keep its coupling off the bitline.
    sa_r m2 1360 500 1740 [expr {$yin - 400}]
    sa_r m2 1540 [expr {$yin - 400}] 1740 [expr {$yq + 255}]
    sa_v1 1550 [expr {$yp + 150}]

    # ports
    foreach {name layer x1 y1 x2 y2} [list \
            IN m2 900 [expr {$yin - 190}] 1100 $H \
            REF m3 0 [expr {$yref - 150}] $W [expr {$yref + 150}] \
            SAE m3 0 [expr {$ysae - 150}] $W [expr {$ysae + 150}] \
            OUTB m2 2900 0 3100 750 \
            VDDP m2 3500 0 3880 $H \
            VSS m2 0 0 380 $H] {
        box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
        label $name c $layer
        port make
    }
    box values 0 0 [expr {$W / 5}] [expr {$H / 5}]
    property FIXED_BBOX "0 0 [expr {$W / 5}] [expr {$H / 5}]"
    units {*}$sa_units
    # save from inside build/layout, so that a second run in the same session writes the same file
    set sa_here [pwd]
    cd build/layout
    save sense_amp
    cd $sa_here
}
sa_draw

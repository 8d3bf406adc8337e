# FLOOR PLAN
# A channel of horizontal metal3 tracks, one a net, runs across the cell, and
# every block reaches it with vertical metal2 stubs. Below it sit the mirror
# array and, under the mirror's right end, the gm1 quad; above it the MIM
# array (left), the pfet loads and the two followers (right). Port labels sit
# on the tracks' left ends.

set outdir build/layout
file mkdir $outdir

drc off
snap internal
cellname rename (UNNAMED) ligaf_s1
load ligaf_s1

# ---------------------------------------------------------------- primitives
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc E {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}
# horizontal and vertical wires by centre line
proc HW {layer x1 x2 yc w} { set h [expr {$w/2.0}]; R $layer $x1 [expr {$yc-$h}] $x2 [expr {$yc+$h}] }
proc VW {layer xc y1 y2 w} { set h [expr {$w/2.0}]; R $layer [expr {$xc-$h}] $y1 [expr {$xc+$h}] $y2 }
proc SQ {layer xc yc a} { set h [expr {$a/2.0}]; R $layer [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}] }
proc V1 {x y} { SQ m1 $x $y 0.44; SQ m2 $x $y 0.44; SQ via1 $x $y 0.26 }
proc V2 {x y} { SQ m2 $x $y 0.5;  SQ m3 $x $y 0.6;  SQ via2 $x $y 0.28 }
proc V3 {x y} { SQ m3 $x $y 0.6;  SQ m4 $x $y 0.6;  SQ via3 $x $y 0.32 }

# vertical source/drain contact strip over diffusion [ya, yb] at x = xc:
# diffusion contact, li, mcon, metal1
proc SD {ctype xc ya yb} {
    R $ctype [expr {$xc-0.15}] [expr {$ya+0.12}] [expr {$xc+0.15}] [expr {$yb-0.12}]
    R li     [expr {$xc-0.15}] [expr {$ya+0.02}] [expr {$xc+0.15}] [expr {$yb-0.02}]
    R mcon   [expr {$xc-0.15}] [expr {$ya+0.2}]  [expr {$xc+0.15}] [expr {$yb-0.2}]
    R m1     [expr {$xc-0.2}]  [expr {$ya+0.1}]  [expr {$xc+0.2}]  [expr {$yb-0.1}]
}
# poly contact pad [x1,x2] x [y1,y2] on existing poly, li over it, mcon and
# metal1 at xm
proc PC {x1 y1 x2 y2 xm} {
    R poly [expr {$x1-0.1}] [expr {$y1-0.1}] [expr {$x2+0.1}] [expr {$y2+0.1}]
    R pc $x1 $y1 $x2 $y2
    R li [expr {$x1-0.1}] $y1 [expr {$x2+0.1}] $y2
    set yc [expr {($y1+$y2)/2.0}]
    R mcon [expr {$xm-0.15}] [expr {$yc-0.15}] [expr {$xm+0.15}] [expr {$yc+0.15}]
    R m1 [expr {$xm-0.25}] [expr {$yc-0.25}] [expr {$xm+0.25}] [expr {$yc+0.25}]
}
# tap ring (ptap on vss or ntap in n-well): diffusion, contact, li and metal1,
# outer edge x1 y1 x2 y2, width 0.9
proc RING {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    set w 0.9
    foreach {a b cc dd} [list $x1 $y1 $x2 [expr {$y1+$w}] \
                              $x1 [expr {$y2-$w}] $x2 $y2 \
                              $x1 $y1 [expr {$x1+$w}] $y2 \
                              [expr {$x2-$w}] $y1 $x2 $y2] {
        R $d $a $b $cc $dd
        R li [expr {$a+0.1}] [expr {$b+0.1}] [expr {$cc-0.1}] [expr {$dd-0.1}]
        R m1 [expr {$a+0.1}] [expr {$b+0.1}] [expr {$cc-0.1}] [expr {$dd-0.1}]
    }
    foreach {a b cc dd} [list $x1 $y1 $x2 [expr {$y1+$w}] \
                              $x1 [expr {$y2-$w}] $x2 $y2 \
                              $x1 $y1 [expr {$x1+$w}] $y2 \
                              [expr {$x2-$w}] $y1 $x2 $y2] {
        R $c [expr {$a+0.3}] [expr {$b+0.3}] [expr {$cc-0.3}] [expr {$dd-0.3}]
        R mcon [expr {$a+0.3}] [expr {$b+0.3}] [expr {$cc-0.3}] [expr {$dd-0.3}]
    }
}

# ------------------------------------------------------- channel bookkeeping
# stubs: net x yblock  (metal2 from yblock to the net's track, via2 there)
set stubs {}
proc STUB {net x y} { lappend ::stubs [list $net $x $y] }

# a row of gates on one diffusion strip: S/D strip centres
set G 0.8
proc sdx {x0 L k} { expr {$x0 + $::G/2.0 + $k*($L+$::G)} }
proc gx  {x0 L k} { expr {$x0 + $::G + $k*($L+$::G)} }
# arrays of NC poly columns (dummy, NC-2 gates, dummy): the dummy columns are
# poly over field, DG further out, beside the active rows' diffusion ends
set DG 0.6
set NC 6
proc gxd {x0 k} {
    set x [expr {$x0 + $::G + $k*($::L+$::G)}]
    if {$k >= 1} { set x [expr {$x + $::DG}] }
    if {$k >= $::NC-1} { set x [expr {$x + $::DG}] }
    return $x
}
proc sdxd {x0 k} {
    set last [expr {$::NC-1}]
    if {$k == 0} { return [expr {[gxd $x0 0] - $::G/2.0}] }
    if {$k == $::NC} { return [expr {[gxd $x0 $last] + $::L + $::G/2.0}] }
    if {$k == $last} { return [expr {[gxd $x0 [expr {$last-1}]] + $::L + $::G/2.0}] }
    return [expr {[gxd $x0 $k] - $::G/2.0}]
}
# contact columns and diffusion extent of a row: all for a dummy row (one
# net), the inner ones otherwise
proc rowks {nets} {
    set all {}
    for {set k 0} {$k <= $::NC} {incr k} { lappend all $k }
    if {[llength [lsort -unique $nets]] == 1} { return $all }
    return [lrange $all 1 end-1]
}
proc rowx {x0 nets} {
    set last [expr {$::NC-1}]
    if {[llength [lsort -unique $nets]] == 1} { return [list [expr {[gxd $x0 0]-$::G}] [expr {[gxd $x0 $last]+$::L+$::G}]] }
    return [list [expr {[gxd $x0 1]-$::G}] [expr {[gxd $x0 [expr {$last-1}]]+$::L+$::G}]]
}

# ------------------------------------------------------------ mirror array
# Seven rows on eleven shared poly columns (all gates ib), dummy columns 0
# and 10 (poly beside the rows' ends), and dummy diffusion rows 0 and 8 on vss
# beyond the poly bars (diffusion only: a dummy gate on ib would load ib with
# its junction leakage, 3.8% of f0 at ff 70 C).  Rows: sinkP-A, sinkN-A,
# tails P|N|N, reference, tails N|P|P, sinkN-B, sinkP-B, so that p and n
# alternate about the reference.  Each row holds nine units: a tail or
# reference row three strings of three, and the two rows of one sink three
# strings of six, the middle string split between them at sink3.
set L 16.0
set W 4.0
set RP 5.0
set NC 11
set mrows {
    {vss vss vss vss vss vss vss vss vss vss vss vss}
    {outp outp sinkp1 sinkp2 sinkp3 sinkp4 sinkp5 vss sinkp5 sinkp4 sinkp3 sinkp3}
    {outn outn sinkn1 sinkn2 sinkn3 sinkn4 sinkn5 vss sinkn5 sinkn4 sinkn3 sinkn3}
    {tailp tailp tailpm1 tailpm2 vss tailnm2 tailnm1 tailn tailnm1 tailnm2 vss vss}
    {ib ib refm1 refm2 vss refm2 refm1 ib refm1 refm2 vss vss}
    {tailn tailn tailnm1 tailnm2 vss tailpm2 tailpm1 tailp tailpm1 tailpm2 vss vss}
    {vss vss sinkn5 sinkn4 sinkn3 sinkn2 sinkn1 outn sinkn1 sinkn2 sinkn3 sinkn3}
    {vss vss sinkp5 sinkp4 sinkp3 sinkp2 sinkp1 outp sinkp1 sinkp2 sinkp3 sinkp3}
    {vss vss vss vss vss vss vss vss vss vss vss vss}
}
set mglobal {vss outp outn tailp tailn ib}
set mbusnets {vss ib outp outn tailp tailn
    sinkp1 sinkp2 sinkp3 sinkp4 sinkp5 sinkn1 sinkn2 sinkn3 sinkn4 sinkn5
    tailpm1 tailpm2 tailnm1 tailnm2 refm1 refm2}
# metal2 track of a row's t-th net: a sink row has seven
proc mtrack {yr t} { expr {$yr + 0.35 + 0.6*$t} }
set BP 1.2
set mx0 [expr {3.0 + [llength $mbusnets]*$BP + 1.5}]
set my0 3.0
set mxe [expr {[gxd $mx0 [expr {$NC-1}]] + $L + $G}]
set nrow [llength $mrows]
# Three poly sections (rows 0-3, row 4, rows 5-8) with a p-tap strip between
# them, so that no diffusion lies over 15 um from a tap (LU.2).
set y $my0
for {set r 0} {$r < $nrow} {incr r} {
    if {$r == 1 || $r == 8} { set y [expr {$y - $RP + $W + 2.0}] }
    if {$r == 4} { set y [expr {$y - $RP + $W + 3.7}] }
    if {$r == 5} { set y [expr {$y - $RP + $W + 2.4}] }
    set rowy_m($r) $y
    set y [expr {$y + $RP}]
}
set mtop [expr {$rowy_m(8) + $W}]
set strip1 [expr {$rowy_m(3) + $W + 0.8}]
set strip2 [expr {$rowy_m(4) + $W + 0.8}]
# bus x of each net (right to left from the array)
set i 0
foreach n $mbusnets { set mbx($n) [expr {$mx0 - 1.5 - $i*$BP}]; incr i }
foreach n $mbusnets { set mlo($n) 1e9; set mhi($n) -1e9 }
for {set r 0} {$r < $nrow} {incr r} {
    set yr $rowy_m($r)
    set nets [lindex $mrows $r]
    lassign [rowx $mx0 $nets] xa xz
    R ndiff $xa $yr $xz [expr {$yr+$W}]
    set uniq {}
    foreach n $nets { if {[lsearch $uniq $n] < 0} { lappend uniq $n } }
    foreach k [rowks $nets] {
        set n [lindex $nets $k]
        set xc [sdxd $mx0 $k]
        SD ndc $xc $yr [expr {$yr+$W}]
        set yt [mtrack $yr [lsearch $uniq $n]]
        V1 $xc $yt
    }
    foreach n $uniq {
        set yt [mtrack $yr [lsearch $uniq $n]]
        set xr -1e9
        foreach k [rowks $nets] { if {[lindex $nets $k] eq $n} { set xr [sdxd $mx0 $k] } }
        HW m2 $mbx($n) [expr {$xr+0.2}] $yt 0.4
        V2 $mbx($n) $yt
        if {$yt < $mlo($n)} { set mlo($n) $yt }
        if {$yt > $mhi($n)} { set mhi($n) $yt }
    }
}
# poly columns and lvt channels by section; each section has a poly bar with
# the ib contact at its left end
set xb1 [gxd $mx0 0]
set xb2 [expr {[gxd $mx0 [expr {$NC-1}]] + $L}]
set sections [list \
    [list [expr {$rowy_m(1)-1.5}] [expr {$rowy_m(3)+$W+0.3}] [expr {$rowy_m(1)-1.5}]] \
    [list [expr {$rowy_m(4)-1.5}] [expr {$rowy_m(4)+$W+0.3}] [expr {$rowy_m(4)-1.5}]] \
    [list [expr {$rowy_m(5)-0.3}] [expr {$rowy_m(7)+$W+1.5}] [expr {$rowy_m(7)+$W+0.5}]]]
foreach sec $sections {
    lassign $sec ya yb ybar
    for {set k 0} {$k < $NC} {incr k} {
        set x [gxd $mx0 $k]
        R poly $x $ya [expr {$x+$L}] $yb
    }
    R poly $xb1 $ybar $xb2 [expr {$ybar+1.0}]
    PC [expr {$xb1+0.3}] [expr {$ybar+0.3}] [expr {$xb1+2.3}] [expr {$ybar+0.7}] [expr {$xb1+1.0}]
    set yib [expr {$ybar+0.5}]
    V1 [expr {$xb1+1.0}] $yib
    HW m2 $mbx(ib) [expr {$xb1+1.2}] $yib 0.4
    V2 $mbx(ib) $yib
    if {$yib > $mhi(ib)} { set mhi(ib) $yib }
    if {$yib < $mlo(ib)} { set mlo(ib) $yib }
}
for {set k 0} {$k < $NC} {incr k} {
    set x [gxd $mx0 $k]
    for {set r 1} {$r < $nrow-1} {incr r} {
        set yr $rowy_m($r)
        if {($k == 0 || $k == $NC-1) && [llength [rowks [lindex $mrows $r]]] <= $NC} continue
        R nfetlvt $x $yr [expr {$x+$L}] [expr {$yr+$W}]
    }
}
set mblocktop [expr {$mtop + 4.0}]
foreach n $mbusnets {
    if {[lsearch $mglobal $n] >= 0} {
        VW m3 $mbx($n) [expr {$mlo($n)-0.3}] [expr {$mblocktop+0.3}] 0.5
        V2 $mbx($n) $mblocktop
        STUB $n $mbx($n) $mblocktop
    } else {
        VW m3 $mbx($n) [expr {$mlo($n)-0.3}] [expr {$mhi($n)+0.3}] 0.5
    }
}
# substrate ring
set mrx1 [expr {$mbx([lindex $mbusnets end]) - 1.7}]
set mrx2 [expr {$mxe + 1.5}]
set mry1 [expr {$my0 - 3.2}]
set mry2 [expr {$mtop + 3.0}]
RING p $mrx1 $mry1 $mrx2 $mry2
foreach ys [list $strip1 $strip2] {
    R psd $mrx1 $ys $mrx2 [expr {$ys+0.8}]
    R psc [expr {$mx0-0.5}] [expr {$ys+0.3}] [expr {$mxe+0.5}] [expr {$ys+0.5}]
    R li $mrx1 [expr {$ys+0.2}] $mrx2 [expr {$ys+0.6}]
    R mcon [expr {$mx0-0.5}] [expr {$ys+0.3}] [expr {$mxe+0.5}] [expr {$ys+0.5}]
    R m1 $mrx1 [expr {$ys+0.2}] $mrx2 [expr {$ys+0.6}]
}
V1 [expr {$mrx2-0.45}] [expr {$mry2-0.45}]
STUB vss [expr {$mrx2-0.45}] [expr {$mry2-0.45}]

# ------------------------------------------------------------------ gm1 quad
# Each gm1 device is one W=8 unit (the kit's models are binned by width, so
# halves would not simulate as the schematic's W=8).  Cross-coupled 2 x 2:
#   row A: M4 M7      row B: M6 M5
# so that each pair (M4/M5 on tailp, M6/M7 on tailn) has its two devices on
# a diagonal and both pairs share the array's centre.  Dummy poly columns at
# both ends of both rows, on vss.
# The quad sits under the mirror, right-aligned with it and sharing the
# bottom edge of its substrate ring; its metal3 buses rise over the mirror's
# devices, which use metal2 and below, to the channel.
set NC 4
set gW 8.0
set gbusnets {vss xn xp tailp tailn inp inn outp outn}
set gwidth [expr {1.5 + [llength $gbusnets]*$BP + 1.5 + [gxd 0 3] + $L + $G + 1.5}]
set gx0base [expr {$mrx2 - $gwidth}]
set gx0 [expr {$gx0base + 1.5 + [llength $gbusnets]*$BP + 1.5}]
set gxe [expr {[gxd $gx0 3] + $L + $G}]
set gry2 [expr {$mry1 + 0.9}]
set gyA [expr {$gry2 - 1.0 - 0.75*4 - 1.7 - $gW}]
set gyB [expr {$gyA - $gW - 1.0}]
set grows [list \
    [list $gyA {tailp tailp xn tailn tailn} {vss inp outn vss} up] \
    [list $gyB {tailn tailn xp tailp tailp} {vss inn outp vss} down]]
set i 0
foreach n $gbusnets { set gbx($n) [expr {$gx0 - 1.5 - $i*$BP}]; set glo($n) 1e9; set ghi($n) -1e9; incr i }
set gtrk {inp outp inn outn vss}
foreach row $grows {
    lassign $row yr sdnets gnets dir
    lassign [rowx $gx0 $sdnets] xa xz
    R ndiff $xa $yr $xz [expr {$yr+$gW}]
    set uniq {}
    foreach n $sdnets { if {[lsearch $uniq $n] < 0} { lappend uniq $n } }
    foreach k [rowks $sdnets] {
        set n [lindex $sdnets $k]
        set xc [sdxd $gx0 $k]
        SD ndc $xc $yr [expr {$yr+$gW}]
        set yt [expr {$yr + 0.6 + 0.9*[lsearch $uniq $n]}]
        V1 $xc $yt
    }
    foreach n $uniq {
        set yt [expr {$yr + 0.6 + 0.9*[lsearch $uniq $n]}]
        set xr -1e9
        foreach k [rowks $sdnets] { if {[lindex $sdnets $k] eq $n} { set xr [sdxd $gx0 $k] } }
        HW m2 $gbx($n) [expr {$xr+0.2}] $yt 0.4
        V2 $gbx($n) $yt
        if {$yt < $glo($n)} { set glo($n) $yt }
        if {$yt > $ghi($n)} { set ghi($n) $yt }
    }
    # gates
    for {set k 0} {$k < $NC} {incr k} {
        set n [lindex $gnets $k]
        set x [gxd $gx0 $k]
        set xm [expr {$x + $L/2.0}]
        set t [lsearch $gtrk $n]
        if {$dir eq "up"} {
            R poly $x [expr {$yr-0.3}] [expr {$x+$L}] [expr {$yr+$gW+1.3}]
            PC [expr {$x+0.3}] [expr {$yr+$gW+0.6}] [expr {$x+$L-0.3}] [expr {$yr+$gW+1.0}] $xm
            set yt [expr {$yr + $gW + 1.7 + 0.75*$t}]
            VW m1 $xm [expr {$yr+$gW+0.6}] $yt 0.44
        } else {
            R poly $x [expr {$yr-1.3}] [expr {$x+$L}] [expr {$yr+$gW+0.3}]
            PC [expr {$x+0.3}] [expr {$yr-1.0}] [expr {$x+$L-0.3}] [expr {$yr-0.6}] $xm
            set yt [expr {$yr - 1.7 - 0.75*$t}]
            VW m1 $xm $yt [expr {$yr-0.6}] 0.44
        }
        if {$k > 0 && $k < $NC-1} { R nfetlvt $x $yr [expr {$x+$L}] [expr {$yr+$gW}] }
        V1 $xm $yt
        if {![info exists gtx($n,$dir)] || $xm > $gtx($n,$dir)} { set gtx($n,$dir) $xm }
        set gty($n,$dir) $yt
    }
}
foreach key [array names gtx] {
    lassign [split $key ,] n dir
    set yt $gty($n,$dir)
    HW m2 $gbx($n) [expr {$gtx($key)+0.22}] $yt 0.4
    V2 $gbx($n) $yt
    if {$yt < $glo($n)} { set glo($n) $yt }
    if {$yt > $ghi($n)} { set ghi($n) $yt }
}
set gblocktop $mblocktop
foreach n $gbusnets {
    VW m3 $gbx($n) [expr {$glo($n)-0.3}] [expr {$gblocktop+0.3}] 0.5
    V2 $gbx($n) $gblocktop
    STUB $n $gbx($n) $gblocktop
}
set grx1 [expr {$gbx(outn) - 1.7}]
set grx2 [expr {$gxe + 1.5}]
set gry1 [expr {$gyB - 1.7 - 3.0 - 2.0}]
RING p $grx1 $gry1 $grx2 $gry2

# ----------------------------------------------------------- global channel
# track order: xp and xn at the top, each beside its own output, with a free
# track below them ("-")
set chnets {inp inn tailp tailn ib cmc vss avdd - xp outp outn xn}
set chy0 [expr {max($mblocktop, $gblocktop) + 3.0}]
set TP 1.6
set i 0
foreach n $chnets { set chy($n) [expr {$chy0 + $i*$TP}]; incr i }
set chtop [expr {$chy0 + ([llength $chnets]-1)*$TP}]

# ---------------------------------------------------------------- MIM array
# Core: 4 columns x 5 rows; row 0 (bottom) holds the trims, rows 1-4 the
# 30x30 units.  Each column has a metal2 bus channel on its left (outp outn xp xn
# vss); top plates reach it in metal4 (via3, via2), bottom plates in metal3
# (via2).  A ring of narrow dummy MIMs on one vss metal3 ring surrounds it.
set CW 30.0
set PM 0.5
set PG 1.2
set CH 6.8
set DW 6.0
# bus order: each of xp and xn beside its own follower's output, whose swing
# follows it, and vss in the middle
set capbus {xp outp vss outn xn}
set cx0 0.0
set cy0 [expr {$chtop + 6.0}]
set ringw [expr {$DW + 2*$PM + 0.5}]
set colpitch [expr {$CH + $CW + 2*$PM}]
# column plate left edges; channel left edge of column c = plate edge - CH
for {set c 0} {$c < 4} {incr c} {
    set chx($c) [expr {$cx0 + $ringw + $PG + $c*$colpitch}]
    set plx($c) [expr {$chx($c) + $CH}]
}
set corex2 [expr {$plx(3) + $CW + 2*$PM}]
# rows from the bottom: small row first
set rowh {33.0 31.0 31.0 31.0 31.0}
set ry [expr {$cy0 + $ringw + $PG}]
for {set r 0} {$r < 5} {incr r} { set rowy($r) $ry; set ry [expr {$ry + [lindex $rowh $r] + $PG}] }
set corey2 [expr {$ry - $PG}]
# big units: r 1..4, c 0..3, C1 (xp) and C3 (xn) in the middle, C_out A/B
# alternating along a snake
set order {}
for {set r 1} {$r <= 4} {incr r} {
    if {$r % 2} { set cs {0 1 2 3} } else { set cs {3 2 1 0} }
    foreach c $cs { lappend order [list $r $c] }
}
set caps {}
set ab 0
foreach rc $order {
    lassign $rc r c
    if {$rc eq {2 1}} { lappend caps [list $r $c 0 30 xp vss]; continue }
    if {$rc eq {3 2}} { lappend caps [list $r $c 0 30 xn vss]; continue }
    if {$ab % 2 == 0} { lappend caps [list $r $c 0 30 outp outn] } else { lappend caps [list $r $c 0 30 outn outp] }
    incr ab
}
# trims in row 0: C5 | C2 over C4 | C21 over C22 | C6
lappend caps [list 0 0 0 16.2 xp xn]
lappend caps [list 0 1 0 9.4 xp vss]
lappend caps [list 0 1 [expr {9.4 + 2*$PM + $PG + 0.3}] 9.4 xn vss]
lappend caps [list 0 2 0 14.4 outp outn]
lappend caps [list 0 2 [expr {14.4 + 2*$PM + $PG + 0.3}] 14.4 outn outp]
lappend caps [list 0 3 0 16.2 xn xp]
set ringy1 $cy0
set ringy2 [expr {$corey2 + $PG + $ringw}]
set ringx1 $cx0
set ringx2 [expr {$corex2 + $PG + $ringw}]
R m3 $ringx1 $ringy1 $ringx2 $ringy2
E m3 [expr {$ringx1+$ringw}] [expr {$ringy1+$ringw}] [expr {$ringx2-$ringw}] [expr {$ringy2-$ringw}]
foreach cap $caps {
    lassign $cap r c dy s top bot
    set px $plx($c)
    set py [expr {$rowy($r) + $dy}]
    set x1 [expr {$px + $PM}]
    set y1 [expr {$py + $PM}]
    set x2 [expr {$x1 + $s}]
    set y2 [expr {$y1 + $s}]
    R m3 $px $py [expr {$x2+$PM}] [expr {$y2+$PM}]
    R mimcap $x1 $y1 $x2 $y2
    set ym [expr {($y1+$y2)/2.0}]
    # top plate: one 2 um contact near the left edge, so that little metal4
    # lies over the bottom plate (Magic adds metal4-metal3 overlap through the
    # MIM), and a metal4 tab to the bus, via3 + via2 down to metal2
    set bt [expr {$chx($c) + 1.4 + [lsearch $capbus $top]*1.0}]
    set yt [expr {$ym + $s/4.0}]
    R mimcc [expr {$x1+0.5}] [expr {$yt-1.0}] [expr {$x1+2.5}] [expr {$yt+1.0}]
    R m4 [expr {$x1+0.3}] [expr {$yt-1.2}] [expr {$x1+2.7}] [expr {$yt+1.2}]
    HW m4 [expr {$bt-0.3}] [expr {$x1+1.0}] $yt 0.8
    set k "$c,$top"
    if {![info exists capuse($k)] || $yt > $capuse($k)} { set capuse($k) $yt }
    V3 $bt $yt
    VW m3 $bt $yt [expr {$yt-0.6}] 0.6
    V2 $bt [expr {$yt-0.6}]
    # bottom plate: metal3 tab to the bus, via2
    set bb [expr {$chx($c) + 1.4 + [lsearch $capbus $bot]*1.0}]
    set yb [expr {$ym - $s/4.0}]
    HW m3 [expr {$bb-0.3}] $px $yb 0.8
    set k "$c,$bot"
    if {![info exists capuse($k)] || $yb > $capuse($k)} { set capuse($k) $yb }
    V2 $bb $yb
}
# channel buses, down through the dummy ring to the global channel
set ringy1 $cy0
set ringy2 [expr {$corey2 + $PG + $ringw}]
set ringx1 $cx0
set ringx2 [expr {$corex2 + $PG + $ringw}]
for {set c 0} {$c < 4} {incr c} {
    set i 0
    foreach n $capbus {
        set bx [expr {$chx($c) + 1.4 + $i*1.0}]
        incr i
        if {![info exists capuse($c,$n)]} continue
        VW m2 $bx [expr {$cy0 - 0.5}] [expr {$capuse($c,$n) + 0.5}] 0.5
        STUB $n $bx [expr {$cy0 - 0.5}]
    }
}
# dummy ring: one vss metal3 ring with MIM pieces, each top plate shorted to
# it by via3 outside the MIM
proc DUMMY {x1 y1 x2 y2 vx vy} {
    R mimcap $x1 $y1 $x2 $y2
    set xc [expr {($x1+$x2)/2.0}]
    set yc [expr {($y1+$y2)/2.0}]
    R mimcc [expr {$xc-1.0}] [expr {$yc-1.0}] [expr {$xc+1.0}] [expr {$yc+1.0}]
    R m4 [expr {$xc-1.2}] [expr {$yc-1.2}] [expr {$xc+1.2}] [expr {$yc+1.2}]
    R m4 [expr {min($xc,$vx)-0.3}] [expr {min($yc,$vy)-0.3}] [expr {max($xc,$vx)+0.3}] [expr {max($yc,$vy)+0.3}]
    V3 $vx $vy
}
set dl [expr {$ringx1 + 1.0}]
set dr [expr {$ringx2 - 1.0 - $DW}]
set db [expr {$ringy1 + 1.0}]
set dt [expr {$ringy2 - 1.0 - $DW}]
# side columns, one piece per row, plus corners
for {set r 0} {$r < 5} {incr r} {
    set y1 [expr {$rowy($r) + $PM}]
    set y2 [expr {$rowy($r) + [lindex $rowh $r] - $PM}]
    DUMMY $dl $y1 [expr {$dl+$DW}] $y2 [expr {$ringx1+0.5}] [expr {($y1+$y2)/2}]
    DUMMY $dr $y1 [expr {$dr+$DW}] $y2 [expr {$ringx2-0.5}] [expr {($y1+$y2)/2}]
}
foreach {x y vx vy} [list $dl $db [expr {$ringx1+0.5}] [expr {$ringy1+0.5}] \
                          $dr $db [expr {$ringx2-0.5}] [expr {$ringy1+0.5}] \
                          $dl $dt [expr {$ringx1+0.5}] [expr {$ringy2-0.5}] \
                          $dr $dt [expr {$ringx2-0.5}] [expr {$ringy2-0.5}]] {
    DUMMY $x $y [expr {$x+$DW}] [expr {$y+$DW}] $vx $vy
}
for {set c 0} {$c < 4} {incr c} {
    set x1 [expr {$plx($c) + $PM}]
    set x2 [expr {$x1 + $CW}]
    DUMMY $x1 $db $x2 [expr {$db+$DW}] [expr {($x1+$x2)/2}] [expr {$ringy1+0.5}]
    DUMMY $x1 $dt $x2 [expr {$dt+$DW}] [expr {($x1+$x2)/2}] [expr {$ringy2-0.5}]
}
# ring to the vss buses where they pass under it
for {set c 0} {$c < 4} {incr c} {
    if {![info exists capuse($c,vss)]} continue
    set bx [expr {$chx($c) + 1.4 + [lsearch $capbus vss]*1.0}]
    V2 $bx [expr {$ringy1 + 0.5}]
}
set capx2 $ringx2
set capy2 $ringy2

# --------------------------------------------------------------- pfet loads
# One row of 20 fingers W=10 L=1, gates cmc; drains in the order
# xp xn xn xp xp xn xn xp xp xn so that both loads share one centroid.
set px0base [expr {$capx2 + 4.0}]
set pL 1.0
set pW 10.0
set pbusnets {avdd xp xn cmc}
set px0 [expr {$px0base + 3.0 + [llength $pbusnets]*$BP + 1.0}]
set py0 [expr {$chtop + 12.0}]
set pxe [expr {$px0 + 20*$pL + 21*$G}]
set i 0
foreach n $pbusnets { set pbx($n) [expr {$px0 - 1.5 - $i*$BP}]; incr i }
set drains {xp xn xn xp xp xn xn xp xp xn}
R pdiff $px0 $py0 $pxe [expr {$py0+$pW}]
set ptr(avdd) [expr {$py0 + 1.0}]
set ptr(xp) [expr {$py0 + 2.0}]
set ptr(xn) [expr {$py0 + 3.0}]
for {set k 0} {$k <= 20} {incr k} {
    set xc [sdx $px0 $pL $k]
    SD pdc $xc $py0 [expr {$py0+$pW}]
    if {$k % 2 == 0} { set n avdd } else { set n [lindex $drains [expr {$k/2}]] }
    V1 $xc $ptr($n)
}
foreach n {avdd xp xn} {
    HW m2 $pbx($n) [expr {[sdx $px0 $pL 20]+0.2}] $ptr($n) 0.4
    V2 $pbx($n) $ptr($n)
}
for {set k 0} {$k < 20} {incr k} {
    set x [gx $px0 $pL $k]
    R poly $x [expr {$py0-0.3}] [expr {$x+$pL}] [expr {$py0+$pW+0.6}]
    R pfet $x $py0 [expr {$x+$pL}] [expr {$py0+$pW}]
}
set pgy [expr {$py0+$pW+0.6}]
R poly [gx $px0 $pL 0] $pgy [expr {[gx $px0 $pL 19]+$pL}] [expr {$pgy+0.9}]
PC [expr {[gx $px0 $pL 0]+0.2}] [expr {$pgy+0.25}] [expr {[gx $px0 $pL 19]+$pL-0.2}] [expr {$pgy+0.65}] [expr {[gx $px0 $pL 0]+0.5}]
V1 [expr {[gx $px0 $pL 0]+0.5}] [expr {$pgy+0.45}]
HW m2 $pbx(cmc) [expr {[gx $px0 $pL 0]+0.7}] [expr {$pgy+0.45}] 0.4
V2 $pbx(cmc) [expr {$pgy+0.45}]
set pblockbot [expr {$py0 - 4.0}]
foreach n $pbusnets {
    if {$n eq "cmc"} { set yh [expr {$pgy+0.75}] } else { set yh [expr {$ptr($n)+0.3}] }
    VW m3 $pbx($n) [expr {$pblockbot-0.3}] $yh 0.5
    V2 $pbx($n) $pblockbot
    STUB $n $pbx($n) $pblockbot
}
# n-well with its avdd ring, and the substrate ring outside it
set nwx1 [expr {$pbx(cmc) - 2.0}]
set nwx2 [expr {$pxe + 2.5}]
set nwy1 [expr {$py0 - 2.5}]
set nwy2 [expr {$pgy + 3.0}]
R nwell $nwx1 $nwy1 $nwx2 $nwy2
RING n [expr {$nwx1+0.5}] [expr {$nwy1+0.5}] [expr {$nwx2-0.5}] [expr {$nwy2-0.5}]
V1 [expr {$nwx2-0.95}] [expr {$nwy1+0.95}]
VW m2 [expr {$nwx2-0.95}] [expr {$nwy1+0.95}] [expr {$pblockbot-3.0}] 0.4
STUB avdd [expr {$nwx2-0.95}] [expr {$pblockbot-3.0}]
set prx1 [expr {$nwx1 - 1.5}]
set prx2 [expr {$nwx2 + 1.5}]
set pry1 [expr {$nwy1 - 1.5}]
set pry2 [expr {$nwy2 + 1.5}]
RING p $prx1 $pry1 $prx2 $pry2
V1 [expr {$prx2-0.45}] [expr {$pry1+0.45}]
VW m2 [expr {$prx2-0.45}] [expr {$pry1+0.45}] [expr {$pblockbot-3.0}] 0.4
STUB vss [expr {$prx2-0.45}] [expr {$pblockbot-3.0}]

# ---------------------------------------------------------------- followers
# Each follower (W=8 L=2 lvt) sits in its own p-well on deep n-well; a p-tap
# strip beside the source ties the well to the source (outp, outn).  The
# n-well ring on the deep n-well's edge is on avdd.
set fW 8.0
set fL 2.0
set fx0 [expr {$prx2 + 3.0}]
set fy0 [expr {$chtop + 8.0}]
set DNW 12.4
set DNH 16.0
foreach {side gnet snet} {0 xp outp 1 xn outn} {
    set dx1 [expr {$fx0 + 1.0 + $side*($DNW + 6.5)}]
    set dy1 $fy0
    set dx2 [expr {$dx1 + $DNW}]
    set dy2 [expr {$dy1 + $DNH}]
    R dnwell $dx1 $dy1 $dx2 $dy2
    R nwell [expr {$dx1-0.5}] [expr {$dy1-0.5}] [expr {$dx2+0.5}] [expr {$dy2+0.5}]
    E nwell [expr {$dx1+1.2}] [expr {$dy1+1.2}] [expr {$dx2-1.2}] [expr {$dy2-1.2}]
    set ::pwin($side) [list [expr {$dx1+1.2}] [expr {$dy1+1.2}] [expr {$dx2-1.2}] [expr {$dy2-1.2}]]
    RING n [expr {$dx1-0.2}] [expr {$dy1-0.2}] [expr {$dx2+0.2}] [expr {$dy2+0.2}]
    # p-tap strip, source, gate, drain
    set tx [expr {$dx1 + 2.0}]
    set sx [expr {$tx + 1.3}]
    set fy [expr {$dy1 + 2.3}]
    R psd $tx $fy [expr {$tx+0.6}] [expr {$fy+$fW}]
    R psc [expr {$tx+0.2}] [expr {$fy+0.3}] [expr {$tx+0.4}] [expr {$fy+$fW-0.3}]
    R li [expr {$tx+0.2}] [expr {$fy+0.1}] [expr {$tx+0.4}] [expr {$fy+$fW-0.1}]
    R mcon [expr {$tx+0.2}] [expr {$fy+0.5}] [expr {$tx+0.4}] [expr {$fy+$fW-0.5}]
    R m1 [expr {$tx+0.15}] [expr {$fy+0.4}] [expr {$tx+0.45}] [expr {$fy+$fW-0.4}]
    R ndiff $sx $fy [expr {$sx+2*$G+$fL}] [expr {$fy+$fW}]
    set xs [expr {$sx + $G/2.0}]
    set xd [expr {$sx + 1.5*$G + $fL}]
    SD ndc $xs $fy [expr {$fy+$fW}]
    SD ndc $xd $fy [expr {$fy+$fW}]
    set xg [expr {$sx + $G}]
    R poly $xg [expr {$fy-0.3}] [expr {$xg+$fL}] [expr {$fy+$fW+1.3}]
    R nfetlvt $xg $fy [expr {$xg+$fL}] [expr {$fy+$fW}]
    PC [expr {$xg+0.3}] [expr {$fy+$fW+0.6}] [expr {$xg+$fL-0.3}] [expr {$fy+$fW+1.0}] [expr {$xg+$fL/2.0}]
    # body to source (metal1 bridge over the strips' tops)
    R m1 [expr {$tx+0.15}] [expr {$fy+$fW-0.9}] [expr {$xs+0.2}] [expr {$fy+$fW-0.4}]
    # drain to the n-well ring (avdd)
    R m1 [expr {$xd-0.2}] [expr {$fy+1.0}] [expr {$dx2-0.3}] [expr {$fy+1.6}]
    # stubs down to the channel
    set fbot [expr {$dy1 - 4.0}]
    V1 $xs [expr {$fy+0.5}]
    VW m2 $xs [expr {$fy+0.5}] $fbot 0.4
    STUB $snet $xs $fbot
    V1 [expr {$xg+$fL/2.0}] [expr {$fy+$fW+0.8}]
    VW m2 [expr {$xg+$fL/2.0}] [expr {$fy+$fW+0.8}] [expr {$fbot-0.8}] 0.4
    STUB $gnet [expr {$xg+$fL/2.0}] [expr {$fbot-0.8}]
    V1 [expr {$dx2-0.3}] [expr {$dy1+0.3}]
    VW m2 [expr {$dx2-0.3}] [expr {$dy1+0.3}] $fbot 0.4
    STUB avdd [expr {$dx2-0.3}] $fbot
    set ::fring($side) [list [expr {$dx1-2.5}] [expr {$dy1-2.5}] [expr {$dx2+2.5}] [expr {$dy2+2.5}]]
}
# substrate ring around both followers
set frx1 [lindex $fring(0) 0]
set fry1 [lindex $fring(0) 1]
set frx2 [lindex $fring(1) 2]
set fry2 [lindex $fring(1) 3]
RING p $frx1 $fry1 $frx2 $fry2
V1 [expr {$frx2-0.45}] [expr {$fry1+0.45}]
VW m2 [expr {$frx2-0.45}] [expr {$fry1+0.45}] [expr {$fry1-3.0}] 0.4
STUB vss [expr {$frx2-0.45}] [expr {$fry1-3.0}]

# ------------------------------------------------------ channel: tracks, stubs
set xmin 0.0
set xmax [expr {$frx2 + 1.0}]
set ports {inp inn ib cmc outp outn avdd vss}
foreach n $chnets {
    if {$n eq "-"} continue
    set xs {}
    foreach s $stubs { if {[lindex $s 0] eq $n} { lappend xs [lindex $s 1] } }
    set xr [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {[lsearch $ports $n] >= 0} { set xl $xmin } else { set xl [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] }
    HW m3 $xl $xr $chy($n) 0.8
}
foreach s $stubs {
    lassign $s n x y
    VW m2 $x $y $chy($n) 0.4
    V2 $x $chy($n)
}
# overlap check of the metal2 stubs in the channel
set ns [llength $stubs]
for {set a 0} {$a < $ns} {incr a} {
    lassign [lindex $stubs $a] na xa ya
    set a1 [expr {min($ya,$chy($na))}]; set a2 [expr {max($ya,$chy($na))}]
    for {set b [expr {$a+1}]} {$b < $ns} {incr b} {
        lassign [lindex $stubs $b] nb xb yb
        if {$na eq $nb} continue
        if {abs($xa-$xb) >= 0.9} continue
        set b1 [expr {min($yb,$chy($nb))}]; set b2 [expr {max($yb,$chy($nb))}]
        if {$a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} { puts "STUB CLASH $na $xa and $nb $xb" }
    }
}
# ports on the tracks' left ends
set pi 1
foreach n {inp inn ib cmc outp outn avdd vss} {
    box values 0um [expr {$chy($n)-0.4}]um 1.5um [expr {$chy($n)+0.4}]um
    label $n c m3
    port make $pi
    incr pi
}

# drawn isolated p-well of each follower (inside the n-well ring)
foreach side {0 1} {
    lassign $pwin($side) a b c d
    set A [expr {($c-$a)*($d-$b)}]
    set P [expr {2*(($c-$a)+($d-$b))}]
    puts [format "PWELL %d area %.4g um2 perimeter %.4g um" $side $A $P]
}

select top cell
box values 0 0 0 0
set here [pwd]
cd $outdir
save ligaf_s1
gds write ligaf_s1
cd $here
if {[info exists env(LIGAF_S1_DRC)]} {
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    puts "MAGIC DRC count: $n"
    foreach {why boxes} [drc listall why] { puts "DRC: $why  [llength $boxes] e.g. [lindex $boxes 0]" }
}
quit -noprompt

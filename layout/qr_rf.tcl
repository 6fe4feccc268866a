# ------------------------------------------------------------------------------------------------------------
# qr_rf.tcl  Quarail feedback resistors drawn in Magic
# ------------------------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
rows_start qr_rf

# ============================================================================================================
# Segments
# ============================================================================================================
# A and B are the segments of the P-side and N-side Rf, d a dummy. The two chains share one centroid (ABBA
# repeated) so that a gradient along the row moves both resistances alike.

set pattern    dABBAABBAABBAABBAd
set length     31.25
set trackpitch 0.7

lassign [generate rhigh w 2 l $length m 1 nx 1 bar 0 guard 0 doports 1] segment sx1 sy1 sx2 sy2
set swidth  [expr {$sx2 - $sx1}]
set sheight [expr {$sy2 - $sy1}]
set pitch   [expr {$swidth + 0.9}]
load qr_rf

# The contact heads are 0.33 um inside each end of the segment, on Metal2.
set headlow  0.33
set headhigh [expr {$sheight - 0.33}]

# ============================================================================================================
# Chains
# ============================================================================================================
# Each chain runs from its input end at the bottom of its first segment, alternating top and bottom, to its
# feedback end at the bottom of its last. A net on the top or bottom side is {SIDE TRACK NET}.

array set chain {A {INMP A1 A2 A3 A4 A5 A6 A7 FBP} B {INMN B1 B2 B3 B4 B5 B6 B7 FBN}}
array set count {A 0 B 0}
set ends {}
set xs {}
foreach letter [split $pattern ""] {
    set x [expr {[llength $xs] * $pitch}]
    lappend xs $x
    if {$letter eq "d"} {
        lappend ends [list $x VSS VSS]
        continue
    }
    set k $count($letter)
    set low  [lindex $chain($letter) $k]
    set high [lindex $chain($letter) [expr {$k + 1}]]
    # odd segments enter at the top
    if {$k % 2} {lassign [list $high $low] low high}
    lappend ends [list $x $low $high]
    incr count($letter)
}

# track of each strapped net, counted outwards from the heads: segment chains first, then the dummies' VSS
array set track {top,A1 1 top,A3 1 top,A5 1 top,A7 1 top,B1 2 top,B3 2 top,B5 2 top,B7 2 top,VSS 3
                 bottom,A2 1 bottom,A4 1 bottom,A6 1 bottom,B2 2 bottom,B4 2 bottom,B6 2 bottom,VSS 3}
set ports {VSS INMP FBP INMN FBN}

# ============================================================================================================
# Drawing
# ============================================================================================================

set y0 [expr {4 * $trackpitch + 2.6}]
set ytop [expr {$y0 + $headhigh}]
set ybot [expr {$y0 + $headlow}]
array set span {}
foreach end $ends x $xs {
    lassign $end _ low high
    box values ${x}um ${y0}um ${x}um ${y0}um
    getcell $segment
    set xc [expr {$x + $swidth / 2.0}]
    foreach side {bottom top} net [list $low $high] yh [list $ybot $ytop] sign {-1 1} {
        if {[info exists track($side,$net)]} {
            set yt [expr {$yh + $sign * $track($side,$net) * $trackpitch}]
            paint_box metal2 [expr {$xc - 0.1}] [expr {min($yh, $yt) - 0.15}] [expr {$xc + 0.1}] [expr {max($yh, $yt) + 0.15}]
            paint_via via2 $xc $yt
            lappend span($side,$net) $xc
        } else {
            # a chain's end: Metal2 down to the port at the bottom edge
            paint_box metal2 [expr {$xc - 0.1}] 0 [expr {$xc + 0.1}] [expr {$yh + 0.1}]
            box values [expr {$xc - 0.1}]um 0um [expr {$xc + 0.1}]um 0.3um
            label $net c metal2
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
    }
}

# straps on Metal3
foreach key [array names span] {
    lassign [split $key ,] side net
    set sign [expr {$side eq "top" ? 1 : -1}]
    set yt [expr {($side eq "top" ? $ytop : $ybot) + $sign * $track($key) * $trackpitch}]
    set xa [lindex [lsort -real $span($key)] 0]
    set xb [lindex [lsort -real $span($key)] end]
    if {$net eq "VSS"} {
        set xa [expr {-2.0}]
        set xb [expr {[lindex $xs end] + $swidth + 2.0}]
    }
    paint_box metal3 [expr {$xa - 0.15}] [expr {$yt - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
}

# substrate ring on VSS, the dummies' straps dropped onto it at both ends
set x1 -3.0
set x2 [expr {[lindex $xs end] + $swidth + 3.0}]
set y1 [expr {$ybot - 3 * $trackpitch - 1.6}]
set y2 [expr {$ytop + 3 * $trackpitch + 1.6}]
foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1}] $x1 [expr {$y2 - 1}] $x2 $y2 \
                        $x1 $y1 [expr {$x1 + 1}] $y2 [expr {$x2 - 1}] $y1 $x2 $y2] {
    paint_box psd $a $b $c $d
    set xm [expr {($a + $c) / 2.0}]
    set ym [expr {($b + $d) / 2.0}]
    if {$c - $a > $d - $b} {
        paint_box psc [expr {$a + 0.2}] [expr {$ym - 0.08}] [expr {$c - 0.2}] [expr {$ym + 0.08}]
        paint_box metal1 $a [expr {$ym - 0.25}] $c [expr {$ym + 0.25}]
    } else {
        paint_box psc [expr {$xm - 0.08}] [expr {$b + 0.2}] [expr {$xm + 0.08}] [expr {$d - 0.2}]
        paint_box metal1 [expr {$xm - 0.25}] $b [expr {$xm + 0.25}] $d
    }
}
foreach side {bottom top} sign {-1 1} yh [list $ybot $ytop] {
    set yt [expr {$yh + $sign * $track($side,VSS) * $trackpitch}]
    foreach xv [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
        paint_box metal3 [expr {min($xv, -2.0) - 0.15}] [expr {$yt - 0.15}] [expr {max($xv, -2.0) + 0.15}] [expr {$yt + 0.15}]
        paint_via via2 $xv $yt
        paint_box metal2 [expr {$xv - 0.2}] [expr {$yt - 0.2}] [expr {$xv + 0.2}] [expr {$yt + 0.2}]
        paint_via via1 $xv $yt
    }
}
box values [expr {$x1 + 0.3}]um [expr {$y1 + 0.3}]um [expr {$x1 + 0.7}]um [expr {$y1 + 0.7}]um
label VSS c metal1
port make 1

write_cell

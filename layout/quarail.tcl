# ------------------------------------------------------------------------------------------------------------
# quarail.tcl  Quarail macro assembled from its drawn leaves
# ------------------------------------------------------------------------------------------------------------
# Reads the leaves that `make layout` has just drawn into the output folder. Channel 1 is channel 0 mirrored
# about the bias block. Straps run on Metal5 (horizontal) and Metal4 (vertical buses in the gaps between
# leaves); the leaves carry nothing above Metal4 but the op-amps' capacitors, which no strap crosses.
# VDD and VSS run 3 um wide at this level: 0.3 um lines over the macro's height would drop a millivolt or more
# between the bias block and a leaf, which moves every mirror that the bias feeds.

source [file join [file dirname [info script]] rows.tcl]
set out [file normalize $out]
cd $out

# ============================================================================================================
# Leaves: size and port taps
# ============================================================================================================
# A tap is the centre of a port's label: on a Metal4 trunk in every leaf but qr_rf, whose ports are Metal2 legs
# at its bottom edge and a Metal1 ring. Taps are kept relative to the leaf's lower left corner.

array set size {}
array set tap {}
proc read_leaf {leaf nets} {
    global size tap
    load $leaf
    select top cell
    lassign [box values] x1 y1 x2 y2
    set size($leaf) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach net $nets {
        findlabel $net
        lassign [box values] a b c d
        if {$a == $x1 && $b == $y1 && $c == $x2 && $d == $y2} {error "$leaf has no label $net"}
        set tap($leaf,$net) [list [expr {($a + $c) / 2.0 - $x1}] [expr {($b + $d) / 2.0 - $y1}]]
    }
}

read_leaf qr_bias  {VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA}
read_leaf qr_input {VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN RN}
read_leaf qr_step  {VDD VSS RN S0 S1 S2 S3 S4 S5 FBP FBN}
read_leaf qr_fold  {VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN}
read_leaf qr_opamp {VDD VSS INP INM OUT NOA}
read_leaf qr_rf    {VSS INMP FBP INMN FBN}

rows_start quarail

# ============================================================================================================
# Floorplan
# ============================================================================================================
# Channel coordinates: x as the macro's, y from the channel's edge at the bias outwards. Channel 0 lies above
# the bias, channel 1 below it, mirrored.

set buspitch 0.8
set railwidth 3.0
set westbus  {VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA}
set rightbus {VREF PFOLD PCAS NCAS NFOLD NOA FTP FTN FBP FBN INMP INMN VOUTP VOUTN}
set crossing {VSS VDD VREF PFOLD PCAS NCAS NFOLD NOA}

proc width {net} {
    global railwidth
    return [expr {$net in {VDD VSS} ? $railwidth : 0.3}]
}

# each bus: the two rails, then the signal lines at their pitch
proc bus_lines {x0 nets} {
    global buspitch railwidth
    set xs [dict create VSS [expr {$x0 + $railwidth / 2}] VDD [expr {$x0 + 1.5 * $railwidth + 1.0}]]
    set x [expr {$x0 + 2 * $railwidth + 2.0}]
    foreach net $nets {
        dict set xs $net $x
        set x [expr {$x + $buspitch}]
    }
    return $xs
}

array set westx [bus_lines 1.0 $westbus]
set xleft [expr {$westx(NOA) + 4.0}]
set xinput_end [expr {$xleft + [lindex $size(qr_input) 0]}]
array set rightx [bus_lines [expr {$xinput_end + 3.0}] $rightbus]
set xright [expr {$rightx(VOUTN) + 4.0}]

# right column, from the bias outwards: fold, feedback resistors, op-amp P, op-amp N
set yfold  0.0
set yrf    [expr {$yfold + [lindex $size(qr_fold) 1] + 8.0}]
set yoap   [expr {$yrf + [lindex $size(qr_rf) 1] + 6.0}]
set yoan   [expr {$yoap + [lindex $size(qr_opamp) 1] + 4.0}]
# the offset-step DAC just outside the input stage, so that RN runs a few microns
set ystep  [expr {[lindex $size(qr_input) 1] + 6.0}]
set height [expr {max($yoan + [lindex $size(qr_opamp) 1], $ystep + [lindex $size(qr_step) 1])}]

set gap    4.0
set edge   2.0
set ybase(1) [expr {$edge + $height}]
set ybias    [expr {$ybase(1) + $gap}]
set ybase(0) [expr {$ybias + [lindex $size(qr_bias) 1] + $gap}]
set ytop     [expr {$ybase(0) + $height + $edge}]
set xmax     [expr {max($xright + [lindex $size(qr_fold) 0], $xleft + [lindex $size(qr_bias) 0]) + $edge}]
set ycentre  [expr {$ybias + [lindex $size(qr_bias) 1] / 2.0}]

proc gy {channel y} {
    global ybase ybias
    switch -- $channel {
        0 {return [expr {$ybase(0) + $y}]}
        1 {return [expr {$ybase(1) - $y}]}
        b {return [expr {$ybias + $y}]}
    }
}

# ============================================================================================================
# Placement
# ============================================================================================================

array set inst {}
proc place {name leaf channel x y} {
    global size inst
    lassign $size($leaf) w h
    set y1 [expr {$channel eq "1" ? [gy 1 [expr {$y + $h}]] : [gy $channel $y]}]
    box values ${x}um ${y1}um ${x}um ${y1}um
    getcell $leaf
    if {$channel eq "1"} {upsidedown}
    identify $name
    set inst($name) [list $leaf $channel $x $y]
}

# a leaf port's tap in the macro's coordinates
proc at {name net} {
    global inst tap
    lassign $inst($name) leaf channel x y
    lassign $tap($leaf,$net) dx dy
    return [list [expr {$x + $dx}] [gy $channel [expr {$y + $dy}]]]
}

place bias qr_bias b $xleft 0.0
foreach c {0 1} {
    place in$c   qr_input $c $xleft  0.0
    place step$c qr_step  $c $xleft  $ystep
    place fold$c qr_fold  $c $xright $yfold
    place rf$c   qr_rf    $c $xright $yrf
    place oap$c  qr_opamp $c $xright $yoap
    place oan$c  qr_opamp $c $xright $yoan
}

# ============================================================================================================
# Straps
# ============================================================================================================
# Every Metal5 strap is recorded, and one that would touch another of a different net stops the script, so
# that the drawing is never written with a short.

set straps {}
# A strap of width w from xa to xb; its ends reach 0.15 um past either point, or to the edge of a rail.
proc strap5 {net y xa xb {w 0.3}} {
    global straps
    set x1 [expr {min($xa, $xb) - 0.15}]
    set x2 [expr {max($xa, $xb) + 0.15}]
    foreach s $straps {
        lassign $s n sy s1 s2 sw
        if {$n ne $net && abs($sy - $y) < ($w + $sw) / 2 + 0.3 && $x1 < $s2 + 0.3 && $s1 < $x2 + 0.3} {
            error "strap $net at y $y, x $x1..$x2 touches $n at $sy"
        }
    }
    lappend straps [list $net $y $x1 $x2 $w]
    paint_box metal5 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# the first y from y0 outwards at which a strap of width w over xa..xb keeps its space to every other
proc free_y {channel y0 xa xb {w 0.3}} {
    global straps
    set step [expr {$channel eq "1" ? -0.1 : 0.1}]
    set y [gy $channel $y0]
    while 1 {
        set clear 1
        foreach s $straps {
            lassign $s n sy s1 s2 sw
            if {abs($sy - $y) < ($w + $sw) / 2 + 0.5 && min($xa, $xb) - 0.45 < $s2 && $s1 < max($xa, $xb) + 0.45} {
                set clear 0
                break
            }
        }
        if {$clear} {return $y}
        set y [expr {$y + $step}]
    }
}

# vertical buses, drawn last over the span of their taps; a rail's strap lands on it through an array of vias
array set bus {}
proc bus_tap {key x y {w 0.3}} {
    global bus
    lappend bus($key) $y
    if {$w > 0.3} {
        set h [expr {$w / 2 - 0.1}]
        paint_box via4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    } else {
        paint_via via4 $x $y
    }
}

# a leaf port strapped to a bus line of its net
proc to_bus {key x name port net} {
    lassign [at $name $port] xt yt
    paint_via via4 $xt $yt
    strap5 $net $yt $xt $x
    bus_tap $key $x $yt
}

# west bus: the bias block and both input stages
foreach net {VDD VSS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA} {
    to_bus west,$net $westx($net) bias $net $net
}
foreach c {0 1} {
    foreach net {VDD VSS NB PB VSWN VSWP} {
        to_bus west,$net $westx($net) in$c $net $net
    }
    foreach net {VDD VSS} {
        to_bus west,$net $westx($net) step$c $net $net
    }
}

# RN from the input stage to the DAC: on Metal4 in the gap west of both leaves, away from the fold nodes
set xrn [expr {$xleft - 2.0}]
foreach c {0 1} {
    lassign [at in$c RN] xa ya
    lassign [at step$c RN] xb yb
    foreach xt [list $xa $xb] yt [list $ya $yb] {
        paint_via via4 $xt $yt
        strap5 RN$c $yt $xt $xrn
        paint_via via4 $xrn $yt
    }
    paint_box metal4 [expr {$xrn - 0.15}] [expr {min($ya, $yb) - 0.3}] [expr {$xrn + 0.15}] [expr {max($ya, $yb) + 0.3}]
}

# each channel's right bus
foreach c {0 1} {
    foreach port {VDD VSS PFOLD PCAS NCAS NFOLD FTP FTN FBP FBN} {
        to_bus $c,$port $rightx($port) fold$c $port $port
    }
    to_bus $c,INMP $rightx(INMP) fold$c OUTP INMP
    to_bus $c,INMN $rightx(INMN) fold$c OUTN INMN
    foreach port {FTP FTN FBP FBN} {
        to_bus $c,$port $rightx($port) in$c $port $port
    }
    foreach port {FBP FBN} {
        to_bus $c,$port $rightx($port) step$c $port $port
    }
    foreach side {P N} {
        set name oa[string tolower $side]$c
        to_bus $c,VDD  $rightx(VDD)  $name VDD VDD
        to_bus $c,VSS  $rightx(VSS)  $name VSS VSS
        to_bus $c,VREF $rightx(VREF) $name INP VREF
        to_bus $c,NOA  $rightx(NOA)  $name NOA NOA
        to_bus $c,INM$side  $rightx(INM$side)  $name INM INM$side
        to_bus $c,VOUT$side $rightx(VOUT$side) $name OUT VOUT$side
    }

    # feedback resistors: each Metal2 leg down to its own Metal3 line, west to the bus
    set k 1
    foreach port {INMP INMN FBN FBP} net {INMP INMN VOUTN VOUTP} {
        lassign [at rf$c $port] xt yt
        set yl [gy $c [expr {$yrf - 1.0 - $k}]]
        paint_box metal2 [expr {$xt - 0.1}] [expr {min($yt, $yl) - 0.15}] [expr {$xt + 0.1}] [expr {max($yt, $yl) + 0.15}]
        paint_via via2 $xt $yl
        paint_box metal3 [expr {$rightx($net) - 0.15}] [expr {$yl - 0.15}] [expr {$xt + 0.15}] [expr {$yl + 0.15}]
        paint_via via3 $rightx($net) $yl
        lappend bus($c,$net) $yl
        incr k
    }
    lassign [at rf$c VSS] xt yt
    set xv [expr {$xt - 2.0}]
    paint_via via1 $xt $yt
    paint_box metal2 [expr {$xv - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
    paint_via via2 $xv $yt
    paint_box metal3 [expr {$rightx(VSS) - 0.15}] [expr {$yt - 0.15}] [expr {$xv + 0.15}] [expr {$yt + 0.15}]
    paint_via via3 $rightx(VSS) $yt
    lappend bus($c,VSS) $yt

    # shared nets across the input stage, west bus to right bus
    set y0 [expr {[lindex $size(qr_input) 1] - 70.0}]
    foreach net $crossing {
        set w [width $net]
        set y [free_y $c $y0 $westx($net) $rightx($net) $w]
        strap5 $net $y [expr {$westx($net) - $w / 2 + 0.15}] [expr {$rightx($net) + $w / 2 - 0.15}] $w
        bus_tap west,$net $westx($net) $y $w
        bus_tap $c,$net $rightx($net) $y $w
    }
}

# ============================================================================================================
# Pins
# ============================================================================================================
# Inputs, trim and step pins, bias current, reference and supplies enter at the west edge on Metal5; each output leaves
# on its bus line at the far edge of its channel, on Metal4. VREF enters on the bias block's centre line, so
# that its straps to the two channels are of equal length.

set pins {VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13
          S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15}

proc pin_label {net layer x1 y1 x2 y2} {
    global pins
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make [expr {[lsearch -exact $pins $net] + 1}]
}

proc west_pin {net y x {w 0.3}} {
    strap5 $net $y 0.15 [expr {$x + $w / 2 - 0.15}] $w
    pin_label $net metal5 0.0 [expr {$y - $w / 2}] 1.0 [expr {$y + $w / 2}]
}

foreach c {0 1} {
    foreach port {INP INN T0 T1 T2 T3} pin [list INP$c INN$c T${c}0 T${c}1 T${c}2 T${c}3] {
        lassign [at in$c $port] xt yt
        paint_via via4 $xt $yt
        west_pin $pin $yt $xt
    }
    foreach b {0 1 2 3 4 5} {
        lassign [at step$c S$b] xt yt
        paint_via via4 $xt $yt
        west_pin S$c$b $yt $xt
    }
}

lassign [at bias IBIAS] xt yt
paint_via via4 $xt $yt
west_pin IBIAS $yt $xt

west_pin VREF $ycentre $westx(VREF)
bus_tap west,VREF $westx(VREF) $ycentre
foreach net {VDD VSS} {
    set y [free_y b 10.0 0.0 $westx($net) $railwidth]
    west_pin $net $y $westx($net) $railwidth
    bus_tap west,$net $westx($net) $y $railwidth
}

foreach c {0 1} {
    set yedge [expr {$c == 0 ? $ytop : 0.0}]
    foreach side {P N} {
        set x $rightx(VOUT$side)
        lappend bus($c,VOUT$side) $yedge
        set y1 [expr {$c == 0 ? $yedge - 1.0 : $yedge}]
        pin_label VOUT$side$c metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y1 + 1.0}]
    }
}

# ============================================================================================================
# Buses
# ============================================================================================================

foreach key [array names bus] {
    lassign [split $key ,] where net
    set x [expr {$where eq "west" ? $westx($net) : $rightx($net)}]
    set ys [lsort -real $bus($key)]
    set w [width $net]
    set y1 [expr {max([lindex $ys 0] - $w / 2 - 0.35, 0.0)}]
    set y2 [expr {min([lindex $ys end] + $w / 2 + 0.35, $ytop)}]
    paint_box metal4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# abstract: pins on their own metal, everything else hidden under obstructions
puts "quarail: $xmax x $ytop um"
lef write quarail -hide
set f [open quarail.lef r]
set text [read $f]
close $f
set f [open quarail.lef w]
puts -nonewline $f "# quarail.lef  Abstract of the Quarail macro, written by layout/quarail.tcl (make layout)\n$text"
close $f
write_cell

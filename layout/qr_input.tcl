# ------------------------------------------------------------------------------------------------------------
# qr_input.tcl : Quarail input stage, drawn in Magic
# ------------------------------------------------------------------------------------------------------------
# Every device is drawn finger by finger from the kit's generators, one finger a cell, in rows. Each row has a
# channel below it for drains and sources and a channel above it for gates and the well tie, Metal2 running
# down or up from each terminal to a Metal3 track of its net. A net used in more than one channel gets a
# Metal4 trunk west of the rows.

crashbackups stop
drc off
units microns
set out [lindex $argv end]
if {$out eq "" || ![file isdirectory $out]} {set out build/layout}

cellname rename (UNNAMED) qr_input
load qr_input
box values 0 0 0 0

# ============================================================================================================
# Unit fingers
# ============================================================================================================
# Drain and source contacts sit at l/2 + 0.19 from the finger centre and the top gate contact at w/2 + 0.22
# (kit ruleset, no dogbone for w >= 0.4 and l >= 0.5).

array set unit {}
proc make_unit {name device w l} {
    global unit
    magic::gencell sg13g2::sg13_lv_$device scratch w $w l $l nf 1 m 1 guard 0 botc 0 viagate 0 doports 1
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    select top cell
    lassign [box values] x1 y1 x2 y2
    # terminals from the generator's own port labels, from the lower left corner
    set record [list $def $device $w $l [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach port {D S G} {
        findlabel $port
        lassign [box values] lx ly
        lappend record [expr {$lx - $x1}] [expr {$ly - $y1}]
    }
    load qr_input
    set unit($name) $record
}

make_unit npair nmos 10   5
make_unit pp pmos 10   4
make_unit nsw nmos 10   2
make_unit psw pmos 10   2
make_unit nb nmos 0.5  20
make_unit pb pmos 4    5
make_unit ncell nmos 0.4  100
make_unit ncell2 nmos 0.4  200
make_unit pcell pmos 0.8  50
make_unit pcell2 pmos 0.8  100
make_unit nkey nmos 0.5  0.5
make_unit pkey pmos 1    0.5

# ============================================================================================================
# Rows, bottom to top
# ============================================================================================================
# A finger is UNIT:DRAIN:GATE:SOURCE; gap:N leaves N um. The well of a row is VSS (substrate) or the net
# of its n-well.

proc copies {count token} {lrepeat $count $token}
proc spell {text map} {
    set list {}
    foreach letter [split $text ""] {lappend list [dict get $map $letter]}
    return $list
}

set rows {}

# top sinks, replica among them
# A and B are the side P and side N bases; 1 to 4 the trim units (1 is one 200 um cell), R the replica.
set sinks [dict create \
    A ncell:KTP0:RP:VSS  B ncell:KTN0:RP:VSS  R ncell:RP:RP:VSS  d ncell:VSS:VSS:VSS \
    a ncell2:KTP1:RP:VSS b ncell2:KTN1:RP:VSS \
    p ncell:KTP2:RP:VSS  q ncell:KTN2:RP:VSS \
    s ncell:KTP3:RP:VSS  t ncell:KTN3:RP:VSS \
    u ncell:KTP4:RP:VSS  v ncell:KTN4:RP:VSS]
foreach text {
    dABAd  BABAB  AuBvA  BvAuB  AsRtB  aRb    BpRqA
    AtRsB  BuRvA  AvBuB  BABAB  ABABA  BABAB  dABAA
} {
    lappend rows [list VSS [spell $text $sinks]]
}

# drain switches and trim inverters
set switches {}
foreach side {P N} drain {FTP FTN} {
    lappend switches {*}[copies 22 nkey:$drain:VDD:KT${side}0]
    foreach bit {0 1 2 3} count {1 1 2 4} {
        lappend switches {*}[copies $count nkey:$drain:T$bit:KT$side[expr {$bit + 1}]]
    }
    lappend switches gap:2
}
foreach bit {0 1 2 3} {lappend switches nkey:T${bit}B:T$bit:VSS}
lappend rows [list VSS $switches]

# tail mirror NB, steering mirror MDP to MOP
set mirror [dict create T nb:SN:NB:VSS C nb:RN:NB:VSS I nb:DSP:DSP:VSS O nb:SN:DSP:VSS \
    P nb:RP:DSP:VSS N nb:RN:DSP:VSS d nb:VSS:VSS:VSS]
lappend rows [list VSS [spell dTTTTTCTTTTTd $mirror]]
lappend rows [list VSS [spell dIOIOIOIOIOPNOIOIOIOIOId $mirror]]

# N pair and N switch
# Two rows, ABBA in one and BAAB in the other, so both halves share one centroid.
set npair [dict create A npair:FTP:INP:SN B npair:FTN:INN:SN d npair:VSS:VSS:VSS S nsw:DSN:VSWN:SN]
lappend rows [list VSS [concat [spell dABBAABBAABd $npair] gap:3 [spell SSSS $npair]]]
lappend rows [list VSS [concat [spell dBAABBAABBAd $npair] gap:3 [spell SSSS $npair]]]

# P pair and P switch, own well on SP
set ppair [dict create A pp:FBP:INP:SP B pp:FBN:INN:SP d pp:SP:SP:SP S psw:DSP:VSWP:SP]
lappend rows [list SP [concat [spell dABBAABBAABBAd $ppair] gap:3 [spell SSSSSSSSSSSS $ppair]]]
lappend rows [list SP [concat [spell dBAABBAABBAABd $ppair] gap:3 [spell SSSSSSSSSSSS $ppair]]]
lappend rows [list SP [spell dABBAABBAABBAd $ppair]]
lappend rows [list SP [spell dBAABBAABBAABd $ppair]]

# tail mirror PB, steering mirror MDN to MON
set pmirror [dict create T pb:SP:PB:VDD C pb:RP:PB:VDD I pb:DSN:DSN:VDD O pb:SP:DSN:VDD \
    P pb:RP:DSN:VDD N pb:RN:DSN:VDD d pb:VDD:VDD:VDD]
lappend rows [list VDD [concat [spell dTTTTTCTTTTTd $pmirror] gap:3 [spell dIOIOIOIOIOPNOIOIOIOIOId $pmirror]]]

# drain switches and trim inverters, P side
set switches {}
foreach side {P N} drain {FBP FBN} {
    lappend switches {*}[copies 22 pkey:$drain:VSS:KB${side}0]
    foreach bit {0 1 2 3} count {1 1 2 4} {
        lappend switches {*}[copies $count pkey:$drain:T${bit}B:KB$side[expr {$bit + 1}]]
    }
    lappend switches gap:2
}
foreach bit {0 1 2 3} {lappend switches pkey:T${bit}B:T$bit:VDD}
lappend rows [list VDD $switches]

# bottom sources, replica among them
set sources [dict create \
    A pcell:KBP0:RN:VDD  B pcell:KBN0:RN:VDD  R pcell:RN:RN:VDD  d pcell:VDD:VDD:VDD \
    a pcell2:KBP1:RN:VDD b pcell2:KBN1:RN:VDD \
    p pcell:KBP2:RN:VDD  q pcell:KBN2:RN:VDD \
    s pcell:KBP3:RN:VDD  t pcell:KBN3:RN:VDD \
    u pcell:KBP4:RN:VDD  v pcell:KBN4:RN:VDD]
foreach text {
    dABABABABd  BAuBvAsBAB  ABvRaRuBA  BApRbRqAB  ABuRvBtAB  BAvBsAuBtA  ABABAABABA
} {
    lappend rows [list VDD [spell $text $sources]]
}

# ============================================================================================================
# Geometry
# ============================================================================================================

set x0        40.0
set cellgap   0.3
set pitch     0.7
set margin    0.6
set tapheight 1.0

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via of 0.2 um with its metal ends 0.05 um past it
proc paint_via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# channels: list of {net x} stubs per channel
set nextchannel 0
proc new_channel {} {
    global nextchannel
    incr nextchannel
    return [expr {$nextchannel - 1}]
}

# first pass: place fingers, collect the terminals of every channel
set y 0.0
set placed {}
array set stubs {}
array set wellboxes {}
set rowindex 0
foreach row $rows {
    lassign $row well fingers
    set below [new_channel]
    set above [new_channel]
    set height 0.0
    set x $x0
    foreach finger $fingers {
        if {[string match gap:* $finger]} {
            set x [expr {$x + [lindex [split $finger :] 1]}]
            continue
        }
        lassign [split $finger :] name drain gate source
        lassign $unit($name) def device w l fw fh dxd dyd dxs dys dxg dyg
        if {$fh > $height} {set height $fh}
        lappend placed [list $rowindex $def $x $w $l $fw $fh $drain $gate $source $dxd $dyd $dxs $dxg $dyg]
        set x [expr {$x + $fw + $cellgap}]
    }
    lappend rowinfo [list $well $below $above $height $x]
    incr rowindex
}

# track count of each channel sets the row pitch
array set nets {}
foreach cell $placed {
    lassign $cell rowindex def xll w l fw fh drain gate source dxd dyd dxs dxg dyg
    lassign [lindex $rowinfo $rowindex] well below above
    lappend stubs($below) [list $drain  [expr {$xll + $dxd}]]
    lappend stubs($below) [list $source [expr {$xll + $dxs}]]
    lappend stubs($above) [list $gate   [expr {$xll + $dxg}]]
}
set rowindex 0
foreach info $rowinfo {
    lassign $info well below above
    lappend stubs($above) [list $well [expr {$x0 - 2.5}]]
    incr rowindex
}

# tracks of each channel, nets in order of first use
proc channel_nets {channel} {
    global stubs
    set list {}
    foreach stub $stubs($channel) {
        set net [lindex $stub 0]
        if {[lsearch -exact $list $net] < 0} {lappend list $net}
    }
    return $list
}
set channels {}
for {set c 0} {$c < $nextchannel} {incr c} {
    foreach net [channel_nets $c] {dict lappend channels $net $c}
}

# trunks: every net in more than one channel, ports and probed nets too
set ports {VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN}
set probes {SN SP DSN DSP RP RN}
set trunks {}
foreach net [concat $ports $probes [dict keys $channels]] {
    if {[lsearch -exact $trunks $net] >= 0} continue
    if {[lsearch -exact [concat $ports $probes] $net] >= 0 || [llength [lsort -unique [dict get $channels $net]]] > 1} {
        lappend trunks $net
    }
}
array set trunkx {}
set k 0
foreach net $trunks {
    set trunkx($net) [expr {$x0 - 5.0 - $k * 0.8}]
    incr k
}

# ============================================================================================================
# Drawing
# ============================================================================================================

proc draw_channel {channel ybottom direction yterminal} {
    # direction -1: tracks below the terminals, +1: above
    global stubs pitch trunkx trackspan
    set nets [channel_nets $channel]
    set n [llength $nets]
    array set tracky {}
    set i 0
    foreach net $nets {
        set tracky($net) [expr {$ybottom + 0.4 + $i * $pitch}]
        incr i
    }
    array set span {}
    foreach stub $stubs($channel) {
        lassign $stub net x
        set yt $tracky($net)
        set yterm [dict get $yterminal $x]
        if {$yt < $yterm} {
            paint_box metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yterm + 0.15}]
        } else {
            paint_box metal2 [expr {$x - 0.1}] [expr {$yterm - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        }
        paint_via via2 $x $yt
        if {[info exists span($net)]} {
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    foreach net $nets {
        lassign $span($net) a b
        set yt $tracky($net)
        if {[info exists trunkx($net)]} {
            set a $trunkx($net)
            paint_via via3 $a $yt
            lappend trackspan($net) $yt
        }
        paint_box metal3 [expr {$a - 0.15}] [expr {$yt - 0.15}] [expr {$b + 0.15}] [expr {$yt + 0.15}]
    }
    return [expr {$ybottom + 0.4 + $n * $pitch + 0.2}]
}

array set trackspan {}
set y 0.0
set rowindex 0
set xmax 0.0
foreach info $rowinfo {
    lassign $info well below above height xend
    if {$xend > $xmax} {set xmax $xend}
    set ntracks [llength [channel_nets $below]]
    set ybottom [expr {$y + 0.4 + $ntracks * $pitch + 0.2 + $margin}]

    # fingers
    set terminals {}
    set gates {}
    foreach cell $placed {
        lassign $cell r def xll w l fw fh drain gate source dxd dyd dxs dxg dyg
        if {$r != $rowindex} continue
        box values ${xll}um ${ybottom}um ${xll}um ${ybottom}um
        getcell $def
        set yd [expr {$ybottom + $dyd}]
        foreach xt [list [expr {$xll + $dxd}] [expr {$xll + $dxs}]] {
            dict set terminals $xt $yd
            # narrow fingers: contact metal below the M1.d area, grown downwards, away from the gate contact
            if {$w < 1} {
                paint_box metal1 [expr {$xt - 0.13}] [expr {$yd - 0.25}] [expr {$xt + 0.13}] [expr {$yd + 0.05}]
            }
        }
        set xg [expr {$xll + $dxg}]
        set yg [expr {$ybottom + $dyg}]
        dict set gates $xg $yg
        paint_via via1 $xg $yg
        paint_box metal1 [expr {$xg - 0.13}] [expr {$yg - 0.15}] [expr {$xg + 0.13}] [expr {$yg + 0.15}]
    }
    draw_channel $below $y -1 $terminals

    # well tie along the row, under the gate lines
    set ytap [expr {$ybottom + $height + 0.6}]
    set tx1 [expr {$x0 - 3.0}]
    set tx2 [expr {$xend + 0.3}]
    if {$well eq "VSS"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    paint_box $diff $tx1 $ytap $tx2 [expr {$ytap + $tapheight}]
    paint_box $cont [expr {$tx1 + 0.2}] [expr {$ytap + 0.42}] [expr {$tx2 - 0.2}] [expr {$ytap + 0.58}]
    paint_box metal1 $tx1 [expr {$ytap + 0.25}] $tx2 [expr {$ytap + 0.75}]
    paint_via via1 [expr {$x0 - 2.5}] [expr {$ytap + 0.5}]
    dict set gates [expr {$x0 - 2.5}] [expr {$ytap + 0.5}]
    set ytop [draw_channel $above [expr {$ytap + $tapheight}] 1 $gates]

    if {$well ne "VSS"} {
        lappend wellboxes($well) [list [expr {$ybottom - 0.4}] [expr {$ytap + $tapheight + 0.4}] $xend]
    }
    set y $ytop
    incr rowindex
}

# n-wells, one box over each run of rows on the same net
foreach net [array names wellboxes] {
    set ylow 1e9
    set yhigh -1e9
    set xend 0
    foreach wb $wellboxes($net) {
        lassign $wb a b c
        set ylow [expr {min($ylow, $a)}]
        set yhigh [expr {max($yhigh, $b)}]
        set xend [expr {max($xend, $c)}]
    }
    paint_box nwell [expr {$x0 - 3.4}] $ylow [expr {$xend + 0.7}] $yhigh
}

# trunks, each labelled on Metal4
foreach net $trunks {
    if {![info exists trackspan($net)]} continue
    set ys [lsort -real $trackspan($net)]
    set x $trunkx($net)
    paint_box metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.5}]
    box values [expr {$x - 0.15}]um [lindex $ys 0]um [expr {$x + 0.15}]um [expr {[lindex $ys 0] + 0.3}]um
    label $net c metal4
    if {[lsearch -exact $ports $net] >= 0} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

# ============================================================================================================
# Output
# ============================================================================================================

select top cell
puts "qr_input: [box values] um"
file mkdir $out
cd $out
writeall force
gds write qr_input.gds
quit -noprompt

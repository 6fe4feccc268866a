# ------------------------------------------------------------------------------------------------------------
# rows.tcl  Rows of unit fingers, channels and trunks in Magic
# ------------------------------------------------------------------------------------------------------------
# Sourced by each leaf's script: rows_start, make_unit for its units, rows_draw for its rows, then rows_finish.

crashbackups stop
drc off
units microns
set out [lindex $argv end]
if {$out eq "" || ![file isdirectory $out]} {set out build/layout}

proc rows_start {name} {
    global cell
    set cell $name
    cellname rename (UNNAMED) $name
    load $name
    box values 0 0 0 0
}

# ============================================================================================================
# Unit fingers
# ============================================================================================================

# one device from the kit's generator, loaded as a cell of its own: its lower left corner and size
proc generate {device args} {
    magic::gencell sg13g2::$device scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    select top cell
    return [concat $def [box values]]
}

array set unit {}
proc make_unit {name device w l} {
    global unit cell
    lassign [generate sg13_lv_$device w $w l $l nf 1 m 1 guard 0 botc 0 viagate 0 doports 1] def x1 y1 x2 y2
    # terminals from the generator's port labels, relative to the lower left corner
    set record [list $def $device $w $l [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach port {D S G} {
        findlabel $port
        lassign [box values] lx ly
        lappend record [expr {$lx - $x1}] [expr {$ly - $y1}]
    }
    load $cell
    set unit($name) $record
}

# A finger is UNIT:DRAIN:GATE:SOURCE, and gap:N leaves N um. A row is a list of segments {WELL FINGERS},
# each on its own well (VSS for the substrate, else its n-well net).

proc copies {count token} {lrepeat $count $token}
proc spell {text map} {
    set list {}
    foreach letter [split $text ""] {lappend list [dict get $map $letter]}
    return $list
}

# ============================================================================================================
# Placement
# ============================================================================================================

set x0         40.0
set cellgap    0.3
set segmentgap 8.0
set pitch      0.7
set margin     0.6
set tapheight  1.0

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# 0.2 um via, with lines and tracks ending 0.05 um past it
proc paint_via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# nets of a channel, one track each, in order of first use
proc channel_nets {channel} {
    global stubs
    set list {}
    foreach stub $stubs($channel) {
        set net [lindex $stub 0]
        if {[lsearch -exact $list $net] < 0} {lappend list $net}
    }
    return $list
}

# Each channel runs Metal2 from every terminal to a Metal3 track of its net, and the tracks west to the
# trunks. Terminals are {x y}, and the tracks stack from ybottom up.
proc draw_channel {channel ybottom terminals} {
    global stubs pitch trunkx trackspan
    set nets [channel_nets $channel]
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
        set yterm [dict get $terminals $x]
        set y1 [expr {min($yt, $yterm) - 0.15}]
        set y2 [expr {max($yt, $yterm) + 0.15}]
        paint_box metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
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
    return [expr {$ybottom + 0.4 + [llength $nets] * $pitch + 0.2}]
}

# ============================================================================================================
# Drawing
# ============================================================================================================
# Metal4 trunks west of the rows for ports, probed nets and nets shared by channels, each labelled; the trunks
# of ports are ports in their order.

proc rows_draw {rows ports_ probes_} {
    global x0 cellgap segmentgap pitch margin tapheight unit stubs trunkx trackspan trunks ports probes
    set ports $ports_
    set probes $probes_

    # fingers, and the terminals each channel collects as {net x}
    # The channel below a row takes the drains and sources, the one above it the gates and the well tie.
    set placed {}
    set rowinfo {}
    array set stubs {}
    set channel 0
    set rowindex 0
    foreach row $rows {
        set below $channel
        set above [expr {$channel + 1}]
        set stubs($below) {}
        set stubs($above) {}
        incr channel 2
        set height 0.0
        set segments {}
        set x $x0
        foreach segment $row {
            lassign $segment well fingers
            if {$x > $x0} {set x [expr {$x + $segmentgap}]}
            set start $x
            lappend stubs($above) [list $well [expr {$start - 2.5}]]
            foreach finger $fingers {
                if {[string match gap:* $finger]} {
                    set x [expr {$x + [lindex [split $finger :] 1]}]
                    continue
                }
                lassign [split $finger :] name drain gate source
                lassign $unit($name) def device w l fw fh dxd dyd dxs dys dxg dyg
                if {$fh > $height} {set height $fh}
                lappend placed [list $rowindex $def $x $w $l $drain $gate $source $dxd $dyd $dxs $dxg $dyg]
                lappend stubs($below) [list $drain  [expr {$x + $dxd}]]
                lappend stubs($below) [list $source [expr {$x + $dxs}]]
                lappend stubs($above) [list $gate   [expr {$x + $dxg}]]
                set x [expr {$x + $fw + $cellgap}]
            }
            lappend segments [list $well $start $x]
        }
        lappend rowinfo [list $below $above $height $segments]
        incr rowindex
    }

    set channels {}
    for {set c 0} {$c < $channel} {incr c} {
        foreach net [channel_nets $c] {dict lappend channels $net $c}
    }

    set trunks {}
    foreach net [concat $ports $probes [dict keys $channels]] {
        if {$net in $trunks} continue
        if {$net in [concat $ports $probes] || [llength [dict get $channels $net]] > 1} {
            lappend trunks $net
        }
    }
    array set trunkx {}
    set k 0
    foreach net $trunks {
        set trunkx($net) [expr {$x0 - 5.0 - $k * 0.8}]
        incr k
    }

    array set trackspan {}
    set y 0.0
    set rowindex 0
    foreach info $rowinfo {
        lassign $info below above height segments
        set ybottom [expr {$y + 0.4 + [llength [channel_nets $below]] * $pitch + 0.2 + $margin}]

        # fingers
        set terminals {}
        set gates {}
        foreach cell $placed {
            lassign $cell r def xll w l drain gate source dxd dyd dxs dxg dyg
            if {$r != $rowindex} continue
            box values ${xll}um ${ybottom}um ${xll}um ${ybottom}um
            getcell $def
            set yd [expr {$ybottom + $dyd}]
            foreach xt [list [expr {$xll + $dxd}] [expr {$xll + $dxs}]] {
                dict set terminals $xt $yd
                # The contact metal of a narrow finger is under the M1.d area, so it is grown downwards,
                # away from the gate contact.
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
        draw_channel $below $y $terminals

        # guard ring round each segment, n-well over it
        # The ring's top side runs under the gate lines, where its tie joins the channel above.
        set ytap [expr {$ybottom + $height + 0.6}]
        foreach segment $segments {
            lassign $segment well start end
            set x1 [expr {$start - 3.0}]
            set x2 [expr {$end + 1.3}]
            set y1 [expr {$ybottom - 1.6}]
            set y2 [expr {$ytap + $tapheight}]
            if {$well eq "VSS"} {
                lassign {psd psc} diff cont
            } else {
                lassign {nsd nsc} diff cont
                paint_box nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
            }
            foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1}] $x1 [expr {$y2 - 1}] $x2 $y2 \
                                    $x1 $y1 [expr {$x1 + 1}] $y2 [expr {$x2 - 1}] $y1 $x2 $y2] {
                paint_box $diff $a $b $c $d
                set xm [expr {($a + $c) / 2.0}]
                set ym [expr {($b + $d) / 2.0}]
                if {$c - $a > $d - $b} {
                    paint_box $cont [expr {$a + 0.2}] [expr {$ym - 0.08}] [expr {$c - 0.2}] [expr {$ym + 0.08}]
                    paint_box metal1 $a [expr {$ym - 0.25}] $c [expr {$ym + 0.25}]
                } else {
                    paint_box $cont [expr {$xm - 0.08}] [expr {$b + 0.2}] [expr {$xm + 0.08}] [expr {$d - 0.2}]
                    paint_box metal1 [expr {$xm - 0.25}] $b [expr {$xm + 0.25}] $d
                }
            }
            paint_via via1 [expr {$start - 2.5}] [expr {$ytap + 0.5}]
            dict set gates [expr {$start - 2.5}] [expr {$ytap + 0.5}]
        }
        set y [draw_channel $above [expr {$ytap + $tapheight}] $gates]
        incr rowindex
    }
}

proc rows_finish {} {
    global trunks trunkx trackspan ports
    # trunks, each labelled on Metal4
    foreach net $trunks {
        if {![info exists trackspan($net)]} continue
        set ys [lsort -real $trackspan($net)]
        set x $trunkx($net)
        paint_box metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.5}]
        box values [expr {$x - 0.15}]um [lindex $ys 0]um [expr {$x + 0.15}]um [expr {[lindex $ys 0] + 0.3}]um
        label $net c metal4
        if {$net in $ports} {
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
    }

    write_cell
}

# the cell and its subcells in the output folder, then the GDS
proc write_cell {} {
    global cell out
    select top cell
    puts "$cell: [box values] um"
    file mkdir $out
    cd $out
    writeall force
    gds write $cell.gds
    quit -noprompt
}

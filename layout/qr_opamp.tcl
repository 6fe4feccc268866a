# ------------------------------------------------------------------------------------------------------------
# qr_opamp.tcl  Two-stage Miller op-amp drawn in Magic
# ------------------------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
rows_start qr_opamp

# ============================================================================================================
# Unit fingers
# ============================================================================================================

make_unit pair   nmos 10  20
make_unit load   pmos 5   40
make_unit quiet  pmos 8   40
make_unit sink   nmos 16  40
make_unit source pmos 10  4
make_unit pfloat pmos 2   2
make_unit noa    nmos 2   4
make_unit nfloat nmos 1   2
make_unit nout   nmos 1   1

# ============================================================================================================
# Rows, bottom to top
# ============================================================================================================
set rows {}

# floating-pair sink MNY beside its reference MQN
set sinks [dict create Q sink:NQ:NQ:VSS Y sink:Y:NQ:VSS d sink:VSS:VSS:VSS]
lappend rows [list [list VSS [spell dQYd $sinks]]]

# input pair, common centroid over two rows, with the NOA units, floating NMOS and sink units beside it
# A is M1 (INM), B is M2 (INP); each row is ABBA's half, so both halves share one centroid.
set pair [dict create A pair:D1:INM:TAIL B pair:X:INP:TAIL d pair:VSS:VSS:VSS]
set nsmall [dict create \
    T noa:TAIL:NOA:VSS  Q noa:PQ:NOA:VSS  R noa:ABP:NOA:VSS  d noa:VSS:VSS:VSS \
    F nfloat:X:ABN:Y    G nfloat:ABN:ABN:NR  e nfloat:VSS:VSS:VSS \
    N nout:NR:NR:VSS    M nout:OUT:Y:VSS  f nout:VSS:VSS:VSS]
set psmall [dict create \
    R source:PR:PR:VDD  S source:ABN:PR:VDD  A source:OUT:X:VDD  d source:VDD:VDD:VDD]
lappend rows [list \
    [list VSS [spell dABd $pair]] \
    [list VSS [concat [spell dTTQRd $nsmall] [spell eGFGe $nsmall] [spell fMNMf $nsmall]]]]
lappend rows [list \
    [list VSS [spell dBAd $pair]] \
    [list VDD [spell dARSAd $psmall]]]

# mirror M3 (A, diode) and M4 (B), common centroid over two rows
set mirror [dict create A load:D1:D1:VDD B load:X:D1:VDD d load:VDD:VDD:VDD]
lappend rows [list [list VDD [spell dABd $mirror]]]
lappend rows [list [list VDD [spell dBAd $mirror]]]

# quiet reference MQP between its copies MQC and MPX, and the floating PMOS with its replicas
set quiet [dict create Q quiet:PQ:PQ:VDD C quiet:NQ:PQ:VDD X quiet:X:PQ:VDD]
set pfloat [dict create F pfloat:Y:ABP:X G pfloat:ABP:ABP:PR d pfloat:VDD:VDD:VDD]
lappend rows [list \
    [list VDD [spell CQX $quiet]] \
    [list VDD [spell dGFGd $pfloat]]]

# ============================================================================================================
# Drawing
# ============================================================================================================

rows_draw $rows {VDD VSS INP INM OUT NOA} {X Y}

# ============================================================================================================
# Nulling resistor and Miller capacitors
# ============================================================================================================
# Both stand east of the rows. Their straps to the X and OUT trunks run on Metal5 over the rows, which carry
# nothing above Metal4.

# contact stack from Metal1 up to Metal5 at one point
proc stack {x y} {
    paint_via via1 $x $y
    foreach metal {metal2 metal3 metal4} via {via2 via3 via4} {
        paint_box $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        paint_via $via $x $y
    }
}

# Metal5 strap from a trunk east to x2
proc strap {net y x2} {
    global trunkx trackspan
    set x1 $trunkx($net)
    lappend trackspan($net) $y
    paint_via via4 $x1 $y
    paint_box metal5 [expr {$x1 - 0.15}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# RZ1 to RZ5, five strips of 100 squares joined end to end
# The kit's generator draws the five strips at their pitch; Metal1 jumpers join them top, bottom, top, bottom.
# vias 0 leaves out the generator's Metal2 pads on the heads, which are below Metal2's minimum area.
set xr 212.0
set yr 19.0
box values ${xr}um ${yr}um ${xr}um ${yr}um
magic::gencell sg13g2::rppd rz w 0.5 l 50 nx 5 bar 0 guard 0 vias 0
set rpitch 0.98
set ybottom [expr {$yr + 0.19}]
set ytop    [expr {$yr + 50.67}]
for {set i 0} {$i < 4} {incr i} {
    set xa [expr {$xr + 0.25 + $i * $rpitch}]
    set yj [expr {$i % 2 ? $ybottom : $ytop}]
    paint_box metal1 [expr {$xa - 0.23}] [expr {$yj - 0.145}] [expr {$xa + $rpitch + 0.23}] [expr {$yj + 0.145}]
}

# X end, strip 1 bottom
set xx [expr {$xr + 0.25}]
set yx [expr {$yr - 1.0}]
paint_box metal1 [expr {$xx - 0.23}] [expr {$yx - 0.2}] [expr {$xx + 0.23}] [expr {$ybottom + 0.145}]
stack $xx $yx
strap X $yx [expr {$xx + 0.15}]

# two columns of four cap_cmim units, top plates on Z and bottom plates on OUT
set xc1 222.0
set xc2 247.7
set yc  10.0
foreach xc [list $xc1 $xc2] {
    box values ${xc}um [expr {$yc + 73.2}]um ${xc}um [expr {$yc + 73.2}]um
    magic::gencell sg13g2::cap_cmim [expr {$xc == $xc1 ? "cc1" : "cc2"}] w 22.5 l 22.5 nx 1 ny 4 tconnect 1 bconnect 1
}
paint_box metal5 [expr {$xc1 + 23.0}] $yc [expr {$xc2 + 0.7}] [expr {$yc + 97.2}]
strap OUT 40.0 [expr {$xc1 + 0.5}]

# Z end, strip 5 top, up to TopMetal1 across both columns' top plates
# The strip's top lies level with the middle of a unit, so the TopMetal1 strap crosses the plates there: across
# the gap between two units it leaves notches narrower than TM1.b allows.
set xz [expr {$xr + 0.25 + 4 * $rpitch}]
set yz [expr {$ytop + 1.0}]
paint_box metal1 [expr {$xz - 0.23}] [expr {$ytop - 0.145}] [expr {$xz + 0.23}] [expr {$yz + 0.2}]
stack $xz $yz
set xv [expr {$xz + 2.0}]
paint_box metal5 [expr {$xz - 0.2}] [expr {$yz - 0.31}] [expr {$xv + 0.31}] [expr {$yz + 0.31}]
paint_box via5 [expr {$xv - 0.31}] [expr {$yz - 0.31}] [expr {$xv + 0.31}] [expr {$yz + 0.31}]
paint_box metal6 [expr {$xv - 0.9}] [expr {$yz - 0.9}] [expr {$xc2 + 12.0}] [expr {$yz + 0.9}]
box values [expr {$xv - 0.9}]um [expr {$yz - 0.9}]um [expr {$xv + 0.9}]um [expr {$yz + 0.9}]um
label Z c metal6

rows_finish

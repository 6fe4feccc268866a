# ------------------------------------------------------------------------------------------------------------
# qr_bias.tcl  Quarail bias block drawn in Magic
# ------------------------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
rows_start qr_bias

# ============================================================================================================
# Unit fingers
# ============================================================================================================

make_unit diode  pmos 10   0.5
make_unit pfold  pmos 8    16
make_unit pb     pmos 4    5
make_unit pcas   pmos 0.15 1
make_unit nb     nmos 0.5  20
make_unit nkey   nmos 1    1
make_unit ncas   nmos 10   1
make_unit nfold  nmos 2    24
make_unit noa    nmos 2    4

# The generator's gate contact on a 0.15 um finger lies 0.12 um from the source and drain metal (M1.b): it is
# cut down to its middle contact, 0.37 um clear of them.
load [lindex $unit(pcas) 0]
foreach {x1 x2} {-0.48 -0.2 0.2 0.48} {
    box values ${x1}um 0.125um ${x2}um 0.285um
    erase pc,m1
    paint poly
}
load qr_bias

# ============================================================================================================
# Rows, bottom to top
# ============================================================================================================
set rows {}

# switch-gate divider
# Each diode is three segments of 11 fingers, each segment in an n-well of its own on the diode's source. The
# segments run in an order where every diode's three positions add up to the same sum, so linear gradients
# cancel in both ratios, and the diodes take the sequences that leave VSWN and VSWP least moved by a quadratic
# one.
# Every segment is drawn alike, so ring and well edges are common to all nine diodes; a dummy segment ends
# the row on each side.
set lower {VSS d1 d2 d3 VSWN VSWP d6 d7 d8}
set upper {d1 d2 d3 VSWN VSWP d6 d7 d8 VDD}
set divider [list [list VDD [copies 3 diode:VDD:VDD:VDD]]]
foreach digit [split 167253489928746315534891672 ""] {
    set gate [lindex $lower [expr {$digit - 1}]]
    set source [lindex $upper [expr {$digit - 1}]]
    lappend divider [list $source [copies 11 diode:$gate:$gate:$source]]
}
lappend divider [list VDD [copies 3 diode:VDD:VDD:VDD]]
lappend rows $divider

# PFOLD reference among its copies, PB and PCAS; cascode diode, NCAS, NFOLD and NOA references
# The PFOLD row is symmetric: each copy has one finger either side of the reference pair.
set prow [dict create \
    F pfold:PFOLD:PFOLD:VDD  1 pfold:NCAS:PFOLD:VDD  2 pfold:p2:PFOLD:VDD  3 pfold:NOA:PFOLD:p2 \
    a pfold:a1:PFOLD:VDD     b pfold:a2:PFOLD:a1     c pfold:a3:PFOLD:a2   e pfold:x:PFOLD:a3 \
    d pfold:VDD:VDD:VDD \
    B pb:PB:PB:VDD  p pb:VDD:VDD:VDD  C pcas:PCAS:PCAS:x  q pcas:VDD:VDD:VDD]
set nrow [dict create \
    K nkey:IBIAS:IBIAS:NB  6 nkey:PB:IBIAS:n1  7 nkey:PFOLD:IBIAS:n2  k nkey:VSS:VSS:VSS \
    C ncas:NCAS:NCAS:NFOLD c ncas:VSS:VSS:VSS \
    F nfold:NFOLD:NFOLD:VSS f nfold:VSS:VSS:VSS \
    O noa:NOA:NOA:VSS o noa:VSS:VSS:VSS]
lappend rows [list \
    [list VDD [concat [spell dabce321FF123ecbad $prow] gap:2 [spell pBp $prow] gap:2 [spell qCq $prow]]] \
    [list VSS [concat [spell kK7K6KK7Kk $nrow] gap:2 [spell cCCCCCCCCc $nrow] gap:2 [spell fFf $nrow] \
                      gap:2 [spell oOo $nrow]]]]

# NB reference among its copies
# MN2/MN3, MN5/MN4 and MN7/MN6 sit in pairs about the row's centre, the reference and MN1 by it.
set nbrow [dict create \
    R nb:NB:NB:VSS  1 nb:n1:NB:VSS  2 nb:n2:NB:VSS  5 nb:n2:NB:n4  4 nb:n4:NB:VSS \
    7 nb:PCAS:NB:n6  6 nb:n6:NB:VSS  d nb:VSS:VSS:VSS]
lappend rows [list [list VSS [spell d72RR51R4RR26d $nbrow]]]

# ============================================================================================================
# Drawing
# ============================================================================================================

rows_draw $rows {VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA} {n4 n6}
rows_finish

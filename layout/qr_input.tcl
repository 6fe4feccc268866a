# ------------------------------------------------------------------------------------------------------------
# qr_input.tcl  Quarail input stage drawn in Magic
# ------------------------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
rows_start qr_input

# ============================================================================================================
# Unit fingers
# ============================================================================================================

make_unit npair  nmos 10   5
make_unit pp     pmos 10   4
make_unit nsw    nmos 10   2
make_unit psw    pmos 10   2
make_unit nb     nmos 0.5  20
make_unit pb     pmos 4    5
make_unit ncell  nmos 0.4  100
make_unit ncell2 nmos 0.4  200
make_unit pcell  pmos 0.8  50
make_unit pcell2 pmos 0.8  100
make_unit nkey   nmos 0.5  0.5
make_unit pkey   pmos 1    0.5

# ============================================================================================================
# Rows, bottom to top
# ============================================================================================================
set rows {}

# top sinks, replica among them
# A and B are the side P and side N bases, p s u and q t v the trim units of 2, 4 and 8, a and b the units of
# one (one 200 um cell each), R the replica, d a dummy. The replica's cells are spread through the middle rows
# so that it sees the same gradients as the cells that copy it.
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
    lappend rows [list [list VSS [spell $text $sinks]]]
}

# steering mirror MDP to MOP, its replica copies in the middle
set mirror [dict create T nb:SN:NB:VSS C nb:RN:NB:VSS I nb:DSP:DSP:VSS O nb:SN:DSP:VSS \
    P nb:RP:DSP:VSS N nb:RN:DSP:VSS d nb:VSS:VSS:VSS]
lappend rows [list [list VSS [spell dIOIOIOIOIOPNOIOIOIOIOId $mirror]]]

# tail mirror NB, drain switches and trim inverters
set nswitches {}
foreach side {P N} drain {FTP FTN} {
    lappend nswitches {*}[copies 22 nkey:$drain:VDD:KT${side}0]
    foreach bit {0 1 2 3} count {1 1 2 4} {
        lappend nswitches {*}[copies $count nkey:$drain:T$bit:KT$side[expr {$bit + 1}]]
    }
    lappend nswitches gap:2
}
foreach bit {0 1 2 3} {lappend nswitches nkey:T${bit}B:T$bit:VSS}
set pswitches {}
foreach side {P N} drain {FBP FBN} {
    lappend pswitches {*}[copies 22 pkey:$drain:VSS:KB${side}0]
    foreach bit {0 1 2 3} count {1 1 2 4} {
        lappend pswitches {*}[copies $count pkey:$drain:T${bit}B:KB$side[expr {$bit + 1}]]
    }
    lappend pswitches gap:2
}
foreach bit {0 1 2 3} {lappend pswitches pkey:T${bit}B:T$bit:VDD}
# The drain switches are placed west, next to the trunks, to keep the fold nodes short.
lappend rows [list \
    [list VDD $pswitches] \
    [list VSS [concat $nswitches gap:3 [spell dTTTTTCTTTTTd $mirror]]]]

# pairs and current switches, tail mirror PB, steering mirror MDN to MON
# Each pair is two rows, ABBA in one and BAAB in the other, so both halves share one centroid. A dummy ends
# every row. The P pair and its switch share an n-well of their own on SP.
set npair [dict create A npair:FTP:INP:SN B npair:FTN:INN:SN d npair:VSS:VSS:VSS S nsw:DSN:VSWN:SN]
set ppair [dict create A pp:FBP:INP:SP B pp:FBN:INN:SP d pp:SP:SP:SP S psw:DSP:VSWP:SP]
set pmirror [dict create T pb:SP:PB:VDD C pb:RP:PB:VDD I pb:DSN:DSN:VDD O pb:SP:DSN:VDD \
    P pb:RP:DSN:VDD N pb:RN:DSN:VDD d pb:VDD:VDD:VDD]
lappend rows [list \
    [list VSS [concat [spell dABBAABBAABd $npair] gap:3 [spell SSSS $npair]]] \
    [list SP  [concat [spell dABBAABBAABBAABBAABBAABBAd $ppair] gap:3 [spell SSSSSSSSSSSS $ppair]]] \
    [list VDD [spell dTTTTTCTTTTTd $pmirror]]]
lappend rows [list \
    [list VSS [concat [spell dBAABBAABBAd $npair] gap:3 [spell SSSS $npair]]] \
    [list SP  [concat [spell dBAABBAABBAABBAABBAABBAABd $ppair] gap:3 [spell SSSSSSSSSSSS $ppair]]] \
    [list VDD [spell dIOIOIOIOIOPNOIOIOIOIOId $pmirror]]]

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
    lappend rows [list [list VDD [spell $text $sources]]]
}

# ============================================================================================================
# Drawing
# ============================================================================================================

rows_draw $rows {VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN RN} {SN SP DSN DSP RP}
rows_finish

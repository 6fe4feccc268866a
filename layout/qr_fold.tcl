# ------------------------------------------------------------------------------------------------------------
# qr_fold.tcl  Quarail folded cascode drawn in Magic
# ------------------------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
rows_start qr_fold

# ============================================================================================================
# Unit fingers
# ============================================================================================================

make_unit pfold pmos 8  16
make_unit pcas  pmos 10 2
make_unit nfold nmos 2  24
make_unit ncas  nmos 7  3

# ============================================================================================================
# Rows, bottom to top
# ============================================================================================================
# A is side P, B side N, d a shorted dummy at each row end.
set rows {}

# bottom fold sinks, 7 units a side
# Seven units a side cannot share one centroid within a row, so the two rows are ABABABA and BABABAB: both
# sides share the centroid along the rows and lie 1/7 of the row pitch apart across them.
set sinks [dict create A nfold:FBP:NFOLD:VSS B nfold:FBN:NFOLD:VSS d nfold:VSS:VSS:VSS]
foreach text {dABABABAd dBABABABd} {
    lappend rows [list [list VSS [spell $text $sinks]]]
}

# cascodes, bottom and top in one row
set ncascodes [dict create A ncas:OUTP:NCAS:FBP B ncas:OUTN:NCAS:FBN d ncas:VSS:VSS:VSS]
set pcascodes [dict create A pcas:OUTP:PCAS:FTP B pcas:OUTN:PCAS:FTN d pcas:VDD:VDD:VDD]
lappend rows [list \
    [list VSS [spell dABd $ncascodes]] \
    [list VDD [spell dABBAd $pcascodes]]]

# top fold sources, 14 fingers a side: ABBA in one row and BAAB in the other, so both sides share one centroid
set sources [dict create A pfold:FTP:PFOLD:VDD B pfold:FTN:PFOLD:VDD d pfold:VDD:VDD:VDD]
foreach text {dABBAABBAABBAABd dBAABBAABBAABBAd} {
    lappend rows [list [list VDD [spell $text $sources]]]
}

# ============================================================================================================
# Drawing
# ============================================================================================================

rows_draw $rows {VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN} {}
rows_finish

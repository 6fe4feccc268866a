# ------------------------------------------------------------------------------------------------------------
# qr_step.tcl  Quarail offset-step DAC drawn in Magic
# ------------------------------------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
rows_start qr_step

# ============================================================================================================
# Unit fingers
# ============================================================================================================

make_unit lcell pmos 0.85 50
make_unit pkey  pmos 1   0.5
make_unit nkey  nmos 0.5 0.5

# ============================================================================================================
# Rows, bottom to top
# ============================================================================================================
# Ladder units: a and b are a leg's upper and lower halves (digit: its bit), r the series units, t and u the
# terminating unit's halves, d a shorted dummy. The two halves of the MSB leg sit at the centres of the upper
# two rows, the units that share its split (r1, then the bit 4 leg) beside them, and every row ends in a dummy.
set ladder [dict create \
    a5 lcell:X5:RN:VDD  b5 lcell:D5:RN:X5  r1 lcell:N1:RN:VDD \
    a4 lcell:X4:RN:N1   b4 lcell:D4:RN:X4  r2 lcell:N2:RN:N1 \
    a3 lcell:X3:RN:N2   b3 lcell:D3:RN:X3  r3 lcell:N3:RN:N2 \
    a2 lcell:X2:RN:N3   b2 lcell:D2:RN:X2  r4 lcell:N4:RN:N3 \
    a1 lcell:X1:RN:N4   b1 lcell:D1:RN:X1  r5 lcell:N5:RN:N4 \
    a0 lcell:X0:RN:N5   b0 lcell:D0:RN:X0 \
    ta lcell:XT:RN:N5   tb lcell:DT:RN:XT  d  lcell:VDD:VDD:VDD]
proc ladder_row {names} {
    global ladder
    set list {}
    foreach name $names {lappend list [dict get $ladder $name]}
    return $list
}

# bit switches and inverters: each leg's pair of switches side by side, the always-on one last
set switches {}
foreach bit {0 1 2 3 4 5} {
    lappend switches pkey:FBP:S${bit}B:D$bit pkey:FBN:S$bit:D$bit
}
lappend switches pkey:FBN:VSS:DT
set pinverters {}
set ninverters {}
foreach bit {0 1 2 3 4 5} {
    lappend pinverters pkey:S${bit}B:S$bit:VDD
    lappend ninverters nkey:S${bit}B:S$bit:VSS
}

set rows {}
lappend rows [list \
    [list VDD [ladder_row {d ta b0 tb d}]] \
    [list VDD [concat $switches gap:2 $pinverters]] \
    [list VSS $ninverters]]
lappend rows [list [list VDD [ladder_row {d b1 a2 r2 b5 a4 r3 b3 a0 d}]]]
lappend rows [list [list VDD [ladder_row {d a1 r4 b2 a5 r1 b4 a3 r5 d}]]]

# ============================================================================================================
# Drawing
# ============================================================================================================

rows_draw $rows {VDD VSS RN S0 S1 S2 S3 S4 S5 FBP FBN} {}
rows_finish

# ----------------------------------------------------------------------------------------------------------------
# checks.tcl  Antenna and unrouted nets of the routed register
# ----------------------------------------------------------------------------------------------------------------

read_db $::env(QUARAIL_RESULTS)/6_final.odb

# antennas
set antenna_nets [check_antennas]
puts "antenna_violations $antenna_nets"

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"

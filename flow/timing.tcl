set results $::env(LERBTI_RESULTS)

read_db $results/6_final.odb

# One corner for each run, so that reference pins and latencies never mix corners
foreach liberty $::env(LERBTI_LIBERTY) { read_liberty $liberty }
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(LERBTI_SDC)

# SLACKS
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1e20} {
        puts stderr "timing: no constrained $side path"
        exit 1
    }
    puts [format "%s = %.4f" $name [sta::time_sta_ui $slack]]
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"

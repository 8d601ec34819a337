# Sequencer slack at one corner

set results $::env(SEQUENCER_RESULTS)
set corner $::env(SEQUENCER_CORNER)

# Load the routed design with this corner's Liberty alone
read_liberty $::env(SEQUENCER_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# Keep the worst paths for the record
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $results/slack_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $results/slack_$corner.rpt

# Print the worst slack of every check, recovery, removal and gating included
foreach {name delay} {setup max hold min} {
    set slack [sta::worst_slack -$delay]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained $name path at $corner"
    }
    puts [format "%s_slack_ns = %.4f" $name $slack]
}

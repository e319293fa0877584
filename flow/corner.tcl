# Slack of the routed controller at one corner, or its power at the typical one
# run.sh sets CORNER, LIBERTY, RESULTS, SDC and REPORT.

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(SDC)

# The figures are judged with this derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics of the flow's own extraction (OpenRCX, after detailed routing)
read_spef $::env(RESULTS)/6_final.spef

set report $::env(REPORT)
set channel [open $report w]
puts $channel "corner $::env(CORNER)"
close $channel

check_setup -verbose >> $report

# Every driver that has a load must carry the extraction's parasitics. The tree's dummy
# loads (clkload*) drive no net and have none.
set listing $report.unannotated
report_parasitic_annotation -report_unannotated > $listing
set channel [open $listing]
set lines [split [read $channel] "\n"]
close $channel
file delete $listing

set loaded 0
foreach line $lines {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set driver [get_pins -quiet $name]
    if {$driver ne ""} {
        set net [get_nets -quiet -of_objects $driver]
    } else {
        set net [get_nets -quiet $name]
    }
    if {$net in {"" NULL}} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    set outputs [get_ports -quiet -of_objects $net -filter "direction == output"]
    if {[llength $loads] + [llength $outputs] > 0} {
        puts "unannotated loaded driver $name"
        incr loaded
    }
}
set channel [open $report a]
puts $channel "unannotated loaded drivers $loaded"
close $channel

if {$::env(CORNER) eq "typ"} {
    # activity
    # T moves by about four of its fifteen bits a conversion, as in back-to-back
    # measurements, so each bit toggles in a quarter of the cycles. GO, CAL and RST_N
    # stay put, and the registers and gates take what propagates from there.
    set_power_activity -input_ports [get_ports {T[*]}] -activity 0.25 -duty 0.5
    set_power_activity -input_ports [get_ports {GO CAL RST_N}] -activity 0.0 -duty 1.0
    report_power -digits 4 >> $report
} else {
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
        -fields {slew cap} -digits 3 >> $report
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
        -fields {slew cap} -digits 3 >> $report
    report_worst_slack -max -digits 3 >> $report
    report_worst_slack -min -digits 3 >> $report
}

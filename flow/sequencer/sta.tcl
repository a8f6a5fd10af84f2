# Routed sequencer timing at one Liberty corner, for OpenSTA

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design sequencer

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitic annotation, where a driver has loads
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found \d+ unannotated drivers} $annotation]} {
    error "the parasitic annotation report could not be read"
}
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set net [[get_pins $name] net]
    if {$net eq "NULL"} continue
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] [get_ports -quiet -of_objects $net]]
    if {[llength $loads] > 0} {
        error "$name drives [llength $loads] loads with no routed parasitics"
    }
}

# Paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# Worst slack
foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained $check path was found"
    }
    puts [format "%s_slack_ns = %.4f" $check $slack]
}

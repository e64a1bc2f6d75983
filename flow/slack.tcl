# ------------------------------------------------------------------------------
# slack.tcl    routed slack at one corner with 5 % derates
# ------------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design  $::env(DESIGN)

# The SDC goes ahead of the SPEF, because a load set after it is timed
# wrongly until the SPEF is read again.
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Checks of the figure
# ------------------------------------------------------------------------------

# check_setup returns 1 only when every endpoint is constrained, every port
# has its delay and no loop or unclocked register is left.
if {![check_setup -verbose]} {
    puts stderr "check_setup found untimed or unclocked paths"
    exit 1
}

set annotation [sta::redirect_string_begin; report_parasitic_annotation; sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]} {
    puts stderr "the SPEF leaves nets without parasitics"
    exit 1
}

# ------------------------------------------------------------------------------
# Worst paths and slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "no timed path behind slack $slack"
        exit 1
    }
}

puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]

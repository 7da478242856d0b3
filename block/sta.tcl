# block/sta.tcl: times the routed ixsafe_block with OpenSTA at one corner, with the kit's and the
# library's Liberty of that corner and the flow's extracted parasitics.
#   sta -exit block/sta.tcl   with CORNER set (tt_025C_1v80 or ss_100C_1v60); run by `make block-sta`
# Prints the unconstrained endpoints, the worst setup and hold paths, and the paths through the
# ixsafe__dlhr_1 latches (into their D and from their Q), for docs/reports/block.md.
set corner $::env(CORNER)
set results build/block/flow/results/sky130hd/ixsafe_block/base
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__${corner}.lib
read_liberty lib/ixsafe__${corner}.lib
read_verilog $results/6_final.v
link_design ixsafe_block
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
puts "== corner $corner"
puts "== unconstrained endpoints"
check_setup -unconstrained_endpoints -verbose
puts "== worst setup path"
report_checks -path_delay max -digits 3
puts "== worst hold path"
report_checks -path_delay min -digits 3
set latches [get_cells -hierarchical -filter "ref_name == ixsafe__dlhr_1"]
puts "== ixsafe__dlhr_1 instances: [llength $latches]"
puts "== into the latches (setup at D against the strobe)"
report_checks -path_delay max -to [get_pins -of_objects $latches -filter "name == D"] -digits 3
puts "== out of the latches (Q to the output flops)"
report_checks -path_delay max -through [get_pins -of_objects $latches -filter "name == Q"] -digits 3
report_checks -path_delay min -through [get_pins -of_objects $latches -filter "name == Q"] -digits 3
puts "== worst slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

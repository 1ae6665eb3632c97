set lib_ref $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set_thread_count 1
read_lef $lib_ref/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $lib_ref/lef/sky130_fd_sc_hd.lef
read_liberty $lib_ref/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog [file join [file dirname [info script]] flow_slack_pair.v]
link_design slack_pair

initialize_floorplan -die_area {0 0 30 30} -core_area {5 5 25 25} -site unithd
make_tracks
place_pins -hor_layers met3 -ver_layers met2
set flop [[ord::get_db_block] findInst flop]
$flop setLocation 10000 10440
$flop setPlacementStatus PLACED
detailed_placement

set_routing_layers -signal met1-met3
global_route
detailed_route
write_db $::env(PAIR_ODB)

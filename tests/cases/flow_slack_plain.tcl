read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_db $::env(PAIR_ODB)
read_spef [file rootname $::env(PAIR_ODB)].spef
read_sdc [file join [file dirname [info script]] flow_slack_setup.sdc]
set_propagated_clock [all_clocks]
puts "plain = [sta::worst_slack -max]"

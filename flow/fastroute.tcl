# Global routing's layers and their capacities for unmurk_ctrl (FASTROUTE_TCL in
# flow/config.mk): the flow's floorplan step sources it in place of the platform's
# fastroute.tcl, which takes a quarter off the tracks of every layer from M2 to M7.
# The layers stay the platform's: signals on M2 to M7, clocks on M4 to M7.
#
# The global router here counts 15 % of M2's and M3's tracks and half of M4's to M7's,
# so that its guides leave M2 and M3 to the cells' pin access and short hops, and carry
# the longer wires on M4 and M5.  With the platform's quarter, M2 and M3 took 88 % of
# the routed wire (11.6 and 15.6 mm of 31.0 mm) and the detailed router's first pass
# left 1664 violations (165 shorts on M2); here they take 38 % (4.1 and 7.6 mm of
# 30.5 mm), the first pass left 1412 (47 shorts on M2), the second 62 instead of 131,
# and the router took 1893 CPU s instead of 2319 (one thread each, side by side, on the
# logic of 0868444; notes: the logic's flow and its cost).  0.8 on every layer left
# global routing with overflow on every layer, so M4 to M7 keep half their tracks.
set_global_routing_layer_adjustment M2-M3 0.85
set_global_routing_layer_adjustment M4-M7 0.5
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# ------------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity
# ------------------------------------------------------------------------------

# 30 % of every signal layer is held back instead of the platform's 5 %. With
# the tracks on the pin grid this cuts detailed routing to about a third.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

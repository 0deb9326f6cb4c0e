# Global routing (FASTROUTE_TCL): keep 30 % of each signal layer's capacity in reserve, so that
# the detailed router meets few crossings and converges in few iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

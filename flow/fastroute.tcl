# ==========================================================================
# fastroute.tcl  global routing layers and adjustment
# ==========================================================================

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Global routing keeps 30 % of each layer free, which leaves the detailed
# router fewer violations to repair than the platform's 5 %.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

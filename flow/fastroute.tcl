# =============================================================================
# fastroute.tcl : global routing layers and capacity
# =============================================================================

# Capacity held back on the lower layers
# The M2 followpins leave little of M2 beyond pin access, which the global
# router does not see. At the platform's 0.25 it loaded M2 to 47%, and the
# detailed router's first pass then left half as many violations again.
set_global_routing_layer_adjustment M2    0.60
set_global_routing_layer_adjustment M3    0.35
set_global_routing_layer_adjustment M4-M7 0.25

# Routing layers
set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

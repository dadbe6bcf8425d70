# Global routing layers and capacity
# A 30% capacity reduction on every layer keeps the global routes within what the detailed
# router can finish without violations on these tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

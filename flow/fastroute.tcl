# Global routing on Metal2..Metal5, with 30% of each layer's capacity held back (the platform holds
# back 5%) so the global routes leave the detailed router room to close without violations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

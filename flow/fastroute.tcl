# Global routing for mash_test

# signal layers Metal2 to Metal5, each with a 0.3 capacity adjustment (the platform's script
# gives 0.05)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# global routing layers

# Hold back 30 % of each layer's tracks, against the platform's 5 %, so that
# the detailed router starts with little congestion. Metal2 carries the pin
# access, so most of its tracks are kept for that and the long wires go up.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

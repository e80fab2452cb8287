# Metal2 also carries the pin vias, so global routing gets less of it and sends long vertical runs to Metal4
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

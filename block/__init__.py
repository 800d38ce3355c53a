"""The routed block opal_dp4: description, netlist, placement, routing and stream-out."""

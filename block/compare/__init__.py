"""opal_dp4 beside the same function in the kit's standard cells, routed by ORFS."""

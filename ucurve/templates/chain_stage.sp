X$inst $ports $cell
V_$side_node $side_node 0 $side_v

* cell bench: supplies at their rails, one instance of the (metered) cell, every input on a PWL source
Xdut $ports $cell
VPWR vpwr 0 $vdd
VPB vpb 0 $vdd
VGND vgnd 0 0
VNB vnb 0 0
$input_sources
CL $out_node 0 1f

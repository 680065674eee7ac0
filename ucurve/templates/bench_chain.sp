* chain bench: supplies at their rails, stage k the instance Xs<k> of its cell's extracted subckt
* (its path pin on the previous stage's output, the first on the input `in`), each side input on a
* DC source at vdd or 0, the input on a PWL source, the load on the last output
$includes
$instances
VPWR vpwr 0 $vdd
VPB vpb 0 $vdd
VGND vgnd 0 0
VNB vnb 0 0
$side_sources
Vin $in_node 0 pwl(0 0 1 0)
CL $out_node 0 $load_f

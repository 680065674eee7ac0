* timed path bench: $length instances of $cell from node in to node out,
* each side input held by a DC source, supplies at their rails, the final load on out
$stages
VPWR vpwr 0 $vdd
VPB vpb 0 $vdd
VGND vgnd 0 0
VNB vnb 0 0
V_in in 0 pwl($in_pwl)
CL out 0 $load_f

meas tran d${k}_r TRIG v($node_in) VAL=$vmid $ie_r=1 TARG v($node_out) VAL=$vmid $oe_r=1
meas tran d${k}_f TRIG v($node_in) VAL=$vmid $ie_f=1 TD=$t2 TARG v($node_out) VAL=$vmid $oe_f=1 TD=$t2
meas tran t${k}_r TRIG v($node_out) VAL=$sr_a $oe_r=1 TARG v($node_out) VAL=$sr_b $oe_r=1
meas tran t${k}_f TRIG v($node_out) VAL=$sf_a $oe_f=1 TD=$t2 TARG v($node_out) VAL=$sf_b $oe_f=1 TD=$t2
print d${k}_r
print d${k}_f
print t${k}_r
print t${k}_f

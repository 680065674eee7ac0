echo @@P $idx
$shift_lines
alter cl = $load_f
* run 1: the related pin rises from the DC operating point with it low (the DC start of edge 1, as
* point_arc.sp measures it), holds, then falls (edge 2 right after the opposite edge)
$input_lines_1
$stop_1
tran $tstep $tstop_1 0 $tmax
meas tran vi1 FIND v($out_node) AT=$t1a
meas tran dly1 TRIG v($pin_node) VAL=$vmid RISE=1 TARG v($out_node) VAL=$vmid $oe1=1
meas tran tr1 TRIG v($out_node) VAL=$vt1a $oe1=1 TARG v($out_node) VAL=$vt1b $oe1=1
meas tran vs1 FIND v($out_node) AT=$t2_1
meas tran hd2 TRIG v($pin_node) VAL=$vmid TD=$t2_1 FALL=1 TARG v($out_node) VAL=$vmid TD=$t2_1 $oe2=1
meas tran ht2 TRIG v($out_node) VAL=$vt2a TD=$t2_1 $oe2=1 TARG v($out_node) VAL=$vt2b TD=$t2_1 $oe2=1
print vi1
print dly1
print tr1
print vs1
print hd2
print ht2
$settle_1
destroy all
* run 2: the related pin falls from the DC operating point with it high (the DC start of edge 2),
* holds, then rises (edge 1 right after the opposite edge)
$input_lines_2
$stop_2
tran $tstep $tstop_2 0 $tmax
meas tran vi2 FIND v($out_node) AT=$t1a
meas tran dly2 TRIG v($pin_node) VAL=$vmid FALL=1 TARG v($out_node) VAL=$vmid $oe2=1
meas tran tr2 TRIG v($out_node) VAL=$vt2a $oe2=1 TARG v($out_node) VAL=$vt2b $oe2=1
meas tran vs2 FIND v($out_node) AT=$t2_2
meas tran hd1 TRIG v($pin_node) VAL=$vmid TD=$t2_2 RISE=1 TARG v($out_node) VAL=$vmid TD=$t2_2 $oe1=1
meas tran ht1 TRIG v($out_node) VAL=$vt1a TD=$t2_2 $oe1=1 TARG v($out_node) VAL=$vt1b TD=$t2_2 $oe1=1
print vi2
print dly2
print tr2
print vs2
print hd1
print ht1
$settle_2
destroy all

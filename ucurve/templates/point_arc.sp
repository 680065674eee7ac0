echo @@P $idx
$shift_lines
alter cl = $load_f
* edge 1: the related pin rises, from the DC operating point with it low
$input_lines_1
$stop_1
tran $tstep $tstop 0 $tmax
meas tran vi1 FIND v($out_node) AT=$t1a
meas tran dly1 TRIG v($pin_node) VAL=$vmid RISE=1 TARG v($out_node) VAL=$vmid $oe1=1
meas tran tr1 TRIG v($out_node) VAL=$vt1a $oe1=1 TARG v($out_node) VAL=$vt1b $oe1=1
print vi1
print dly1
print tr1
$settle_1
destroy all
* edge 2: the related pin falls, from the DC operating point with it high
$input_lines_2
$stop_2
tran $tstep $tstop 0 $tmax
meas tran vi2 FIND v($out_node) AT=$t1a
meas tran dly2 TRIG v($pin_node) VAL=$vmid FALL=1 TARG v($out_node) VAL=$vmid $oe2=1
meas tran tr2 TRIG v($out_node) VAL=$vt2a $oe2=1 TARG v($out_node) VAL=$vt2b $oe2=1
print vi2
print dly2
print tr2
$settle_2
destroy all

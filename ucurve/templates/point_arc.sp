echo @@P $idx
$shift_lines
$input_lines
alter cl = $load_f
tran $tstep $tstop 0 $tmax
meas tran dly1 TRIG v($pin_node) VAL=$vmid RISE=1 TARG v($out_node) VAL=$vmid $oe1=1
meas tran tr1 TRIG v($out_node) VAL=$vt1a $oe1=1 TARG v($out_node) VAL=$vt1b $oe1=1
meas tran dly2 TRIG v($pin_node) VAL=$vmid FALL=1 TARG v($out_node) VAL=$vmid $oe2=1
meas tran tr2 TRIG v($out_node) VAL=$vt2a $oe2=1 TARG v($out_node) VAL=$vt2b $oe2=1
meas tran vs1 FIND v($out_node) AT=$tsettle1
meas tran vs2 FIND v($out_node) AT=$tsettle2
meas tran qin1 INTEG i($src) FROM=$t1a TO=$t1b
meas tran qin2 INTEG i($src) FROM=$t2a TO=$t2b
print dly1
print tr1
print dly2
print tr2
print vs1
print vs2
print qin1
print qin2
destroy all

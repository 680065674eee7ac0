echo @@P $idx
$shift_lines
tran $tstep $tstop 0 $tmax
meas tran path_r TRIG v(in) VAL=$vmid RISE=1 TARG v(out) VAL=$vmid $oe_r=1
meas tran path_f TRIG v(in) VAL=$vmid FALL=1 TD=$t2 TARG v(out) VAL=$vmid $oe_f=1 TD=$t2
meas tran vs0 FIND v(out) AT=$t1
meas tran vs1 FIND v(out) AT=$t2
meas tran vs2 FIND v(out) AT=$tend
print path_r
print path_f
print vs0
print vs1
print vs2
$stage_meas
destroy all

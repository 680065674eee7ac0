echo @@P $idx
$shift_lines
* rising input edge, from the DC operating point with the input low
alter @vin[pwl] = [ $pwl_r ]
$stop_r
tran $tstep $tstop 0 $tmax
$meas_r
destroy all
* falling input edge, from the DC operating point with the input high
alter @vin[pwl] = [ $pwl_f ]
$stop_f
tran $tstep $tstop 0 $tmax
$meas_f
destroy all

echo @@P $idx
$shift_lines
$input_lines
option gmin=$gmin
op
print all
$device_prints
option gmin=$gmin_tran
destroy all

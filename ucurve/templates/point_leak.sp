echo @@P $idx
$shift_lines
$input_lines
op
print all
$device_prints
destroy all

echo @@P $idx
$shift_lines
op
$prints

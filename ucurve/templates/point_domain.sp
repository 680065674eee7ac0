echo @@P $idx
$shift_lines
option gmin=$gmin abstol=$abstol reltol=$reltol
op
$prints
option gmin=$gmin_half abstol=$abstol_half
op
$prints_half
option gmin=$gmin_tran abstol=$abstol_tran

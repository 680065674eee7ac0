echo @@P $idx
dc Vg $vg_start $vg_stop $vg_step
let idm = abs(i(vd))
meas dc vt WHEN idm=$icrit CROSS=1
print vt
destroy all

* constant-current threshold of one $model, W/L = $w_um/$l_um um, |Vds| = $vds V
Xm d g 0 b $model w=$w l=$l
Vd d 0 $vds_signed
Vg g 0 0
Vb b 0 0

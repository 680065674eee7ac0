* device $k: $model $params (drawn as instance $source of $cell)
* on: |Vgs| = |Vds| = vdd; off: Vgs = 0, |Vds| = vdd; source and body on the source rail.  The off
* copy's source has a 0 V meter of its own (Vsoff): its current is the channel's, the drain
* junction's current going to the body (Vsrc) instead
Xon$k don$k gon$k src$k src$k $model $params
Xoff$k doff$k goff$k soff$k src$k $model $params
Vsrc$k src$k 0 $v_source
Vsoff$k soff$k 0 $v_source
Vdon$k don$k 0 $v_drain
Vdoff$k doff$k 0 $v_drain
Vgon$k gon$k 0 $v_gate_on
Vgoff$k goff$k 0 $v_source

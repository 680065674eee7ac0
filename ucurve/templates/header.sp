* ucurve deck: $title
* generated from ucurve/templates/header.sp
.lib "$model_lib" $section
.option scale=$scale
.temp $temp
.include "$netlist"

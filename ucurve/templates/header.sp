* ucurve deck: $title
* generated from ucurve/templates/header.sp
* the kit's models: section $section of $model_lib, its lines as written there with each .include
* path made absolute (the same models as `.lib` of that section, without reading the file's other sections)
$model_section
.option scale=$scale
.temp $temp
.include "$netlist"

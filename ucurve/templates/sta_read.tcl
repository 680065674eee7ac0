# ucurve sign-off: OpenSTA reads every Liberty of the run, then names each library it holds.
# ucurve.signoff.sta_yosys.sta_read writes `set ucurve_libs [list ...]` above this text.
# Every line this script prints for the check starts with UCURVE_; OpenSTA's own messages
# ("Error: ...", "Error NNN: ...", "Warning NNN: ...") are read from the same log.

foreach ucurve_lib $ucurve_libs {
    read_liberty $ucurve_lib
    puts "UCURVE_READ $ucurve_lib"
}

# One line per library held: its name, its number of cells and the file it was read from.
foreach ucurve_l [get_libs *] {
    set ucurve_name [get_name $ucurve_l]
    set ucurve_ncells [llength [get_lib_cells $ucurve_name/*]]
    puts "UCURVE_LIB $ucurve_name $ucurve_ncells [get_property $ucurve_l filename]"
}
puts "UCURVE_DONE"

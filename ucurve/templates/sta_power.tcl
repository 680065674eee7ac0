# ucurve sign-off: OpenSTA's leakage of a gate-level netlist with every input port held.
# ucurve.signoff.sta_yosys.sta_chain_power writes these variables above this text:
#   ucurve_lib, ucurve_netlist, ucurve_top    file names and the top module
#   ucurve_case      {port value port value ...}: set_case_analysis of every input port
#   ucurve_sdc       file that write_sdc writes: the constraints in force
#   ucurve_digits    -digits of report_power
# report_units gives the library's units; report_power prints its own unit in its table header.
# Every input and output pin of every instance is printed with the logic value that the case
# analysis gives it (sta::pin_sim_logic_value: 0, 1 or X).

#include sta_design.tcl
foreach ucurve_port [all_inputs] {
    puts "UCURVE_INPUT [get_full_name $ucurve_port]"
}

#include sta_sdc.tcl

foreach ucurve_cell [get_cells *] {
    puts "UCURVE_CELL [get_full_name $ucurve_cell] [get_property $ucurve_cell ref_name]"
    foreach ucurve_pin [get_pins -of_objects $ucurve_cell] {
        puts "UCURVE_PIN [get_full_name $ucurve_cell] [get_property $ucurve_pin lib_pin_name]\
 [get_property $ucurve_pin direction] [sta::pin_sim_logic_value $ucurve_pin]"
    }
}

puts "UCURVE_POWER_BEGIN"
report_power -digits $ucurve_digits
puts "UCURVE_POWER_END"
puts "UCURVE_INSTANCES_BEGIN"
report_power -instances [get_cells *] -digits $ucurve_digits
puts "UCURVE_INSTANCES_END"
puts "UCURVE_DONE"

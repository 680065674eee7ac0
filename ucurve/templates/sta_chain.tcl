# ucurve sign-off: OpenSTA times one path through a gate-level chain.
# ucurve.signoff.sta_yosys.sta_chain_delay writes these variables above this text:
#   ucurve_lib, ucurve_netlist, ucurve_top, ucurve_in, ucurve_out    file names and port names
#   ucurve_case                 {port value port value ...}: set_case_analysis of the side inputs
#   ucurve_input_transition     set_input_transition on the input port (library time unit)
#   ucurve_load                 set_load on the output port (library capacitance unit)
#   ucurve_sdc                  file that write_sdc writes: the constraints in force
# No clock, no derate, no parasitics: the path is unconstrained and timed with
# find_timing_paths/report_checks -unconstrained.

#include sta_design.tcl
set_input_transition $ucurve_input_transition [get_ports $ucurve_in]
set_load $ucurve_load [get_ports $ucurve_out]

#include sta_sdc.tcl

# Wire capacitance of every net (0 without parasitics or wire load).
foreach ucurve_net [get_nets *] {
    report_net -digits 6 [get_full_name $ucurve_net]
}

foreach ucurve_rf {rise fall} {
    set ucurve_ends [find_timing_paths -${ucurve_rf}_from [get_ports $ucurve_in] \
                         -to [get_ports $ucurve_out] -unconstrained -path_delay max]
    puts "UCURVE_PATHS $ucurve_rf [llength $ucurve_ends]"
    foreach ucurve_end $ucurve_ends {
        set ucurve_pts [get_property $ucurve_end points]
        foreach ucurve_pt $ucurve_pts {
            puts "UCURVE_POINT $ucurve_rf [get_full_name [get_property $ucurve_pt pin]] [get_property $ucurve_pt arrival]"
        }
        puts "UCURVE_PATH $ucurve_rf [get_property [lindex $ucurve_pts end] arrival]"
    }
    puts "UCURVE_REPORT $ucurve_rf"
    report_checks -${ucurve_rf}_from [get_ports $ucurve_in] -to [get_ports $ucurve_out] \
        -unconstrained -path_delay max -format full -digits 6 -fields {slew cap}
}
puts "UCURVE_DONE"

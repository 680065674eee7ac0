# ucurve sign-off: OpenSTA reads the Liberty and the netlist, links the design, prints the units
# and holds the input ports of ucurve_case by set_case_analysis.  sta_chain.tcl and sta_power.tcl
# take the lines below this header where they say `#include sta_design.tcl`
# (ucurve.signoff.sta_yosys._template; the header, up to the first blank line, is left out).

read_liberty $ucurve_lib
read_verilog $ucurve_netlist
link_design $ucurve_top
report_units

foreach {ucurve_port ucurve_value} $ucurve_case {
    set_case_analysis $ucurve_value [get_ports $ucurve_port]
}

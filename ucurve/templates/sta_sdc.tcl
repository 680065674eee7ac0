# ucurve sign-off: OpenSTA writes the constraints in force with write_sdc to ucurve_sdc and prints
# each of its lines (no comment, no blank line) as `UCURVE_SDC <line>`.  sta_chain.tcl and
# sta_power.tcl take the lines below this header where they say `#include sta_sdc.tcl`
# (ucurve.signoff.sta_yosys._template; the header, up to the first blank line, is left out).

# The constraints in force, as OpenSTA writes them back.
write_sdc -digits 9 $ucurve_sdc
set ucurve_f [open $ucurve_sdc r]
foreach ucurve_line [split [read $ucurve_f] "\n"] {
    if {[string trim $ucurve_line] ne "" && [string index $ucurve_line 0] ne "#"} {
        puts "UCURVE_SDC $ucurve_line"
    }
}
close $ucurve_f

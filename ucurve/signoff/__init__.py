"""Sign-off: the gates (gates), the OpenSTA and Yosys runner (sta_yosys), the check runner (run) and its
families of checks, the timed paths (chain), the words shared by the run, the report and the list of
unmet figures (words), the report (report), the list (unmet) and the plots (plots)."""

"""Sign-off: the OpenSTA and Yosys runner (sta_yosys), the check runner (run), its families of
checks (check_kit, check_liberty, check_surfaces), the independent measurements they judge against
and their cache (indep_runs), what these share (common), the timed paths (chain), the words shared
by the run, the report and the list of unmet figures (words), the report (report), the list
(unmet) and the plots (plots).  The verdicts themselves are ucurve.gates, beside the specification:
the surface fits (ucurve.rsm) aim at the same limits."""

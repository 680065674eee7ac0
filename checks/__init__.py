"""Checks of ucurve against paths that do not share the product's code.

The independent ngspice path: checks.indep_deck (kit models, circuit and deck text, shifts in sigma
units), checks.indep_ngspice (the guarded ngspice process and its output), checks.indep_arcs,
checks.indep_leak, checks.indep_cap, checks.indep_chain and checks.indep_vth (the measurements);
checks.stimulus (side inputs, input edges and thresholds from the kit's Liberty)."""

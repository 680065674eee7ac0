"""ngspice: decks and runs (spice), metered netlists (metered), Liberty characterisation (charz),
the nominal |Vth| (vth), the model domain (domain), and shifts in sigma units (shifts)."""

# File formats inside ucurve

## Characterisation result (`char.json`, one per corner)
Written by `ucurve.charz`, read by `ucurve.libwrite` (Liberty writer) and the checks.
All values are in the units of the kit's Liberty header (ns, pF, nW), read at run time.

```json
{
  "library": "ucurve_sky130_fd_sc_hd__tt_125C_1v80_s<tag>",
  "temperature": 125.0,
  "voltage": 1.8,
  "process_section": "tt",
  "shift": {"dvth_p": 1.0, "dvth_n": -1.0, "dl_p": 1.0, "dl_n": -1.0},
  "shift_si": {"dvth_p": 0.1243, "dvth_n": -0.0903, "dl_p": 6e-09, "dl_n": -6e-09},
  "sigmas": {"vth_p": 0.888, "vth_n": 0.645, "method": "constant current ..."},
  "header": {"time_unit": "1ns", "capacitive_load_unit": [1.0, "pf"], "...": "kit header, as read"},
  "run": {"command": "...", "commit": "...", "date": "..."},
  "cells": {
    "sky130_fd_sc_hd__xor2_1": {
      "area": 8.7584,
      "inputs": ["A", "B"],
      "output": "X",
      "function": "(A&!B) | (!A&B)",
      "index_1": [0.01, "... ns, 20-80 % input transition"],
      "index_2": [0.0005, "... pF"],
      "pins": {"A": {"rise_capacitance": 0.0045, "fall_capacitance": 0.0042}},
      "arcs": [
        {"related_pin": "A", "when": "!B", "sdf_cond": "B == 1'b0",
         "timing_sense": "positive_unate",
         "cell_rise": [[0.08, "... rows over index_1, columns over index_2"]],
         "cell_fall": [[]], "rise_transition": [[]], "fall_transition": [[]]}
      ],
      "leakage": [{"when": "!A&!B", "value": 0.11}],
      "cell_leakage_power": 0.11
    }
  }
}
```
An arc with an empty `when` is state-independent and is written without `when`/`sdf_cond`.
`cell_leakage_power` is the mean of the state values (every state equally likely).

## Surfaces (`surfaces.json`)
Written by `ucurve.rsm`; read by `ucurve estimate`.  Coefficients of equation (1) of the paper
per response, in the variable order given in the file.

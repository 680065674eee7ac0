# ucurve run report
Run: `ucurve run`, commit cef8c13, 2026-12-20 05:23 UTC; run folder run; ngspice workers 6.

## Nominal |Vth| (constant current: |Vgs| at |Id| = 1e-07 A x W/L, W/L = 7/0.15 um, |Vds| = 0.05 V, source and body at 0 V, ngspice dc sweep of Vgs in 1 mV steps)
n_125C: 0.5734 V, n_25C: 0.6498 V, n_27C: 0.6481 V, p_125C: 0.7375 V, p_25C: 0.9286 V, p_27C: 0.9247 V

## Per-cell gate figures (worst of each cell's groups, as a fraction of the bound: 1 is the bound)
| cell | in the written library | kit median | unseen Liberty nom125 | unseen Liberty sample125 | cell centres nom125 | cell centres sample125 | leakage_power | capacitance | unseen shifts | held-out leakage | leakage between levels |
|---|---|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | yes | 0.73 | 0.22 | 0.44 | 0.30 | 0.75 | 0.0018 | 0.081 | 0.59 | 0.68 | 0.85 |
| a21oi_1 | yes | 0.54 | 0.36 | 0.42 | 0.51 | 0.75 | 0.0019 | 0.082 | 0.37 | 0.57 | 2.17 |
| nor3_2 | yes | 0.32 | 0.44 | 0.44 | 0.59 | 0.72 | 0.0024 | 0.049 | 0.41 | 1.07 | 3.94 |
| mux2i_1 | yes | 0.65 | 0.29 | 0.72 | 0.33 | 0.80 | 0.0018 | 0.10 | 0.40 | 0.55 | 1.13 |
| o2bb2ai_2 | yes | 0.39 | 0.30 | 0.74 | 0.38 | 0.98 | 0.0018 | 0.091 | 0.65 | 0.77 | 1.82 |
| inv_8 | yes | 0.75 | 0.59 | 0.69 | 0.70 | 0.97 | 0.0019 | 0.011 | 0.89 | 0.48 | 0.38 |
| nand2_1 | yes | 0.99 | 0.28 | 0.60 | 0.39 | 0.81 | 0.0018 | 0.099 | 0.29 | 0.77 | 0.67 |
| buf_1 | yes | 0.96 | 0.22 | 0.38 | 0.31 | 0.50 | 0.0017 | 0.009 | 0.62 | 0.53 | 0.36 |
Kit median: the cell's worst median over its table types against that table type's bound; leakage_power and capacitance: the worst of both corners; n/a: not judged in this run.

## Simulation cost (a benchmark of this run, not a timed test)
6 workers (one ngspice process each, one thread); the full job.
| stage | points | wall s | points per core-second | ngspice process s | share of worker time in ngspice | ngspice CPU s | largest ngspice process MiB |
|---|---|---|---|---|---|---|---|
| nominal threshold (Vth) | 6 | 0.3 | 3.51 | 1.4 | 0.81 | 1.3 | 20 |
| extraction and discovery | 8 | 14.3 | 0.09 | 2.2 | 0.03 | 1.8 | 40 |
| model domain | 102 | 0.7 | 22.81 | 3.2 | 0.72 | 3.1 | 28 |
| corner nom125 | 10694 | 297.5 | 5.99 | 1624.8 | 0.91 | 1403.7 | 86 |
| corner sample125 | 12010 | 816.9 | 2.45 | 4642.1 | 0.95 | 2438.0 | 86 |
| corner nom25 | 1718 | 59.9 | 4.78 | 324.2 | 0.90 | 319.1 | 56 |
| grid at 125 C | 53979 | 740.6 | 12.15 | 4028.4 | 0.91 | 3189.5 | 457 |
| surface fits (no ngspice) | | 45.7 | | | | | |
| chain at 125 C | 626 | 196.1 | 0.53 | 1136.4 | 0.97 | 969.2 | 103 |
The job at the sign-off temperature (every stage above but the 25 C corner of the kit comparison): 2112.1 s.
Pipeline wall time 2172.1 s (stages above 2172.0 s); sign-off checks 1934.2 s (independent decks, OpenSTA, Yosys); the Python process's peak memory 3017 MiB.

## Model domain (ucurve.sim.domain; the specification's domain must lie inside the measured one)
Run: `ucurve run`, commit cef8c13, 2026-12-20 05:23 UTC. On-current at |Vgs| = |Vds| = 1.8 V, off-current at Vgs = 0, |Vds| = 1.8 V; each axis swept alone, the others at 0.
The off-current judged is the channel's (the BSIM4 instance's channel current of the off device); the drain current, which adds the drain junction and GIDL, is shown beside it and not judged. Operating points at gmin 1e-18 S, abstol 1e-25 A, reltol 0.001; a current falls between two levels only by more than reltol x the larger value + abstol.

| axis | specification (sigma) | measured (sigma) | lower edge | upper edge | verdict |
|---|---|---|---|---|---|
| dvth_p | -3 .. 3 | -3 .. 3 | the sweep's end | the sweep's end | met |
| dvth_n | -3 .. 3 | -3 .. 3 | the sweep's end | the sweep's end | met |
| dl_p | 0 .. 3 | 0 .. 3 | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 phighvt_model.40 at 125 C: on-current 0.0001491 A at -0.25 sigma, 0.0001492 A at 0 sigma | the sweep's end | met |
| dl_n | -3 .. 3 | -3 .. 3 | the sweep's end | the sweep's end | met |

| device | W um | bin | T C | sweep | current | -3σ | -2σ | -1σ | 0σ | 1σ | 2σ | 3σ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | threshold | on (uA) | 217.6 | 196.1 | 173.2 | 149.2 | 124.7 | 100.5 | 77.45 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | threshold | off, channel (pA) | 4.436e+04 | 5505 | 464.3 | 33.14 | 2.222 | 0.1428 | 0.008753 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | threshold | off, drain (not judged) (pA) | 4.437e+04 | 5519 | 478.7 | 47.61 | 16.69 | 14.61 | 14.48 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | length | on (uA) | 41.68 | 120.5 | 144.9 | 149.2 | 146.2 | 141 | 135.4 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | length | off, channel (pA) | 3901 | 340.2 | 82.55 | 33.14 | 17.27 | 10.51 | 7.173 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | length | off, drain (not judged) (pA) | 3916 | 355.2 | 97.31 | 47.61 | 31.47 | 24.47 | 20.9 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | threshold | on (uA) | 355.6 | 322.7 | 290.3 | 258.5 | 227.5 | 197.5 | 168.7 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | threshold | off, channel (pA) | 4860 | 851.9 | 146.3 | 24.77 | 4.147 | 0.6872 | 0.1129 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | threshold | off, drain (not judged) (pA) | 4872 | 861.1 | 155.1 | 33.48 | 12.83 | 9.373 | 8.799 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | length | on (uA) | 293.6 | 278.3 | 267 | 258.5 | 253.6 | 249.2 | 245 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | length | off, channel (pA) | 37.83 | 32.96 | 28.52 | 24.77 | 24.76 | 24.1 | 23.01 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | length | off, drain (not judged) (pA) | 46.52 | 41.64 | 37.21 | 33.48 | 33.48 | 32.82 | 31.74 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | threshold | on (uA) | 169.8 | 153.3 | 135.5 | 117 | 97.99 | 79.2 | 61.24 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | threshold | off, channel (pA) | 3.86e+04 | 5109 | 447.9 | 32.42 | 2.188 | 0.1415 | 0.008735 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | threshold | off, drain (not judged) (pA) | 3.86e+04 | 5113 | 451.7 | 36.24 | 6.008 | 3.962 | 3.829 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | length | on (uA) | 92.58 | 110.9 | 116.8 | 117 | 114.6 | 111.2 | 107.4 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | length | off, channel (pA) | 737.4 | 182.6 | 68.11 | 32.42 | 18.02 | 11.12 | 7.402 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | length | off, drain (not judged) (pA) | 741.7 | 186.7 | 72.08 | 36.24 | 21.69 | 14.66 | 10.82 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | threshold | on (uA) | 278.8 | 252.5 | 226.5 | 201.2 | 176.5 | 152.8 | 130 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | threshold | off, channel (pA) | 3612 | 614.1 | 102.2 | 16.77 | 2.718 | 0.436 | 0.06937 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | threshold | off, drain (not judged) (pA) | 3622 | 622.1 | 109.8 | 24.3 | 10.24 | 7.956 | 7.589 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | length | on (uA) | 228.8 | 216 | 207.3 | 201.2 | 198.2 | 195.5 | 192.9 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | length | off, channel (pA) | 17.37 | 17.67 | 17.37 | 16.77 | 18.59 | 19.75 | 20.35 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | length | off, drain (not judged) (pA) | 24.89 | 25.19 | 24.89 | 24.3 | 26.13 | 27.31 | 27.91 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | threshold | on (uA) | 215.6 | 189.6 | 162 | 133.7 | 105.7 | 79.1 | 55.17 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | threshold | off, channel (pA) | 217.3 | 6.617 | 0.1773 | 0.004571 | 0.0001134 | 2.657e-06 | 5.797e-08 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | threshold | off, drain (not judged) (pA) | 218.8 | 8.117 | 1.677 | 1.504 | 1.5 | 1.5 | 1.5 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | length | on (uA) | 84.99 | 124.3 | 133.7 | 133.7 | 130.9 | 127.5 | 124.3 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | length | off, channel (pA) | 1.821 | 0.06933 | 0.01266 | 0.004571 | 0.002327 | 0.001445 | 0.001031 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | length | off, drain (not judged) (pA) | 4.239 | 2.159 | 1.797 | 1.504 | 1.237 | 0.9877 | 0.7547 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | threshold | on (uA) | 403.8 | 367.6 | 331.7 | 296.2 | 261.2 | 227 | 193.8 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | threshold | off, channel (pA) | 134.8 | 12.86 | 1.212 | 0.1131 | 0.01046 | 0.0009586 | 8.722e-05 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | threshold | off, drain (not judged) (pA) | 134.9 | 12.87 | 1.214 | 0.1138 | 0.01108 | 0.001582 | 0.0007095 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | length | on (uA) | 336.8 | 318.7 | 305.7 | 296.2 | 290.8 | 286.1 | 281.7 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | length | off, channel (pA) | 0.185 | 0.1591 | 0.1343 | 0.1131 | 0.1141 | 0.1105 | 0.1039 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | length | off, drain (not judged) (pA) | 0.1857 | 0.1597 | 0.1349 | 0.1138 | 0.1149 | 0.1113 | 0.1047 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | threshold | on (uA) | 169.8 | 149.6 | 128.1 | 105.9 | 83.94 | 63.04 | 44.19 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | threshold | off, channel (pA) | 243.7 | 7.778 | 0.2105 | 0.005459 | 0.0001364 | 3.232e-06 | 7.139e-08 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | threshold | off, drain (not judged) (pA) | 245.2 | 9.235 | 1.667 | 1.462 | 1.456 | 1.456 | 1.456 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | length | on (uA) | 103.6 | 108.5 | 108.2 | 105.9 | 103 | 99.88 | 96.88 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | length | off, channel (pA) | 0.2443 | 0.04212 | 0.01286 | 0.005459 | 0.00284 | 0.00169 | 0.001107 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | length | off, drain (not judged) (pA) | 2.193 | 1.815 | 1.622 | 1.462 | 1.317 | 1.183 | 1.057 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | threshold | on (uA) | 316.3 | 287.1 | 258.2 | 229.8 | 201.8 | 174.6 | 148.4 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | threshold | off, channel (pA) | 87.74 | 8.044 | 0.7279 | 0.06517 | 0.00578 | 0.0005083 | 4.437e-05 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | threshold | off, drain (not judged) (pA) | 87.81 | 8.051 | 0.729 | 0.06576 | 0.006321 | 0.001048 | 0.0005811 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | length | on (uA) | 262.8 | 247.2 | 236.8 | 229.8 | 226.4 | 223.6 | 221 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | length | off, channel (pA) | 0.05348 | 0.06021 | 0.06383 | 0.06517 | 0.07916 | 0.08999 | 0.09737 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | length | off, drain (not judged) (pA) | 0.05402 | 0.06075 | 0.06437 | 0.06576 | 0.07981 | 0.09071 | 0.09812 |
(The table shows the whole sigma levels; the check judges every level of the sweep, 0.25 sigma apart, in domain.json.)

## Delay surfaces (equation (1); adjusted R^2 on the grid, the paper's: 0.995)
Each response (Td1-Td0, the paper's, and ln(Td1/Td0)) is fitted on every grid point by least squares and by minimax; the candidate used is chosen on the grid points alone by 5-fold cross-validation (CV: worst error over the limit of 5 % or 2 ps); the unseen shifts judge the chosen one and choose nothing.

| cell | arc entry | adj R^2 Td1-Td0 | adj R^2 ln | CV Td1-Td0 | CV ln | CV Td1-Td0 minimax | CV ln minimax | used | unseen shifts worst | worst/limit | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | A->X[!B] cell_rise | 0.9945 | 0.9989 | 1.12 | 0.44 | 0.84 | 0.43 | ln_ratio_minimax | 3.72 ps (2.0 %) against 9.28 ps at xor2_1 A->X[!B] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.40 | written |
| xor2_1 | A->X[!B] cell_fall | 0.9953 | 0.9994 | 1.66 | 0.34 | 0.93 | 0.30 | ln_ratio_minimax | 3.05 ps (1.6 %) against 9.66 ps at xor2_1 A->X[!B] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.32 | written |
| xor2_1 | A->X[!B] rise_transition | 0.9943 | 0.9995 | 1.17 | 0.29 | 0.81 | 0.22 | ln_ratio_minimax | 1.84 ps (1.2 %) against 7.82 ps at xor2_1 A->X[!B] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.24 | written |
| xor2_1 | A->X[!B] fall_transition | 0.9924 | 0.9932 | 0.96 | 1.00 | 0.82 | 0.70 | ln_ratio_minimax | 1.15 ps (2.9 %) against 2.00 ps at xor2_1 A->X[!B] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 0.57 | written |
| xor2_1 | A->X[B] cell_rise | 0.9951 | 0.9996 | 1.44 | 0.29 | 0.88 | 0.22 | ln_ratio_minimax | 2.32 ps (1.2 %) against 9.96 ps at xor2_1 A->X[B] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.23 | written |
| xor2_1 | A->X[B] cell_fall | 0.9992 | 0.9999 | 0.64 | 0.17 | 0.39 | 0.14 | ln_ratio_minimax | 0.67 ps (0.7 %) against 4.90 ps at xor2_1 A->X[B] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.14 | written |
| xor2_1 | A->X[B] rise_transition | 0.9941 | 0.9996 | 1.70 | 0.29 | 1.05 | 0.22 | ln_ratio_minimax | 1.95 ps (1.2 %) against 8.45 ps at xor2_1 A->X[B] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.23 | written |
| xor2_1 | A->X[B] fall_transition | 0.9989 | 0.9999 | 0.50 | 0.20 | 0.36 | 0.12 | ln_ratio_minimax | 0.40 ps (0.6 %) against 3.60 ps at xor2_1 A->X[B] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.11 | written |
| xor2_1 | B->X[!A] cell_rise | 0.9945 | 0.9992 | 1.35 | 0.39 | 1.03 | 0.35 | ln_ratio_minimax | 3.13 ps (1.6 %) against 9.99 ps at xor2_1 B->X[!A] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.31 | written |
| xor2_1 | B->X[!A] cell_fall | 0.9944 | 0.9992 | 1.83 | 0.39 | 1.02 | 0.38 | ln_ratio_minimax | 2.97 ps (1.7 %) against 8.53 ps at xor2_1 B->X[!A] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.35 | written |
| xor2_1 | B->X[!A] rise_transition | 0.9941 | 0.9996 | 1.69 | 0.29 | 1.05 | 0.22 | ln_ratio_minimax | 2.28 ps (1.2 %) against 9.57 ps at xor2_1 B->X[!A] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.24 | written |
| xor2_1 | B->X[!A] fall_transition | 0.9923 | 0.9932 | 0.95 | 0.99 | 0.81 | 0.70 | ln_ratio_minimax | 1.17 ps (3.0 %) against 2.00 ps at xor2_1 B->X[!A] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 0.59 | written |
| xor2_1 | B->X[A] cell_rise | 0.9954 | 0.9996 | 1.21 | 0.29 | 0.81 | 0.20 | ln_ratio_minimax | 2.26 ps (1.2 %) against 9.48 ps at xor2_1 B->X[A] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.24 | written |
| xor2_1 | B->X[A] cell_fall | 0.9990 | 0.9999 | 0.63 | 0.17 | 0.41 | 0.16 | ln_ratio_minimax | 0.74 ps (0.8 %) against 4.64 ps at xor2_1 B->X[A] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.16 | written |
| xor2_1 | B->X[A] rise_transition | 0.9943 | 0.9995 | 1.17 | 0.28 | 0.79 | 0.20 | ln_ratio_minimax | 1.79 ps (1.1 %) against 7.82 ps at xor2_1 B->X[A] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.23 | written |
| xor2_1 | B->X[A] fall_transition | 0.9991 | 0.9997 | 0.53 | 0.36 | 0.36 | 0.20 | ln_ratio_minimax | 0.76 ps (1.1 %) against 3.60 ps at xor2_1 B->X[A] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.21 | written |
| a21oi_1 | A1->Y cell_rise | 0.9954 | 0.9996 | 1.22 | 0.29 | 0.82 | 0.21 | ln_ratio_minimax | 2.10 ps (1.2 %) against 8.76 ps at a21oi_1 A1->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.24 | written |
| a21oi_1 | A1->Y cell_fall | 0.9990 | 0.9999 | 0.70 | 0.23 | 0.43 | 0.19 | ln_ratio_minimax | 0.78 ps (0.9 %) against 4.47 ps at a21oi_1 A1->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.17 | written |
| a21oi_1 | A1->Y rise_transition | 0.9943 | 0.9995 | 1.16 | 0.28 | 0.79 | 0.20 | ln_ratio_minimax | 1.53 ps (1.2 %) against 6.64 ps at a21oi_1 A1->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.23 | written |
| a21oi_1 | A1->Y fall_transition | 0.9990 | 0.9996 | 0.56 | 0.38 | 0.38 | 0.22 | ln_ratio_minimax | 0.77 ps (1.2 %) against 3.29 ps at a21oi_1 A1->Y fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.23 | written |
| a21oi_1 | A2->Y cell_rise | 0.9951 | 0.9996 | 1.44 | 0.30 | 0.89 | 0.22 | ln_ratio_minimax | 2.31 ps (1.2 %) against 9.35 ps at a21oi_1 A2->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.25 | written |
| a21oi_1 | A2->Y cell_fall | 0.9991 | 0.9999 | 0.68 | 0.22 | 0.41 | 0.16 | ln_ratio_minimax | 0.68 ps (0.7 %) against 4.72 ps at a21oi_1 A2->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.14 | written |
| a21oi_1 | A2->Y rise_transition | 0.9940 | 0.9995 | 1.77 | 0.29 | 1.07 | 0.22 | ln_ratio_minimax | 1.80 ps (1.2 %) against 7.67 ps at a21oi_1 A2->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.23 | written |
| a21oi_1 | A2->Y fall_transition | 0.9987 | 0.9999 | 0.51 | 0.22 | 0.37 | 0.13 | ln_ratio_minimax | 0.42 ps (0.6 %) against 3.30 ps at a21oi_1 A2->Y fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.13 | written |
| a21oi_1 | B1->Y[!A1&!A2] cell_rise | 0.9952 | 0.9996 | 1.19 | 0.32 | 0.78 | 0.26 | ln_ratio_minimax | 1.36 ps (1.2 %) against 5.43 ps at a21oi_1 B1->Y[!A1&!A2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.25 | written |
| a21oi_1 | B1->Y[!A1&!A2] cell_fall | 0.9996 | 0.9991 | 0.24 | 0.45 | 0.17 | 0.31 | difference_minimax | 0.56 ps (1.1 %) against 2.48 ps at a21oi_1 B1->Y[!A1&!A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.23 | written |
| a21oi_1 | B1->Y[!A1&!A2] rise_transition | 0.9950 | 0.9998 | 1.14 | 0.22 | 0.77 | 0.17 | ln_ratio_minimax | 0.95 ps (0.9 %) against 5.05 ps at a21oi_1 B1->Y[!A1&!A2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.19 | written |
| a21oi_1 | B1->Y[!A1&!A2] fall_transition | 0.9866 | 0.9901 | 0.41 | 0.33 | 0.28 | 0.24 | ln_ratio_minimax | 0.74 ps (2.9 %) against 2.00 ps at a21oi_1 B1->Y[!A1&!A2] fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | 0.37 | written |
| a21oi_1 | B1->Y[!A1&A2] cell_rise | 0.9948 | 0.9996 | 1.37 | 0.31 | 0.87 | 0.25 | ln_ratio_minimax | 1.69 ps (1.3 %) against 6.75 ps at a21oi_1 B1->Y[!A1&A2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.25 | written |
| a21oi_1 | B1->Y[!A1&A2] cell_fall | 0.9996 | 0.9991 | 0.25 | 0.46 | 0.18 | 0.31 | difference_minimax | 0.58 ps (1.1 %) against 2.50 ps at a21oi_1 B1->Y[!A1&A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.23 | written |
| a21oi_1 | B1->Y[!A1&A2] rise_transition | 0.9950 | 0.9998 | 1.07 | 0.23 | 0.78 | 0.16 | ln_ratio_minimax | 1.38 ps (1.0 %) against 6.98 ps at a21oi_1 B1->Y[!A1&A2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.20 | written |
| a21oi_1 | B1->Y[!A1&A2] fall_transition | 0.9870 | 0.9906 | 0.41 | 0.34 | 0.29 | 0.24 | ln_ratio_minimax | 0.71 ps (2.8 %) against 2.00 ps at a21oi_1 B1->Y[!A1&A2] fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | 0.36 | written |
| a21oi_1 | B1->Y[A1&!A2] cell_rise | 0.9946 | 0.9997 | 1.61 | 0.28 | 0.99 | 0.23 | ln_ratio_minimax | 1.92 ps (1.2 %) against 7.74 ps at a21oi_1 B1->Y[A1&!A2] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.25 | written |
| a21oi_1 | B1->Y[A1&!A2] cell_fall | 0.9996 | 0.9993 | 0.23 | 0.38 | 0.16 | 0.25 | difference_minimax | 0.53 ps (1.1 %) against 2.52 ps at a21oi_1 B1->Y[A1&!A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.21 | written |
| a21oi_1 | B1->Y[A1&!A2] rise_transition | 0.9941 | 0.9995 | 1.75 | 0.30 | 1.05 | 0.22 | ln_ratio_minimax | 1.84 ps (1.2 %) against 7.67 ps at a21oi_1 B1->Y[A1&!A2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.24 | written |
| a21oi_1 | B1->Y[A1&!A2] fall_transition | 0.9970 | 0.9984 | 0.21 | 0.16 | 0.15 | 0.12 | ln_ratio_minimax | 0.24 ps (0.7 %) against 2.00 ps at a21oi_1 B1->Y[A1&!A2] fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.12 | written |
| nor3_2 | A->Y cell_rise | 0.9951 | 0.9996 | 1.23 | 0.28 | 0.82 | 0.20 | ln_ratio_minimax | 2.52 ps (1.2 %) against 10.84 ps at nor3_2 A->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.23 | written |
| nor3_2 | A->Y cell_fall | 0.9978 | 0.9978 | 0.63 | 0.80 | 0.46 | 0.50 | difference_minimax | 0.82 ps (2.7 %) against 2.00 ps at nor3_2 A->Y cell_fall at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.41 | written |
| nor3_2 | A->Y rise_transition | 0.9941 | 0.9993 | 1.05 | 0.30 | 0.72 | 0.21 | ln_ratio_minimax | 2.32 ps (1.3 %) against 8.80 ps at nor3_2 A->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.26 | written |
| nor3_2 | A->Y fall_transition | 0.9892 | 0.9957 | 0.85 | 0.53 | 0.65 | 0.40 | ln_ratio_minimax | 0.75 ps (2.4 %) against 2.00 ps at nor3_2 A->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.38 | written |
| nor3_2 | B->Y cell_rise | 0.9949 | 0.9996 | 1.36 | 0.27 | 0.89 | 0.20 | ln_ratio_minimax | 2.22 ps (1.1 %) against 9.65 ps at nor3_2 B->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.23 | written |
| nor3_2 | B->Y cell_fall | 0.9988 | 0.9984 | 0.39 | 0.64 | 0.32 | 0.42 | difference_minimax | 0.75 ps (1.4 %) against 2.69 ps at nor3_2 B->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.28 | written |
| nor3_2 | B->Y rise_transition | 0.9942 | 0.9993 | 1.04 | 0.29 | 0.72 | 0.21 | ln_ratio_minimax | 2.28 ps (1.3 %) against 8.80 ps at nor3_2 B->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.26 | written |
| nor3_2 | B->Y fall_transition | 0.9873 | 0.9930 | 0.58 | 0.43 | 0.47 | 0.32 | ln_ratio_minimax | 0.66 ps (2.4 %) against 2.00 ps at nor3_2 B->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.33 | written |
| nor3_2 | C->Y cell_rise | 0.9941 | 0.9997 | 1.62 | 0.32 | 1.03 | 0.27 | ln_ratio_minimax | 1.70 ps (1.3 %) against 6.68 ps at nor3_2 C->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.25 | written |
| nor3_2 | C->Y cell_fall | 0.9999 | 0.9990 | 0.13 | 0.56 | 0.10 | 0.31 | difference_minimax | 0.34 ps (0.8 %) against 2.26 ps at nor3_2 C->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.15 | written |
| nor3_2 | C->Y rise_transition | 0.9950 | 0.9997 | 1.01 | 0.25 | 0.75 | 0.18 | ln_ratio_minimax | 1.99 ps (1.1 %) against 8.67 ps at nor3_2 C->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.23 | written |
| nor3_2 | C->Y fall_transition | 0.9673 | 0.9700 | 0.33 | 0.29 | 0.25 | 0.23 | ln_ratio_minimax | 0.46 ps (2.0 %) against 2.00 ps at nor3_2 C->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.23 | written |
| mux2i_1 | A0->Y[!A1&!S] cell_rise | 0.9945 | 0.9997 | 1.28 | 0.27 | 0.86 | 0.22 | ln_ratio_minimax | 1.55 ps (1.1 %) against 6.84 ps at mux2i_1 A0->Y[!A1&!S] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.23 | written |
| mux2i_1 | A0->Y[!A1&!S] cell_fall | 0.9990 | 0.9998 | 0.66 | 0.26 | 0.42 | 0.20 | ln_ratio_minimax | 0.75 ps (0.9 %) against 4.33 ps at mux2i_1 A0->Y[!A1&!S] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.17 | written |
| mux2i_1 | A0->Y[!A1&!S] rise_transition | 0.9984 | 0.9999 | 0.49 | 0.11 | 0.35 | 0.08 | ln_ratio_minimax | 1.17 ps (0.6 %) against 9.93 ps at mux2i_1 A0->Y[!A1&!S] rise_transition at {'dvth_p': 2.22, 'dvth_n': -2.39, 'dl_p': 2.37, 'dl_n': 0.87} | 0.12 | written |
| mux2i_1 | A0->Y[!A1&!S] fall_transition | 0.9991 | 0.9996 | 0.52 | 0.38 | 0.33 | 0.23 | ln_ratio_minimax | 0.70 ps (1.1 %) against 3.11 ps at mux2i_1 A0->Y[!A1&!S] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.23 | written |
| mux2i_1 | A0->Y[A1&!S] cell_rise | 0.9944 | 0.9997 | 1.73 | 0.27 | 1.07 | 0.23 | ln_ratio_minimax | 2.15 ps (1.3 %) against 8.37 ps at mux2i_1 A0->Y[A1&!S] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.26 | written |
| mux2i_1 | A0->Y[A1&!S] cell_fall | 0.9991 | 0.9997 | 0.44 | 0.26 | 0.29 | 0.20 | ln_ratio_minimax | 0.40 ps (1.0 %) against 2.03 ps at mux2i_1 A0->Y[A1&!S] cell_fall at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.20 | written |
| mux2i_1 | A0->Y[A1&!S] rise_transition | 0.9938 | 0.9995 | 1.93 | 0.31 | 1.08 | 0.24 | ln_ratio_minimax | 2.07 ps (1.3 %) against 8.09 ps at mux2i_1 A0->Y[A1&!S] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.26 | written |
| mux2i_1 | A0->Y[A1&!S] fall_transition | 0.9994 | 0.9999 | 0.22 | 0.14 | 0.15 | 0.09 | ln_ratio_minimax | 0.55 ps (0.7 %) against 3.70 ps at mux2i_1 A0->Y[A1&!S] fall_transition at {'dvth_p': -1.31, 'dvth_n': 2.16, 'dl_p': 2.47, 'dl_n': -0.13} | 0.15 | written |
| mux2i_1 | A1->Y[!A0&S] cell_rise | 0.9946 | 0.9997 | 1.27 | 0.27 | 0.84 | 0.21 | ln_ratio_minimax | 1.57 ps (1.1 %) against 7.07 ps at mux2i_1 A1->Y[!A0&S] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.22 | written |
| mux2i_1 | A1->Y[!A0&S] cell_fall | 0.9989 | 0.9999 | 0.73 | 0.20 | 0.43 | 0.18 | ln_ratio_minimax | 0.77 ps (0.8 %) against 4.67 ps at mux2i_1 A1->Y[!A0&S] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.16 | written |
| mux2i_1 | A1->Y[!A0&S] rise_transition | 0.9998 | 0.9989 | 0.12 | 0.28 | 0.08 | 0.22 | difference_minimax | 2.35 ps (1.2 %) against 10.18 ps at mux2i_1 A1->Y[!A0&S] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.23 | written |
| mux2i_1 | A1->Y[!A0&S] fall_transition | 0.9993 | 0.9995 | 0.51 | 0.44 | 0.35 | 0.26 | ln_ratio_minimax | 0.83 ps (1.2 %) against 3.36 ps at mux2i_1 A1->Y[!A0&S] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.25 | written |
| mux2i_1 | A1->Y[A0&S] cell_rise | 0.9945 | 0.9997 | 1.70 | 0.27 | 1.04 | 0.22 | ln_ratio_minimax | 2.15 ps (1.3 %) against 8.57 ps at mux2i_1 A1->Y[A0&S] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.25 | written |
| mux2i_1 | A1->Y[A0&S] cell_fall | 0.9992 | 0.9997 | 0.44 | 0.25 | 0.30 | 0.20 | ln_ratio_minimax | 0.48 ps (1.2 %) against 2.06 ps at mux2i_1 A1->Y[A0&S] cell_fall at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.23 | written |
| mux2i_1 | A1->Y[A0&S] rise_transition | 0.9938 | 0.9995 | 1.98 | 0.30 | 1.09 | 0.25 | ln_ratio_minimax | 2.04 ps (1.3 %) against 8.05 ps at mux2i_1 A1->Y[A0&S] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.25 | written |
| mux2i_1 | A1->Y[A0&S] fall_transition | 0.9994 | 0.9999 | 0.21 | 0.14 | 0.15 | 0.10 | ln_ratio_minimax | 0.62 ps (0.8 %) against 3.68 ps at mux2i_1 A1->Y[A0&S] fall_transition at {'dvth_p': -1.31, 'dvth_n': 2.16, 'dl_p': 2.47, 'dl_n': -0.13} | 0.17 | written |
| mux2i_1 | S->Y[!A0&A1] cell_rise | 0.9949 | 0.9996 | 1.48 | 0.32 | 0.95 | 0.24 | ln_ratio_minimax | 2.58 ps (1.4 %) against 9.53 ps at mux2i_1 S->Y[!A0&A1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.27 | written |
| mux2i_1 | S->Y[!A0&A1] cell_fall | 0.9991 | 0.9999 | 0.66 | 0.22 | 0.40 | 0.16 | ln_ratio_minimax | 0.74 ps (0.8 %) against 4.74 ps at mux2i_1 S->Y[!A0&A1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.16 | written |
| mux2i_1 | S->Y[!A0&A1] rise_transition | 0.9938 | 0.9995 | 1.97 | 0.32 | 1.11 | 0.25 | ln_ratio_minimax | 2.11 ps (1.3 %) against 8.01 ps at mux2i_1 S->Y[!A0&A1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.26 | written |
| mux2i_1 | S->Y[!A0&A1] fall_transition | 0.9988 | 0.9998 | 0.55 | 0.27 | 0.38 | 0.15 | ln_ratio_minimax | 0.48 ps (0.7 %) against 3.30 ps at mux2i_1 S->Y[!A0&A1] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.15 | written |
| mux2i_1 | S->Y[A0&!A1] cell_rise | 0.9945 | 0.9993 | 1.12 | 0.37 | 0.92 | 0.34 | ln_ratio_minimax | 3.50 ps (1.6 %) against 11.16 ps at mux2i_1 S->Y[A0&!A1] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.31 | written |
| mux2i_1 | S->Y[A0&!A1] cell_fall | 0.9973 | 0.9988 | 0.73 | 0.41 | 0.51 | 0.40 | ln_ratio_minimax | 2.11 ps (1.7 %) against 6.33 ps at mux2i_1 S->Y[A0&!A1] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.33 | written |
| mux2i_1 | S->Y[A0&!A1] rise_transition | 0.9938 | 0.9995 | 1.94 | 0.30 | 1.11 | 0.25 | ln_ratio_minimax | 2.31 ps (1.2 %) against 9.38 ps at mux2i_1 S->Y[A0&!A1] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.25 | written |
| mux2i_1 | S->Y[A0&!A1] fall_transition | 0.9986 | 0.9990 | 0.54 | 0.88 | 0.39 | 0.48 | difference_minimax | 0.84 ps (2.0 %) against 2.07 ps at mux2i_1 S->Y[A0&!A1] fall_transition at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.40 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&!B1&B2] cell_rise | 0.9983 | 0.9990 | 0.87 | 0.50 | 0.63 | 0.41 | ln_ratio_minimax | 1.46 ps (1.5 %) against 4.81 ps at o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.30 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&!B1&B2] cell_fall | 0.9956 | 0.9986 | 1.00 | 0.46 | 0.77 | 0.40 | ln_ratio_minimax | 2.07 ps (1.7 %) against 6.08 ps at o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.34 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&!B1&B2] rise_transition | 0.9938 | 0.9988 | 1.08 | 0.44 | 0.70 | 0.34 | ln_ratio_minimax | 0.71 ps (1.5 %) against 2.38 ps at o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.30 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&!B1&B2] fall_transition | 0.9952 | 0.9945 | 0.98 | 1.14 | 0.59 | 0.65 | difference_minimax | 1.08 ps (3.7 %) against 2.00 ps at o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] fall_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 0.54 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&!B2] cell_rise | 0.9982 | 0.9989 | 0.84 | 0.49 | 0.62 | 0.41 | ln_ratio_minimax | 1.47 ps (1.5 %) against 4.84 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.30 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&!B2] cell_fall | 0.9959 | 0.9982 | 0.75 | 0.46 | 0.75 | 0.42 | ln_ratio_minimax | 2.38 ps (1.8 %) against 6.55 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.36 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&!B2] rise_transition | 0.9898 | 0.9939 | 0.97 | 0.76 | 0.60 | 0.47 | ln_ratio_minimax | 1.93 ps (3.2 %) against 2.99 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.65 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&!B2] fall_transition | 0.9976 | 0.9958 | 0.77 | 1.29 | 0.62 | 0.70 | difference_minimax | 0.96 ps (2.8 %) against 2.00 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] fall_transition at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.48 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&B2] cell_rise | 0.9983 | 0.9990 | 0.87 | 0.50 | 0.63 | 0.41 | ln_ratio_minimax | 1.45 ps (1.5 %) against 4.77 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.30 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&B2] cell_fall | 0.9954 | 0.9987 | 1.05 | 0.48 | 0.81 | 0.39 | ln_ratio_minimax | 1.96 ps (1.7 %) against 5.88 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.33 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&B2] rise_transition | 0.9938 | 0.9988 | 1.08 | 0.44 | 0.69 | 0.35 | ln_ratio_minimax | 0.71 ps (1.5 %) against 2.38 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.30 | written |
| o2bb2ai_2 | A1_N->Y[A2_N&B1&B2] fall_transition | 0.9927 | 0.9932 | 0.96 | 0.91 | 0.67 | 0.57 | ln_ratio_minimax | 1.02 ps (4.0 %) against 2.00 ps at o2bb2ai_2 A1_N->Y[A2_N&B1&B2] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 0.51 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&!B1&B2] cell_rise | 0.9978 | 0.9989 | 0.96 | 0.47 | 0.70 | 0.40 | ln_ratio_minimax | 1.41 ps (1.5 %) against 4.72 ps at o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.30 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&!B1&B2] cell_fall | 0.9964 | 0.9990 | 1.05 | 0.33 | 0.74 | 0.35 | ln_ratio | 1.45 ps (1.4 %) against 5.21 ps at o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.28 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&!B1&B2] rise_transition | 0.9938 | 0.9988 | 1.08 | 0.45 | 0.70 | 0.34 | ln_ratio_minimax | 0.72 ps (1.5 %) against 2.38 ps at o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.30 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&!B1&B2] fall_transition | 0.9980 | 0.9977 | 0.50 | 0.77 | 0.44 | 0.49 | difference_minimax | 0.75 ps (2.0 %) against 2.00 ps at o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] fall_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.38 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&!B2] cell_rise | 0.9977 | 0.9988 | 0.92 | 0.46 | 0.68 | 0.40 | ln_ratio_minimax | 1.42 ps (1.5 %) against 4.75 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.30 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&!B2] cell_fall | 0.9968 | 0.9986 | 0.78 | 0.38 | 0.63 | 0.37 | ln_ratio_minimax | 1.76 ps (1.6 %) against 5.63 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.31 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&!B2] rise_transition | 0.9898 | 0.9939 | 0.97 | 0.76 | 0.60 | 0.47 | ln_ratio_minimax | 1.94 ps (3.2 %) against 3.00 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.65 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&!B2] fall_transition | 0.9980 | 0.9986 | 0.57 | 0.72 | 0.46 | 0.47 | difference_minimax | 0.86 ps (2.5 %) against 2.00 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] fall_transition at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.43 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&B2] cell_rise | 0.9978 | 0.9989 | 0.95 | 0.47 | 0.69 | 0.40 | ln_ratio_minimax | 1.40 ps (1.5 %) against 4.68 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.30 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&B2] cell_fall | 0.9961 | 0.9991 | 1.11 | 0.34 | 0.74 | 0.36 | ln_ratio | 1.33 ps (1.3 %) against 5.02 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.27 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&B2] rise_transition | 0.9938 | 0.9988 | 1.08 | 0.45 | 0.70 | 0.34 | ln_ratio_minimax | 0.74 ps (1.5 %) against 2.39 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.31 | written |
| o2bb2ai_2 | A2_N->Y[A1_N&B1&B2] fall_transition | 0.9972 | 0.9966 | 0.52 | 0.71 | 0.44 | 0.47 | difference_minimax | 0.72 ps (2.3 %) against 2.00 ps at o2bb2ai_2 A2_N->Y[A1_N&B1&B2] fall_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.36 | written |
| o2bb2ai_2 | B1->Y[!A1_N&!A2_N&!B2] cell_rise | 0.9952 | 0.9997 | 1.49 | 0.27 | 0.94 | 0.21 | ln_ratio_minimax | 2.06 ps (1.1 %) against 9.25 ps at o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.22 | written |
| o2bb2ai_2 | B1->Y[!A1_N&!A2_N&!B2] cell_fall | 0.9993 | 0.9998 | 0.53 | 0.24 | 0.35 | 0.19 | ln_ratio_minimax | 0.78 ps (0.9 %) against 4.30 ps at o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.18 | written |
| o2bb2ai_2 | B1->Y[!A1_N&!A2_N&!B2] rise_transition | 0.9935 | 0.9995 | 2.22 | 0.31 | 1.14 | 0.25 | ln_ratio_minimax | 1.64 ps (1.3 %) against 6.28 ps at o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.26 | written |
| o2bb2ai_2 | B1->Y[!A1_N&!A2_N&!B2] fall_transition | 0.9986 | 0.9997 | 0.45 | 0.22 | 0.34 | 0.16 | ln_ratio_minimax | 0.49 ps (0.8 %) against 3.08 ps at o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.16 | written |
| o2bb2ai_2 | B1->Y[!A1_N&A2_N&!B2] cell_rise | 0.9953 | 0.9997 | 1.48 | 0.28 | 0.93 | 0.21 | ln_ratio_minimax | 2.07 ps (1.1 %) against 9.22 ps at o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.22 | written |
| o2bb2ai_2 | B1->Y[!A1_N&A2_N&!B2] cell_fall | 0.9994 | 0.9998 | 0.50 | 0.24 | 0.34 | 0.18 | ln_ratio_minimax | 0.49 ps (0.9 %) against 2.63 ps at o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] cell_fall at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.19 | written |
| o2bb2ai_2 | B1->Y[!A1_N&A2_N&!B2] rise_transition | 0.9936 | 0.9995 | 2.21 | 0.31 | 1.14 | 0.26 | ln_ratio_minimax | 1.64 ps (1.3 %) against 6.32 ps at o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.26 | written |
| o2bb2ai_2 | B1->Y[!A1_N&A2_N&!B2] fall_transition | 0.9987 | 0.9997 | 0.43 | 0.21 | 0.33 | 0.17 | ln_ratio_minimax | 0.51 ps (0.8 %) against 3.12 ps at o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.16 | written |
| o2bb2ai_2 | B1->Y[A1_N&!A2_N&!B2] cell_rise | 0.9953 | 0.9997 | 1.48 | 0.28 | 0.93 | 0.21 | ln_ratio_minimax | 2.07 ps (1.1 %) against 9.22 ps at o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.22 | written |
| o2bb2ai_2 | B1->Y[A1_N&!A2_N&!B2] cell_fall | 0.9994 | 0.9998 | 0.50 | 0.24 | 0.34 | 0.18 | ln_ratio_minimax | 0.49 ps (0.9 %) against 2.63 ps at o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] cell_fall at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.19 | written |
| o2bb2ai_2 | B1->Y[A1_N&!A2_N&!B2] rise_transition | 0.9936 | 0.9995 | 2.21 | 0.31 | 1.14 | 0.26 | ln_ratio_minimax | 1.64 ps (1.3 %) against 6.32 ps at o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.26 | written |
| o2bb2ai_2 | B1->Y[A1_N&!A2_N&!B2] fall_transition | 0.9987 | 0.9997 | 0.43 | 0.21 | 0.33 | 0.17 | ln_ratio_minimax | 0.51 ps (0.8 %) against 3.12 ps at o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.16 | written |
| o2bb2ai_2 | B2->Y[!A1_N&!A2_N&!B1] cell_rise | 0.9946 | 0.9997 | 1.72 | 0.28 | 1.06 | 0.25 | ln_ratio_minimax | 1.86 ps (1.3 %) against 7.08 ps at o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.26 | written |
| o2bb2ai_2 | B2->Y[!A1_N&!A2_N&!B1] cell_fall | 0.9996 | 0.9996 | 0.30 | 0.27 | 0.22 | 0.24 | difference_minimax | 0.77 ps (1.1 %) against 3.49 ps at o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.22 | written |
| o2bb2ai_2 | B2->Y[!A1_N&!A2_N&!B1] rise_transition | 0.9937 | 0.9996 | 2.13 | 0.30 | 1.11 | 0.24 | ln_ratio_minimax | 1.55 ps (1.2 %) against 6.28 ps at o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.25 | written |
| o2bb2ai_2 | B2->Y[!A1_N&!A2_N&!B1] fall_transition | 0.9988 | 0.9996 | 0.27 | 0.23 | 0.19 | 0.14 | ln_ratio_minimax | 0.30 ps (0.7 %) against 2.13 ps at o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.14 | written |
| o2bb2ai_2 | B2->Y[!A1_N&A2_N&!B1] cell_rise | 0.9946 | 0.9997 | 1.70 | 0.29 | 1.04 | 0.26 | ln_ratio_minimax | 1.87 ps (1.3 %) against 7.05 ps at o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.27 | written |
| o2bb2ai_2 | B2->Y[!A1_N&A2_N&!B1] cell_fall | 0.9996 | 0.9997 | 0.30 | 0.27 | 0.22 | 0.23 | difference_minimax | 0.79 ps (1.1 %) against 3.53 ps at o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.22 | written |
| o2bb2ai_2 | B2->Y[!A1_N&A2_N&!B1] rise_transition | 0.9938 | 0.9996 | 2.12 | 0.29 | 1.11 | 0.24 | ln_ratio_minimax | 1.55 ps (1.2 %) against 6.32 ps at o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.25 | written |
| o2bb2ai_2 | B2->Y[!A1_N&A2_N&!B1] fall_transition | 0.9988 | 0.9996 | 0.27 | 0.24 | 0.21 | 0.15 | ln_ratio_minimax | 0.31 ps (0.7 %) against 2.17 ps at o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.14 | written |
| o2bb2ai_2 | B2->Y[A1_N&!A2_N&!B1] cell_rise | 0.9946 | 0.9997 | 1.70 | 0.29 | 1.04 | 0.26 | ln_ratio_minimax | 1.87 ps (1.3 %) against 7.05 ps at o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.27 | written |
| o2bb2ai_2 | B2->Y[A1_N&!A2_N&!B1] cell_fall | 0.9996 | 0.9997 | 0.30 | 0.27 | 0.22 | 0.23 | difference_minimax | 0.79 ps (1.1 %) against 3.53 ps at o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.22 | written |
| o2bb2ai_2 | B2->Y[A1_N&!A2_N&!B1] rise_transition | 0.9938 | 0.9996 | 2.12 | 0.29 | 1.11 | 0.24 | ln_ratio_minimax | 1.55 ps (1.2 %) against 6.32 ps at o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.25 | written |
| o2bb2ai_2 | B2->Y[A1_N&!A2_N&!B1] fall_transition | 0.9988 | 0.9996 | 0.27 | 0.24 | 0.21 | 0.15 | ln_ratio_minimax | 0.31 ps (0.7 %) against 2.17 ps at o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.14 | written |
| inv_8 | A->Y cell_rise | 0.9982 | 0.9989 | 0.64 | 0.45 | 0.44 | 0.37 | ln_ratio_minimax | 0.91 ps (1.7 %) against 2.67 ps at inv_8 A->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.34 | written |
| inv_8 | A->Y cell_fall | 0.9999 | 0.9972 | 0.15 | 1.19 | 0.11 | 0.51 | difference_minimax | 0.22 ps (0.9 %) against 2.00 ps at inv_8 A->Y cell_fall at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 0.11 | written |
| inv_8 | A->Y rise_transition | 0.9575 | 0.9659 | 1.10 | 1.23 | 0.90 | 0.77 | ln_ratio_minimax | 1.77 ps (6.6 %) against 2.00 ps at inv_8 A->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.89 | written |
| inv_8 | A->Y fall_transition | 0.9642 | 0.9638 | 0.22 | 0.22 | 0.11 | 0.11 | difference_minimax | 0.26 ps (1.5 %) against 2.00 ps at inv_8 A->Y fall_transition at {'dvth_p': 0.75, 'dvth_n': 2.15, 'dl_p': 0.11, 'dl_n': -1.88} | 0.13 | written |
| nand2_1 | A->Y cell_rise | 0.9958 | 0.9995 | 0.98 | 0.30 | 0.67 | 0.24 | ln_ratio_minimax | 1.08 ps (1.2 %) against 4.58 ps at nand2_1 A->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.24 | written |
| nand2_1 | A->Y cell_fall | 0.9992 | 0.9997 | 0.42 | 0.26 | 0.29 | 0.21 | ln_ratio_minimax | 0.55 ps (1.3 %) against 2.17 ps at nand2_1 A->Y cell_fall at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.25 | written |
| nand2_1 | A->Y rise_transition | 0.9947 | 0.9997 | 1.17 | 0.28 | 0.79 | 0.22 | ln_ratio_minimax | 0.62 ps (1.5 %) against 2.12 ps at nand2_1 A->Y rise_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 0.29 | written |
| nand2_1 | A->Y fall_transition | 0.9984 | 0.9997 | 0.42 | 0.19 | 0.30 | 0.13 | ln_ratio_minimax | 0.37 ps (0.9 %) against 2.09 ps at nand2_1 A->Y fall_transition at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.18 | written |
| nand2_1 | B->Y cell_rise | 0.9956 | 0.9995 | 1.16 | 0.30 | 0.82 | 0.25 | ln_ratio_minimax | 1.23 ps (1.2 %) against 5.31 ps at nand2_1 B->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.23 | written |
| nand2_1 | B->Y cell_fall | 0.9994 | 0.9998 | 0.40 | 0.21 | 0.27 | 0.17 | ln_ratio_minimax | 0.42 ps (0.8 %) against 2.49 ps at nand2_1 B->Y cell_fall at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.17 | written |
| nand2_1 | B->Y rise_transition | 0.9950 | 0.9998 | 1.52 | 0.23 | 0.94 | 0.18 | ln_ratio_minimax | 0.52 ps (1.1 %) against 2.36 ps at nand2_1 B->Y rise_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 0.22 | written |
| nand2_1 | B->Y fall_transition | 0.9988 | 0.9998 | 0.36 | 0.15 | 0.26 | 0.11 | ln_ratio_minimax | 0.31 ps (0.7 %) against 2.09 ps at nand2_1 B->Y fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | 0.15 | written |
| buf_1 | A->X cell_rise | 0.9963 | 0.9987 | 0.84 | 0.50 | 0.67 | 0.45 | ln_ratio_minimax | 1.52 ps (2.0 %) against 3.73 ps at buf_1 A->X cell_rise at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 0.41 | written |
| buf_1 | A->X cell_fall | 0.9964 | 0.9991 | 1.04 | 0.32 | 0.69 | 0.35 | ln_ratio | 1.68 ps (1.5 %) against 5.59 ps at buf_1 A->X cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.30 | written |
| buf_1 | A->X rise_transition | 0.9949 | 0.9995 | 1.06 | 0.33 | 0.77 | 0.29 | ln_ratio_minimax | 0.64 ps (1.3 %) against 2.41 ps at buf_1 A->X rise_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.27 | written |
| buf_1 | A->X fall_transition | 0.9977 | 0.9973 | 0.65 | 0.85 | 0.54 | 0.55 | difference_minimax | 1.24 ps (4.0 %) against 2.00 ps at buf_1 A->X fall_transition at {'dvth_p': -0.79, 'dvth_n': -1.63, 'dl_p': 2.59, 'dl_n': 0.17} | 0.62 | written |
A grid line bound is the least worst error that any quadratic reaches on the grid levels of one axis through nominal (the other axes at 0); every equation-(1) fit restricted to that line is such a quadratic, so the largest bound is a lower bound of the worst grid error of any fit.

## Leakage surfaces (equation (1) of ln(P1/P0) per state; the paper's adjusted R^2: 0.968)
Each candidate is fitted on the 500 training points: the paper's quadratic of ln(P1/P0) by least squares and by minimax; the parts model (each device's parts, each part's ln a surface) by least squares with the terms of equation (1) (parts), with the cubes of the two threshold shifts added (parts_vth3) and with their cubes and fourth powers (parts_vth34), and jointly with equation (1)'s terms (parts_joint). The candidate used is chosen on the training points alone: CV score = the mean over 8 folds, each leaving out one level of one axis (spec.toml [grid] leak_cv_level_indices), of the fold's worst |ln(model/ngspice)|. The chosen one is judged on the 125 held-out grid points and at the 200 interior shifts (tests/cases/interior_shifts.json, every axis between grid levels, against checks.indep_leak), each against 0.1 ln; a state that misses either is left out. The other candidates' figures are shown and choose nothing.

| cell | state | chosen | CV score | held-out worst | interior worst | interior worst at | status |
|---|---|---|---|---|---|---|---|
| xor2_1 | !A&!B | parts_vth34 | 0.048 | 0.048 ln | 0.037 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| xor2_1 | !A&B | parts_vth34 | 0.047 | 0.049 ln | 0.030 ln | {'dvth_p': 0.69, 'dvth_n': -2.81, 'dl_p': 2.8, 'dl_n': 1.6} | used |
| xor2_1 | A&!B | parts_vth34 | 0.068 | 0.068 ln | 0.085 ln | {'dvth_p': -2.52, 'dvth_n': 2.83, 'dl_p': 0.27, 'dl_n': 1.66} | used |
| xor2_1 | A&B | parts_joint | 0.043 | 0.003 ln | 0.081 ln | {'dvth_p': -2.32, 'dvth_n': 0.14, 'dl_p': 2.11, 'dl_n': 0.8} | used |
| a21oi_1 | !A1&!A2&!B1 | parts_vth34 | 0.033 | 0.027 ln | 0.043 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| a21oi_1 | !A1&!A2&B1 | parts_vth34 | 0.042 | 0.048 ln | 0.031 ln | {'dvth_p': -1.55, 'dvth_n': -1.37, 'dl_p': 0.12, 'dl_n': 1.7} | used |
| a21oi_1 | !A1&A2&!B1 | parts_vth3 | 0.032 | 0.034 ln | 0.038 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| a21oi_1 | !A1&A2&B1 | parts_vth34 | 0.042 | 0.048 ln | 0.031 ln | {'dvth_p': -1.55, 'dvth_n': -1.37, 'dl_p': 0.12, 'dl_n': 1.7} | used |
| a21oi_1 | A1&!A2&!B1 | parts_vth34 | 0.030 | 0.033 ln | 0.035 ln | {'dvth_p': -2.31, 'dvth_n': -2.24, 'dl_p': 2.05, 'dl_n': -0.22} | used |
| a21oi_1 | A1&!A2&B1 | parts_vth34 | 0.043 | 0.048 ln | 0.031 ln | {'dvth_p': -1.55, 'dvth_n': -1.37, 'dl_p': 0.12, 'dl_n': 1.7} | used |
| a21oi_1 | A1&A2&!B1 | parts_joint | 0.048 | 0.002 ln | 0.080 ln | {'dvth_p': -2.32, 'dvth_n': 0.14, 'dl_p': 2.11, 'dl_n': 0.8} | used |
| a21oi_1 | A1&A2&B1 | parts_vth34 | 0.093 | 0.057 ln | 0.217 ln | {'dvth_p': -2.41, 'dvth_n': -0.77, 'dl_p': 1.12, 'dl_n': 2.85} | left out: between the grid's levels: the parts_vth34 model (chosen on the training points) is 0.217 ln off at {'dvth_p': -2.41, 'dvth_n': -0.77, 'dl_p': 1.12, 'dl_n': 2.85}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.412 ln, parts 0.189 ln, paper_minimax 0.508 ln, parts_joint 0.247 ln, parts_vth3 0.166 ln) |
| nor3_2 | !A&!B&!C | parts_vth3 | 0.032 | 0.034 ln | 0.038 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| nor3_2 | !A&!B&C | parts_vth34 | 0.045 | 0.049 ln | 0.114 ln | {'dvth_p': 2.45, 'dvth_n': 2.61, 'dl_p': 2.12, 'dl_n': -2.59} | left out: between the grid's levels: the parts_vth34 model (chosen on the training points) is 0.114 ln off at {'dvth_p': 2.45, 'dvth_n': 2.61, 'dl_p': 2.12, 'dl_n': -2.59}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.771 ln, parts 0.160 ln, paper_minimax 0.742 ln, parts_joint 0.089 ln, parts_vth3 0.073 ln) |
| nor3_2 | !A&B&!C | parts_joint | 0.054 | 0.001 ln | 0.083 ln | {'dvth_p': -2.31, 'dvth_n': -2.24, 'dl_p': 2.05, 'dl_n': -0.22} | used |
| nor3_2 | !A&B&C | paper_minimax | 0.102 | 0.097 ln | 0.394 ln | {'dvth_p': -2.06, 'dvth_n': 2.43, 'dl_p': 1.82, 'dl_n': -0.4} | left out: between the grid's levels: the paper_minimax model (chosen on the training points) is 0.394 ln off at {'dvth_p': -2.06, 'dvth_n': 2.43, 'dl_p': 1.82, 'dl_n': -0.4}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.387 ln, parts 0.321 ln, parts_joint 0.475 ln, parts_vth3 0.161 ln, parts_vth34 0.410 ln) |
| nor3_2 | A&!B&!C | parts_joint | 0.048 | 0.000 ln | 0.090 ln | {'dvth_p': -2.31, 'dvth_n': -2.24, 'dl_p': 2.05, 'dl_n': -0.22} | used |
| nor3_2 | A&!B&C | paper_minimax | 0.117 | 0.107 ln | 0.347 ln | {'dvth_p': -2.06, 'dvth_n': 2.43, 'dl_p': 1.82, 'dl_n': -0.4} | left out: between the grid's levels: the paper_minimax model (chosen on the training points) is 0.347 ln off at {'dvth_p': -2.06, 'dvth_n': 2.43, 'dl_p': 1.82, 'dl_n': -0.4}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.322 ln, parts 0.361 ln, parts_joint 0.567 ln, parts_vth3 0.203 ln, parts_vth34 0.559 ln); on the held-out grid points 0.107 ln |
| nor3_2 | A&B&!C | parts_vth34 | 0.090 | 0.047 ln | 0.392 ln | {'dvth_p': -2.41, 'dvth_n': 0.12, 'dl_p': 0.39, 'dl_n': 1.14} | left out: between the grid's levels: the parts_vth34 model (chosen on the training points) is 0.392 ln off at {'dvth_p': -2.41, 'dvth_n': 0.12, 'dl_p': 0.39, 'dl_n': 1.14}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.432 ln, parts 0.233 ln, paper_minimax 0.352 ln, parts_joint 0.235 ln, parts_vth3 0.192 ln) |
| nor3_2 | A&B&C | paper_minimax | 0.066 | 0.066 ln | 0.242 ln | {'dvth_p': 2.17, 'dvth_n': 1.51, 'dl_p': 2.67, 'dl_n': 1.38} | left out: between the grid's levels: the paper_minimax model (chosen on the training points) is 0.242 ln off at {'dvth_p': 2.17, 'dvth_n': 1.51, 'dl_p': 2.67, 'dl_n': 1.38}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.228 ln, parts 0.485 ln, parts_joint 0.806 ln, parts_vth3 0.212 ln, parts_vth34 0.580 ln) |
| mux2i_1 | !A0&!A1&!S | parts_vth34 | 0.033 | 0.030 ln | 0.054 ln | {'dvth_p': 0.53, 'dvth_n': -2.31, 'dl_p': 1.18, 'dl_n': 1.64} | used |
| mux2i_1 | !A0&!A1&S | parts_vth34 | 0.046 | 0.048 ln | 0.069 ln | {'dvth_p': 0.53, 'dvth_n': -2.31, 'dl_p': 1.18, 'dl_n': 1.64} | used |
| mux2i_1 | !A0&A1&!S | parts | 0.030 | 0.034 ln | 0.044 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| mux2i_1 | !A0&A1&S | parts_vth34 | 0.055 | 0.048 ln | 0.113 ln | {'dvth_p': 2.57, 'dvth_n': -0.73, 'dl_p': 2.85, 'dl_n': -0.44} | left out: between the grid's levels: the parts_vth34 model (chosen on the training points) is 0.113 ln off at {'dvth_p': 2.57, 'dvth_n': -0.73, 'dl_p': 2.85, 'dl_n': -0.44}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.634 ln, parts 0.167 ln, paper_minimax 0.560 ln, parts_joint 0.095 ln, parts_vth3 0.087 ln) |
| mux2i_1 | A0&!A1&!S | parts_vth34 | 0.058 | 0.055 ln | 0.045 ln | {'dvth_p': -2.65, 'dvth_n': -1.48, 'dl_p': 0.16, 'dl_n': 0.46} | used |
| mux2i_1 | A0&!A1&S | parts_vth34 | 0.047 | 0.048 ln | 0.030 ln | {'dvth_p': -1.55, 'dvth_n': -1.37, 'dl_p': 0.12, 'dl_n': 1.7} | used |
| mux2i_1 | A0&A1&!S | parts_vth34 | 0.042 | 0.038 ln | 0.040 ln | {'dvth_p': -1.55, 'dvth_n': -1.37, 'dl_p': 0.12, 'dl_n': 1.7} | used |
| mux2i_1 | A0&A1&S | parts_vth34 | 0.054 | 0.051 ln | 0.071 ln | {'dvth_p': -2.35, 'dvth_n': -1.79, 'dl_p': 1.74, 'dl_n': 0.69} | used |
| o2bb2ai_2 | !A1_N&!A2_N&!B1&!B2 | parts | 0.029 | 0.034 ln | 0.048 ln | {'dvth_p': 0.53, 'dvth_n': -2.31, 'dl_p': 1.18, 'dl_n': 1.64} | used |
| o2bb2ai_2 | !A1_N&!A2_N&!B1&B2 | parts_vth34 | 0.079 | 0.077 ln | 0.066 ln | {'dvth_p': 2.37, 'dvth_n': -1.98, 'dl_p': 0.88, 'dl_n': 0.51} | used |
| o2bb2ai_2 | !A1_N&!A2_N&B1&!B2 | parts_vth34 | 0.084 | 0.076 ln | 0.062 ln | {'dvth_p': 2.37, 'dvth_n': -1.98, 'dl_p': 0.88, 'dl_n': 0.51} | used |
| o2bb2ai_2 | !A1_N&!A2_N&B1&B2 | parts_joint | 0.071 | 0.006 ln | 0.054 ln | {'dvth_p': 1.61, 'dvth_n': 0.54, 'dl_p': 0.15, 'dl_n': 0.32} | used |
| o2bb2ai_2 | !A1_N&A2_N&!B1&!B2 | parts_vth34 | 0.031 | 0.031 ln | 0.045 ln | {'dvth_p': -2.31, 'dvth_n': -2.24, 'dl_p': 2.05, 'dl_n': -0.22} | used |
| o2bb2ai_2 | !A1_N&A2_N&!B1&B2 | parts_vth34 | 0.048 | 0.048 ln | 0.035 ln | {'dvth_p': 1.16, 'dvth_n': -2.57, 'dl_p': 0.15, 'dl_n': 0.16} | used |
| o2bb2ai_2 | !A1_N&A2_N&B1&!B2 | parts_vth34 | 0.057 | 0.056 ln | 0.045 ln | {'dvth_p': -2.65, 'dvth_n': -1.48, 'dl_p': 0.16, 'dl_n': 0.46} | used |
| o2bb2ai_2 | !A1_N&A2_N&B1&B2 | parts_vth34 | 0.041 | 0.038 ln | 0.035 ln | {'dvth_p': 1.16, 'dvth_n': -2.57, 'dl_p': 0.15, 'dl_n': 0.16} | used |
| o2bb2ai_2 | A1_N&!A2_N&!B1&!B2 | parts_vth34 | 0.031 | 0.032 ln | 0.039 ln | {'dvth_p': -2.31, 'dvth_n': -2.24, 'dl_p': 2.05, 'dl_n': -0.22} | used |
| o2bb2ai_2 | A1_N&!A2_N&!B1&B2 | parts_vth34 | 0.048 | 0.048 ln | 0.036 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| o2bb2ai_2 | A1_N&!A2_N&B1&!B2 | parts_vth34 | 0.058 | 0.056 ln | 0.045 ln | {'dvth_p': -2.65, 'dvth_n': -1.48, 'dl_p': 0.16, 'dl_n': 0.46} | used |
| o2bb2ai_2 | A1_N&!A2_N&B1&B2 | parts_vth34 | 0.044 | 0.038 ln | 0.036 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| o2bb2ai_2 | A1_N&A2_N&!B1&!B2 | parts_vth3 | 0.064 | 0.069 ln | 0.182 ln | {'dvth_p': 2.07, 'dvth_n': -2.03, 'dl_p': 0.14, 'dl_n': 0.44} | left out: between the grid's levels: the parts_vth3 model (chosen on the training points) is 0.182 ln off at {'dvth_p': 2.07, 'dvth_n': -2.03, 'dl_p': 0.14, 'dl_n': 0.44}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.960 ln, parts 0.292 ln, paper_minimax 0.960 ln, parts_joint 0.101 ln, parts_vth34 0.156 ln) |
| o2bb2ai_2 | A1_N&A2_N&!B1&B2 | parts_vth34 | 0.049 | 0.049 ln | 0.037 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| o2bb2ai_2 | A1_N&A2_N&B1&!B2 | parts_vth34 | 0.049 | 0.049 ln | 0.037 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| o2bb2ai_2 | A1_N&A2_N&B1&B2 | parts_vth34 | 0.049 | 0.049 ln | 0.037 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| inv_8 | !A | parts_vth3 | 0.032 | 0.034 ln | 0.038 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| inv_8 | A | parts_vth34 | 0.045 | 0.048 ln | 0.031 ln | {'dvth_p': -1.55, 'dvth_n': -1.37, 'dl_p': 0.12, 'dl_n': 1.7} | used |
| nand2_1 | !A&!B | parts_vth34 | 0.076 | 0.077 ln | 0.067 ln | {'dvth_p': -2.35, 'dvth_n': -1.79, 'dl_p': 1.74, 'dl_n': 0.69} | used |
| nand2_1 | !A&B | parts_vth34 | 0.030 | 0.034 ln | 0.037 ln | {'dvth_p': 2.07, 'dvth_n': -1.74, 'dl_p': 0.87, 'dl_n': 1.58} | used |
| nand2_1 | A&!B | parts_vth34 | 0.028 | 0.031 ln | 0.042 ln | {'dvth_p': -2.31, 'dvth_n': -2.24, 'dl_p': 2.05, 'dl_n': -0.22} | used |
| nand2_1 | A&B | parts_vth34 | 0.045 | 0.048 ln | 0.031 ln | {'dvth_p': -1.55, 'dvth_n': -1.37, 'dl_p': 0.12, 'dl_n': 1.7} | used |
| buf_1 | !A | parts_vth34 | 0.054 | 0.053 ln | 0.036 ln | {'dvth_p': 0.53, 'dvth_n': -2.31, 'dl_p': 1.18, 'dl_n': 1.64} | used |
| buf_1 | A | parts_vth34 | 0.054 | 0.052 ln | 0.036 ln | {'dvth_p': 0.53, 'dvth_n': -2.31, 'dl_p': 1.18, 'dl_n': 1.64} | used |

Every candidate: adjusted R^2 on the training points (the parts models' counts every part's coefficients; n/a where they are as many as the points or more, with R^2 of ln(sum of parts / nominal) beside it) / CV score / held-out worst / interior worst, all in ln; the grid line bound of the paper's model last.

| cell | state | paper | parts | paper_minimax | parts_joint | parts_vth3 | parts_vth34 | grid line bound, paper's model |
|---|---|---|---|---|---|---|---|---|
| xor2_1 | !A&!B | 0.9669 / 1.036 / 1.209 / 0.900 | n/a (R^2 0.9998) / 0.097 / 0.112 / 0.157 | 0.9616 / 0.757 / 0.803 / 0.819 | n/a (R^2 1.0000) / 0.102 / 0.028 / 0.088 | n/a (R^2 1.0000) / 0.048 / 0.049 / 0.070 | n/a (R^2 1.0000) / 0.048 / 0.048 / 0.037 | 0.182 ln (dvth_p) |
| xor2_1 | !A&B | 0.9629 / 1.055 / 1.218 / 0.896 | n/a (R^2 0.9998) / 0.094 / 0.108 / 0.155 | 0.9553 / 0.777 / 0.803 / 0.839 | n/a (R^2 1.0000) / 0.089 / 0.007 / 0.094 | n/a (R^2 1.0000) / 0.048 / 0.050 / 0.070 | n/a (R^2 1.0000) / 0.047 / 0.049 / 0.030 | 0.191 ln (dvth_p) |
| xor2_1 | A&!B | 0.9619 / 1.070 / 1.222 / 0.922 | n/a (R^2 0.9997) / 0.129 / 0.156 / 0.206 | 0.9547 / 0.789 / 0.783 / 0.831 | n/a (R^2 1.0000) / 2.304 / 0.033 / 0.081 | n/a (R^2 0.9999) / 0.071 / 0.073 / 0.096 | n/a (R^2 0.9999) / 0.068 / 0.068 / 0.085 | 0.205 ln (dvth_p) |
| xor2_1 | A&B | 0.9965 / 0.337 / 0.336 / 0.555 | n/a (R^2 0.9998) / 0.100 / 0.120 / 0.192 | 0.9951 / 0.274 / 0.242 / 0.484 | n/a (R^2 1.0000) / 0.043 / 0.003 / 0.081 | n/a (R^2 0.9999) / 0.080 / 0.079 / 0.128 | n/a (R^2 0.9999) / 0.062 / 0.056 / 0.080 | 0.242 ln (dvth_p) |
| a21oi_1 | !A1&!A2&!B1 | 0.9973 / 0.259 / 0.246 / 0.276 | 0.9986 / 0.077 / 0.069 / 0.074 | 0.9971 / 0.196 / 0.173 / 0.281 | 1.0000 / 0.583 / 0.013 / 0.218 | 0.9989 / 0.037 / 0.033 / 0.064 | n/a (R^2 1.0000) / 0.033 / 0.027 / 0.043 | 0.134 ln (dvth_n) |
| a21oi_1 | !A1&!A2&B1 | 0.9956 / 0.445 / 0.497 / 0.658 | 0.9987 / 0.100 / 0.113 / 0.157 | 0.9934 / 0.351 / 0.303 / 0.586 | 1.0000 / 0.073 / 0.009 / 0.079 | 0.9992 / 0.043 / 0.049 / 0.073 | n/a (R^2 1.0000) / 0.042 / 0.048 / 0.031 | 0.298 ln (dvth_p) |
| a21oi_1 | !A1&A2&!B1 | 0.9948 / 0.365 / 0.343 / 0.338 | 0.9998 / 0.033 / 0.035 / 0.042 | 0.9942 / 0.303 / 0.260 / 0.315 | 1.0000 / 0.032 / 0.001 / 0.053 | 0.9990 / 0.032 / 0.034 / 0.038 | n/a (R^2 1.0000) / 0.032 / 0.034 / 0.038 | 0.219 ln (dvth_n) |
| a21oi_1 | !A1&A2&B1 | 0.9956 / 0.445 / 0.497 / 0.658 | 0.9987 / 0.100 / 0.114 / 0.157 | 0.9934 / 0.351 / 0.303 / 0.587 | 1.0000 / 0.074 / 0.009 / 0.080 | 0.9992 / 0.044 / 0.049 / 0.073 | n/a (R^2 1.0000) / 0.042 / 0.048 / 0.031 | 0.298 ln (dvth_p) |
| a21oi_1 | A1&!A2&!B1 | 0.9959 / 0.317 / 0.307 / 0.335 | 0.9997 / 0.038 / 0.037 / 0.050 | 0.9952 / 0.245 / 0.210 / 0.331 | 1.0000 / 0.067 / 0.000 / 0.047 | 0.9990 / 0.030 / 0.033 / 0.039 | n/a (R^2 1.0000) / 0.030 / 0.033 / 0.035 | 0.167 ln (dvth_n) |
| a21oi_1 | A1&!A2&B1 | 0.9956 / 0.445 / 0.497 / 0.658 | 0.9987 / 0.100 / 0.114 / 0.157 | 0.9934 / 0.351 / 0.303 / 0.587 | 1.0000 / 0.074 / 0.009 / 0.080 | 0.9992 / 0.044 / 0.049 / 0.073 | n/a (R^2 1.0000) / 0.043 / 0.048 / 0.031 | 0.298 ln (dvth_p) |
| a21oi_1 | A1&A2&!B1 | 0.9960 / 0.396 / 0.425 / 0.612 | 0.9971 / 0.142 / 0.163 / 0.214 | 0.9942 / 0.311 / 0.280 / 0.542 | 1.0000 / 0.048 / 0.002 / 0.080 | 0.9955 / 0.092 / 0.087 / 0.117 | n/a (R^2 0.9999) / 0.076 / 0.065 / 0.090 | 0.279 ln (dvth_p) |
| a21oi_1 | A1&A2&B1 | 0.9971 / 0.295 / 0.300 / 0.412 | 0.9948 / 0.178 / 0.198 / 0.189 | 0.9959 / 0.229 / 0.201 / 0.508 | 1.0000 / 0.167 / 0.000 / 0.247 | 0.9980 / 0.100 / 0.059 / 0.166 | n/a (R^2 0.9999) / 0.093 / 0.057 / 0.217 | 0.119 ln (dvth_p) |
| nor3_2 | !A&!B&!C | 0.9948 / 0.368 / 0.347 / 0.338 | n/a (R^2 1.0000) / 0.033 / 0.035 / 0.042 | 0.9942 / 0.305 / 0.262 / 0.320 | n/a (R^2 1.0000) / 0.053 / 0.028 / 0.018 | n/a (R^2 1.0000) / 0.032 / 0.034 / 0.038 | n/a (R^2 1.0000) / 0.032 / 0.034 / 0.038 | 0.220 ln (dvth_n) |
| nor3_2 | !A&!B&C | 0.9909 / 0.688 / 0.696 / 0.771 | n/a (R^2 0.9998) / 0.107 / 0.118 / 0.160 | 0.9873 / 0.554 / 0.466 / 0.742 | n/a (R^2 1.0000) / 0.067 / 0.001 / 0.089 | n/a (R^2 1.0000) / 0.046 / 0.050 / 0.073 | n/a (R^2 1.0000) / 0.045 / 0.049 / 0.114 | 0.466 ln (dvth_p) |
| nor3_2 | !A&B&!C | 0.9961 / 0.380 / 0.398 / 0.594 | n/a (R^2 0.9996) / 0.131 / 0.148 / 0.202 | 0.9944 / 0.301 / 0.271 / 0.521 | n/a (R^2 1.0000) / 0.054 / 0.001 / 0.083 | n/a (R^2 0.9998) / 0.096 / 0.085 / 0.121 | n/a (R^2 0.9999) / 0.079 / 0.063 / 0.158 | 0.270 ln (dvth_p) |
| nor3_2 | !A&B&C | 0.9995 / 0.129 / 0.142 / 0.387 | n/a (R^2 0.9976) / 0.333 / 0.352 / 0.321 | 0.9994 / 0.102 / 0.097 / 0.394 | n/a (R^2 1.0000) / 2.784 / 0.005 / 0.475 | n/a (R^2 0.9998) / 0.159 / 0.112 / 0.161 | n/a (R^2 0.9998) / 0.140 / 0.096 / 0.410 | 0.066 ln (dvth_p) |
| nor3_2 | A&!B&!C | 0.9952 / 0.361 / 0.368 / 0.514 | n/a (R^2 0.9996) / 0.118 / 0.124 / 0.196 | 0.9937 / 0.277 / 0.246 / 0.568 | n/a (R^2 1.0000) / 0.048 / 0.000 / 0.090 | n/a (R^2 0.9998) / 0.097 / 0.086 / 0.138 | n/a (R^2 0.9999) / 0.080 / 0.065 / 0.181 | 0.197 ln (dvth_p) |
| nor3_2 | A&!B&C | 0.9992 / 0.139 / 0.130 / 0.322 | n/a (R^2 0.9973) / 0.363 / 0.396 / 0.361 | 0.9991 / 0.117 / 0.107 / 0.347 | n/a (R^2 0.9999) / 0.905 / 0.169 / 0.567 | n/a (R^2 0.9995) / 0.271 / 0.200 / 0.203 | n/a (R^2 0.9998) / 0.207 / 0.116 / 0.559 | 0.086 ln (dvth_p) |
| nor3_2 | A&B&!C | 0.9930 / 0.388 / 0.369 / 0.432 | n/a (R^2 0.9977) / 0.248 / 0.261 / 0.233 | 0.9909 / 0.315 / 0.281 / 0.352 | n/a (R^2 1.0000) / 0.148 / 0.000 / 0.235 | n/a (R^2 0.9999) / 0.105 / 0.074 / 0.192 | n/a (R^2 0.9999) / 0.090 / 0.047 / 0.392 | 0.151 ln (dvth_p) |
| nor3_2 | A&B&C | 0.9997 / 0.087 / 0.100 / 0.228 | n/a (R^2 0.9945) / 0.477 / 0.517 / 0.485 | 0.9997 / 0.066 / 0.066 / 0.242 | n/a (R^2 0.9999) / 1.451 / 0.179 / 0.806 | n/a (R^2 0.9993) / 0.348 / 0.226 / 0.212 | n/a (R^2 0.9997) / 0.278 / 0.130 / 0.580 | 0.051 ln (dvth_p) |
| mux2i_1 | !A0&!A1&!S | 0.9970 / 0.264 / 0.252 / 0.280 | n/a (R^2 0.9999) / 0.061 / 0.063 / 0.055 | 0.9967 / 0.201 / 0.178 / 0.292 | n/a (R^2 1.0000) / 0.697 / 0.021 / 0.234 | n/a (R^2 1.0000) / 0.033 / 0.031 / 0.045 | n/a (R^2 1.0000) / 0.033 / 0.030 / 0.054 | 0.138 ln (dvth_n) |
| mux2i_1 | !A0&!A1&S | 0.9691 / 0.971 / 1.138 / 0.892 | n/a (R^2 0.9998) / 0.111 / 0.112 / 0.156 | 0.9632 / 0.733 / 0.758 / 0.787 | n/a (R^2 1.0000) / 1.521 / 0.014 / 0.176 | n/a (R^2 1.0000) / 0.047 / 0.049 / 0.069 | n/a (R^2 1.0000) / 0.046 / 0.048 / 0.069 | 0.178 ln (dvth_p) |
| mux2i_1 | !A0&A1&!S | 0.9972 / 0.258 / 0.268 / 0.307 | n/a (R^2 1.0000) / 0.030 / 0.034 / 0.044 | 0.9964 / 0.193 / 0.165 / 0.310 | n/a (R^2 1.0000) / 0.090 / 0.001 / 0.049 | n/a (R^2 1.0000) / 0.032 / 0.033 / 0.042 | n/a (R^2 1.0000) / 0.032 / 0.033 / 0.032 | 0.115 ln (dvth_n) |
| mux2i_1 | !A0&A1&S | 0.9959 / 0.421 / 0.460 / 0.634 | n/a (R^2 0.9998) / 0.106 / 0.118 / 0.167 | 0.9939 / 0.324 / 0.292 / 0.560 | n/a (R^2 1.0000) / 0.062 / 0.002 / 0.095 | n/a (R^2 0.9999) / 0.060 / 0.054 / 0.087 | n/a (R^2 1.0000) / 0.055 / 0.048 / 0.113 | 0.289 ln (dvth_p) |
| mux2i_1 | A0&!A1&!S | 0.9733 / 0.962 / 1.089 / 0.959 | n/a (R^2 0.9998) / 0.119 / 0.136 / 0.180 | 0.9667 / 0.706 / 0.741 / 0.905 | n/a (R^2 1.0000) / 0.075 / 0.002 / 0.249 | n/a (R^2 0.9999) / 0.060 / 0.060 / 0.087 | n/a (R^2 0.9999) / 0.058 / 0.055 / 0.045 | 0.249 ln (dvth_p) |
| mux2i_1 | A0&!A1&S | 0.9627 / 1.057 / 1.219 / 0.897 | n/a (R^2 0.9998) / 0.092 / 0.108 / 0.155 | 0.9551 / 0.779 / 0.800 / 0.838 | n/a (R^2 1.0000) / 0.107 / 0.011 / 0.107 | n/a (R^2 1.0000) / 0.048 / 0.049 / 0.069 | n/a (R^2 1.0000) / 0.047 / 0.048 / 0.030 | 0.191 ln (dvth_p) |
| mux2i_1 | A0&A1&!S | 0.9723 / 0.963 / 1.127 / 0.915 | n/a (R^2 1.0000) / 0.047 / 0.052 / 0.136 | 0.9664 / 0.707 / 0.743 / 0.840 | n/a (R^2 1.0000) / 0.075 / 0.035 / 0.122 | n/a (R^2 1.0000) / 0.044 / 0.039 / 0.102 | n/a (R^2 1.0000) / 0.042 / 0.038 / 0.040 | 0.195 ln (dvth_p) |
| mux2i_1 | A0&A1&S | 0.9957 / 0.470 / 0.513 / 0.653 | n/a (R^2 0.9999) / 0.059 / 0.084 / 0.130 | 0.9934 / 0.367 / 0.308 / 0.569 | n/a (R^2 1.0000) / 0.228 / 0.002 / 0.086 | n/a (R^2 1.0000) / 0.058 / 0.051 / 0.078 | n/a (R^2 1.0000) / 0.054 / 0.051 / 0.071 | 0.298 ln (dvth_p) |
| o2bb2ai_2 | !A1_N&!A2_N&!B1&!B2 | 0.9981 / 0.213 / 0.226 / 0.274 | n/a (R^2 1.0000) / 0.029 / 0.034 / 0.048 | 0.9976 / 0.159 / 0.137 / 0.290 | n/a (R^2 1.0000) / 0.066 / 0.011 / 0.093 | n/a (R^2 1.0000) / 0.037 / 0.034 / 0.059 | n/a (R^2 1.0000) / 0.032 / 0.027 / 0.039 | 0.099 ln (dvth_n) |
| o2bb2ai_2 | !A1_N&!A2_N&!B1&B2 | 0.9806 / 0.995 / 0.859 / 0.949 | n/a (R^2 0.9991) / 0.233 / 0.255 / 0.264 | 0.9765 / 0.851 / 0.710 / 0.942 | n/a (R^2 1.0000) / 1.357 / 0.005 / 0.085 | n/a (R^2 0.9999) / 0.082 / 0.081 / 0.242 | n/a (R^2 0.9999) / 0.079 / 0.077 / 0.066 | 0.349 ln (dvth_p) |
| o2bb2ai_2 | !A1_N&!A2_N&B1&!B2 | 0.9803 / 0.988 / 0.866 / 0.942 | n/a (R^2 0.9991) / 0.219 / 0.231 / 0.236 | 0.9755 / 0.804 / 0.696 / 0.972 | n/a (R^2 1.0000) / 0.828 / 0.005 / 0.067 | n/a (R^2 0.9999) / 0.087 / 0.080 / 0.240 | n/a (R^2 0.9999) / 0.084 / 0.076 / 0.062 | 0.308 ln (dvth_p) |
| o2bb2ai_2 | !A1_N&!A2_N&B1&B2 | 0.9801 / 0.963 / 0.884 / 0.918 | n/a (R^2 0.9991) / 0.224 / 0.255 / 0.264 | 0.9754 / 0.746 / 0.681 / 0.947 | n/a (R^2 1.0000) / 0.071 / 0.006 / 0.054 | n/a (R^2 0.9999) / 0.080 / 0.081 / 0.242 | n/a (R^2 1.0000) / 0.076 / 0.077 / 0.066 | 0.276 ln (dvth_p) |
| o2bb2ai_2 | !A1_N&A2_N&!B1&!B2 | 0.9972 / 0.260 / 0.270 / 0.309 | n/a (R^2 0.9999) / 0.045 / 0.042 / 0.062 | 0.9963 / 0.196 / 0.166 / 0.311 | n/a (R^2 1.0000) / 0.071 / 0.009 / 0.036 | n/a (R^2 1.0000) / 0.032 / 0.031 / 0.051 | n/a (R^2 1.0000) / 0.031 / 0.031 / 0.045 | 0.118 ln (dvth_n) |
| o2bb2ai_2 | !A1_N&A2_N&!B1&B2 | 0.9750 / 0.955 / 1.050 / 0.981 | n/a (R^2 0.9998) / 0.104 / 0.115 / 0.158 | 0.9689 / 0.696 / 0.742 / 0.942 | n/a (R^2 1.0000) / 0.117 / 0.030 / 0.078 | n/a (R^2 1.0000) / 0.048 / 0.049 / 0.070 | n/a (R^2 1.0000) / 0.048 / 0.048 / 0.035 | 0.281 ln (dvth_p) |
| o2bb2ai_2 | !A1_N&A2_N&B1&!B2 | 0.9739 / 0.966 / 1.070 / 0.973 | n/a (R^2 0.9997) / 0.123 / 0.137 / 0.180 | 0.9673 / 0.697 / 0.736 / 0.926 | n/a (R^2 1.0000) / 0.100 / 0.021 / 0.111 | n/a (R^2 0.9999) / 0.058 / 0.058 / 0.083 | n/a (R^2 0.9999) / 0.057 / 0.056 / 0.045 | 0.266 ln (dvth_p) |
| o2bb2ai_2 | !A1_N&A2_N&B1&B2 | 0.9725 / 0.966 / 1.119 / 0.934 | n/a (R^2 0.9999) / 0.056 / 0.060 / 0.140 | 0.9661 / 0.699 / 0.738 / 0.864 | n/a (R^2 1.0000) / 0.090 / 0.029 / 0.070 | n/a (R^2 1.0000) / 0.043 / 0.039 / 0.112 | n/a (R^2 1.0000) / 0.041 / 0.038 / 0.035 | 0.215 ln (dvth_p) |
| o2bb2ai_2 | A1_N&!A2_N&!B1&!B2 | 0.9963 / 0.302 / 0.299 / 0.330 | n/a (R^2 0.9999) / 0.039 / 0.037 / 0.055 | 0.9954 / 0.232 / 0.196 / 0.334 | n/a (R^2 1.0000) / 0.070 / 0.033 / 0.031 | n/a (R^2 1.0000) / 0.032 / 0.032 / 0.048 | n/a (R^2 1.0000) / 0.031 / 0.032 / 0.039 | 0.152 ln (dvth_n) |
| o2bb2ai_2 | A1_N&!A2_N&!B1&B2 | 0.9766 / 0.946 / 1.044 / 0.968 | n/a (R^2 0.9998) / 0.104 / 0.116 / 0.158 | 0.9721 / 0.716 / 0.770 / 0.952 | n/a (R^2 1.0000) / 0.106 / 0.037 / 0.083 | n/a (R^2 1.0000) / 0.049 / 0.049 / 0.070 | n/a (R^2 1.0000) / 0.048 / 0.048 / 0.036 | 0.283 ln (dvth_p) |
| o2bb2ai_2 | A1_N&!A2_N&B1&!B2 | 0.9752 / 0.956 / 1.069 / 0.970 | n/a (R^2 0.9998) / 0.124 / 0.138 / 0.180 | 0.9695 / 0.707 / 0.749 / 0.931 | n/a (R^2 1.0000) / 1.203 / 0.003 / 0.231 | n/a (R^2 0.9999) / 0.060 / 0.058 / 0.083 | n/a (R^2 0.9999) / 0.058 / 0.056 / 0.045 | 0.268 ln (dvth_p) |
| o2bb2ai_2 | A1_N&!A2_N&B1&B2 | 0.9746 / 0.965 / 1.107 / 0.926 | n/a (R^2 0.9999) / 0.054 / 0.061 / 0.142 | 0.9687 / 0.702 / 0.757 / 0.873 | n/a (R^2 1.0000) / 0.075 / 0.035 / 0.063 | n/a (R^2 1.0000) / 0.046 / 0.041 / 0.113 | n/a (R^2 1.0000) / 0.044 / 0.038 / 0.036 | 0.218 ln (dvth_p) |
| o2bb2ai_2 | A1_N&A2_N&!B1&!B2 | 0.9803 / 0.968 / 0.876 / 0.960 | n/a (R^2 0.9991) / 0.247 / 0.277 / 0.292 | 0.9749 / 0.762 / 0.696 / 0.960 | n/a (R^2 1.0000) / 1.304 / 0.223 / 0.101 | n/a (R^2 0.9999) / 0.064 / 0.069 / 0.182 | n/a (R^2 0.9999) / 0.065 / 0.068 / 0.156 | 0.309 ln (dvth_p) |
| o2bb2ai_2 | A1_N&A2_N&!B1&B2 | 0.9766 / 0.946 / 1.044 / 0.968 | n/a (R^2 0.9998) / 0.103 / 0.115 / 0.157 | 0.9721 / 0.716 / 0.770 / 0.951 | n/a (R^2 1.0000) / 0.113 / 0.031 / 0.084 | n/a (R^2 1.0000) / 0.049 / 0.050 / 0.070 | n/a (R^2 1.0000) / 0.049 / 0.049 / 0.037 | 0.283 ln (dvth_p) |
| o2bb2ai_2 | A1_N&A2_N&B1&!B2 | 0.9766 / 0.946 / 1.044 / 0.968 | n/a (R^2 0.9998) / 0.103 / 0.115 / 0.157 | 0.9721 / 0.716 / 0.770 / 0.951 | n/a (R^2 1.0000) / 0.115 / 0.045 / 0.084 | n/a (R^2 1.0000) / 0.049 / 0.050 / 0.070 | n/a (R^2 1.0000) / 0.049 / 0.049 / 0.037 | 0.283 ln (dvth_p) |
| o2bb2ai_2 | A1_N&A2_N&B1&B2 | 0.9766 / 0.946 / 1.044 / 0.968 | n/a (R^2 0.9998) / 0.103 / 0.115 / 0.157 | 0.9721 / 0.716 / 0.770 / 0.951 | n/a (R^2 1.0000) / 0.118 / 0.028 / 0.084 | n/a (R^2 1.0000) / 0.049 / 0.050 / 0.070 | n/a (R^2 1.0000) / 0.049 / 0.049 / 0.037 | 0.283 ln (dvth_p) |
| inv_8 | !A | 0.9948 / 0.368 / 0.347 / 0.338 | n/a (R^2 1.0000) / 0.033 / 0.035 / 0.042 | 0.9942 / 0.305 / 0.262 / 0.320 | n/a (R^2 1.0000) / 0.054 / 0.027 / 0.017 | n/a (R^2 1.0000) / 0.032 / 0.034 / 0.038 | n/a (R^2 1.0000) / 0.032 / 0.034 / 0.038 | 0.220 ln (dvth_n) |
| inv_8 | A | 0.9909 / 0.687 / 0.695 / 0.769 | n/a (R^2 0.9998) / 0.106 / 0.116 / 0.158 | 0.9873 / 0.553 / 0.465 / 0.741 | n/a (R^2 1.0000) / 0.061 / 0.000 / 0.082 | n/a (R^2 1.0000) / 0.046 / 0.049 / 0.072 | n/a (R^2 1.0000) / 0.045 / 0.048 / 0.031 | 0.465 ln (dvth_p) |
| nand2_1 | !A&!B | 0.9926 / 0.283 / 0.277 / 0.257 | 0.9887 / 0.248 / 0.262 / 0.266 | 0.9915 / 0.229 / 0.196 / 0.269 | 1.0000 / 0.679 / 0.005 / 0.071 | 0.9992 / 0.081 / 0.081 / 0.249 | 0.9994 / 0.076 / 0.077 / 0.067 | 0.160 ln (dvth_n) |
| nand2_1 | !A&B | 0.9964 / 0.294 / 0.292 / 0.324 | 0.9999 / 0.031 / 0.035 / 0.042 | 0.9956 / 0.223 / 0.190 / 0.332 | 0.9999 / 0.052 / 0.034 / 0.041 | 0.9999 / 0.030 / 0.034 / 0.038 | 0.9999 / 0.030 / 0.034 / 0.037 | 0.143 ln (dvth_n) |
| nand2_1 | A&!B | 0.9984 / 0.185 / 0.210 / 0.272 | 0.9998 / 0.042 / 0.040 / 0.060 | 0.9979 / 0.146 / 0.126 / 0.285 | 0.9999 / 0.084 / 0.033 / 0.030 | 0.9999 / 0.029 / 0.031 / 0.038 | 0.9999 / 0.028 / 0.031 / 0.042 | 0.090 ln (dvth_n) |
| nand2_1 | A&B | 0.9909 / 0.687 / 0.695 / 0.769 | 0.9996 / 0.105 / 0.116 / 0.158 | 0.9873 / 0.553 / 0.465 / 0.741 | 1.0000 / 0.060 / 0.001 / 0.090 | 0.9999 / 0.046 / 0.049 / 0.072 | 0.9999 / 0.045 / 0.048 / 0.031 | 0.465 ln (dvth_p) |
| buf_1 | !A | 0.9693 / 0.965 / 1.179 / 0.952 | 0.9995 / 0.112 / 0.126 / 0.174 | 0.9616 / 0.719 / 0.741 / 0.865 | 1.0000 / 0.101 / 0.039 / 0.102 | 0.9998 / 0.055 / 0.054 / 0.072 | 0.9998 / 0.054 / 0.053 / 0.036 | 0.213 ln (dvth_p) |
| buf_1 | A | 0.9693 / 0.965 / 1.179 / 0.952 | 0.9995 / 0.112 / 0.126 / 0.174 | 0.9616 / 0.719 / 0.741 / 0.865 | 1.0000 / 0.106 / 0.039 / 0.101 | 0.9998 / 0.054 / 0.053 / 0.072 | 0.9998 / 0.054 / 0.052 / 0.036 | 0.213 ln (dvth_p) |

## Constant-delay leakage extremes ("An Approach for Reducing Leakage Current Variation due to Manufacturing Variability", section 4.4)
D is the mean of cell_rise and cell_fall over the cell's fitted arcs at the reference slew and load; P the mean leakage over the input states. On the set where D keeps its nominal value, the least ln(P1/P0) is where the process centre would move; the greatest is the die that passes timing and breaks the standby budget. Planes: equations (10) and (11) as the paper writes them, a from P's quadratic, b from D's, with the domain's edges; four axes: P by the states (each state's chosen model) by Lagrange multipliers with the domain's bounds as KKT conditions. Every point is compared with a fixed-seed dense sampling of its constraint set (tolerance 0.001 ln) and confirmed by ngspice on both paths: D's change within 5 % or 2 ps of zero, ln(P1/P0) within 0.1 of the surfaces'. A point that misses, or whose cell's D or P surface is left out, is not reported as a result and stands on the list of unmet figures.

| cell | D arcs | D adj R^2 | D unseen shifts worst/limit | P adj R^2 | P held-out | P interior | P_states held-out | P_states interior |
|---|---|---|---|---|---|---|---|---|
| xor2_1 | A->X[!B], A->X[B], B->X[!A], B->X[A] | 0.9953 | 0.83 | 0.9659 | 1.188 MISSED | 0.880 MISSED | 0.033 | 0.033 |
| a21oi_1 | A1->Y, A2->Y, B1->Y[!A1&!A2], B1->Y[!A1&A2], B1->Y[A1&!A2] | 0.9952 | 0.86 | 0.9685 | 1.160 MISSED | 0.903 MISSED | 0.032 | 0.052 |
| nor3_2 | A->Y, B->Y, C->Y | 0.9947 | 0.96 | 0.9693 | 1.121 MISSED | 0.861 MISSED | 0.034 | 0.113 MISSED |
| mux2i_1 | A0->Y[!A1&!S], A0->Y[A1&!S], A1->Y[!A0&S], A1->Y[A0&S], S->Y[!A0&A1], S->Y[A0&!A1] | 0.9949 | 0.86 | 0.9690 | 1.154 MISSED | 0.905 MISSED | 0.048 | 0.044 |
| o2bb2ai_2 | A1_N->Y[A2_N&!B1&B2], A1_N->Y[A2_N&B1&!B2], A1_N->Y[A2_N&B1&B2], A2_N->Y[A1_N&!B1&B2], A2_N->Y[A1_N&B1&!B2], A2_N->Y[A1_N&B1&B2], B1->Y[!A1_N&!A2_N&!B2], B1->Y[!A1_N&A2_N&!B2], B1->Y[A1_N&!A2_N&!B2], B2->Y[!A1_N&!A2_N&!B1], B2->Y[!A1_N&A2_N&!B1], B2->Y[A1_N&!A2_N&!B1] | 0.9963 | 0.68 | 0.9735 | 1.110 MISSED | 0.957 MISSED | 0.047 | 0.031 |
| inv_8 | A->Y | 0.9987 | 0.44 | 0.9743 | 1.112 MISSED | 0.944 MISSED | 0.048 | 0.038 |
| nand2_1 | A->Y, B->Y | 0.9969 | 0.56 | 0.9689 | 1.156 MISSED | 0.921 MISSED | 0.048 | 0.031 |
| buf_1 | A->X | 0.9966 | 0.57 | 0.9693 | 1.179 MISSED | 0.952 MISSED | 0.052 | 0.036 |

Solved on the surfaces of `ucurve run`, commit cef8c13, 2026-12-20 05:23 UTC; ngspice in the same run. Shifts in sigma units (dvth_p, dvth_n, dl_p, dl_n); ΔD and ln(P1/P0) from the surfaces, then from ngspice on the product's decks and on the independent path.

| cell | problem | sense | shift (sigma) | dVthP mV | dVthN mV | dLP nm | dLN nm | surfaces ln(P1/P0) (ratio) | sampling | product ΔD ps, ln(P1/P0) | independent ΔD ps, ln(P1/P0) | reported |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | vth | least | -0.121, +0.254, +0.000, +0.000 | -15.70 | +23.02 | +0.000 | +0.000 | +0.4195 (1.521) | +0.4195 | +0.23, +0.0115 | +0.23, +0.0115 | no: confirmation missed: leak on the product path, 4.08 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln) |
| xor2_1 | vth | greatest | -3.000, +2.388, +0.000, +0.000 | -388.37 | +216.71 | +0.000 | +0.000 | +5.9817 (396.120) | +5.9803 | -5.29, +6.1676 | -5.28, +6.1676 | no: confirmation missed: leak on the product path, 1.86 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln) |
| xor2_1 | vth | stationary, outside | dvth_n = -15.952 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +49.4218 | | | | no: outside the model domain, never used |
| xor2_1 | length | least | +0.000, +0.000, +1.000, -3.000 | +0.00 | +0.00 | +5.999 | -18.000 | +0.3802 (1.463) | +0.3802 | -1.06, +0.0123 | -1.05, +0.0123 | no: confirmation missed: leak on the product path, 3.68 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln) |
| xor2_1 | length | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.4429 (1.557) | +0.4428 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 4.43 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln) |
| xor2_1 | length | stationary, outside | dl_p = -15.131 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 12.651 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +16.0668 | | | | no: outside the model domain, never used |
| xor2_1 | length | stationary, outside | dl_n = -6.079 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +0.3484 | | | | no: outside the model domain, never used |
| xor2_1 | vth_states | least | -0.053, +0.114, +0.000, +0.000 | -6.91 | +10.35 | +0.000 | +0.000 | -0.0071 (0.993) | -0.0071 | +0.10, -0.0081 | +0.10, -0.0081 | yes |
| xor2_1 | vth_states | greatest | -3.000, +2.388, +0.000, +0.000 | -388.37 | +216.71 | +0.000 | +0.000 | +6.2005 (492.983) | +6.1994 | -5.29, +6.1676 | -5.28, +6.1676 | yes |
| xor2_1 | length_states | least | +0.000, +0.000, +0.454, -1.522 | +0.00 | +0.00 | +2.722 | -9.131 | -0.0239 (0.976) | -0.0239 | -0.54, -0.0114 | -0.54, -0.0114 | yes |
| xor2_1 | length_states | greatest | +0.000, +0.000, +1.000, -3.000 | +0.00 | +0.00 | +5.999 | -18.000 | +0.0125 (1.013) | +0.0123 | -1.06, +0.0123 | -1.05, +0.0123 | yes |
| xor2_1 | four | least | +0.078, +0.536, +0.000, -3.000 | +10.08 | +48.66 | +0.000 | -18.000 | -0.2267 (0.797) | -0.2182 | -0.24, -0.2185 | -0.24, -0.2185 | yes |
| xor2_1 | four | greatest | -3.000, +2.041, +0.000, +3.000 | -388.37 | +185.22 | +0.000 | +18.000 | +6.2015 (493.501) | +6.1381 | -5.43, +6.1676 | -5.43, +6.1676 | yes |
| a21oi_1 | vth | least | -0.130, +0.304, +0.000, +0.000 | -16.77 | +27.62 | +0.000 | +0.000 | +0.3972 (1.488) | +0.3972 | +0.17, +0.0369 | +0.18, +0.0369 | no: confirmation missed: leak on the independent path, 3.60 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln) |
| a21oi_1 | vth | greatest | -3.000, +2.456, +0.000, +0.000 | -388.37 | +222.88 | +0.000 | +0.000 | +6.2269 (506.207) | +6.2255 | -3.71, +6.3037 | -3.71, +6.3036 | no: confirmation missed: delay on the product path, 1.03 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln) |
| a21oi_1 | vth | stationary, outside | dvth_n = -17.547 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +57.0058 | | | | no: outside the model domain, never used |
| a21oi_1 | length | least | +0.000, +0.000, +0.937, -3.000 | +0.00 | +0.00 | +5.624 | -18.000 | +0.3627 (1.437) | +0.3627 | -0.62, -0.0287 | -0.62, -0.0287 | no: confirmation missed: leak on the independent path, 3.91 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln) |
| a21oi_1 | length | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.4289 (1.535) | +0.4288 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 4.29 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln) |
| a21oi_1 | length | stationary, outside | dl_p = -15.899 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 15.719 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +19.3831 | | | | no: outside the model domain, never used |
| a21oi_1 | length | stationary, outside | dl_n = -6.098 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +0.3304 | | | | no: outside the model domain, never used |
| a21oi_1 | vth_states | least | -0.033, +0.079, +0.000, +0.000 | -4.23 | +7.21 | +0.000 | +0.000 | +0.0023 (1.002) | +0.0023 | +0.05, -0.0037 | +0.05, -0.0037 | yes |
| a21oi_1 | vth_states | greatest | -3.000, +2.456, +0.000, +0.000 | -388.37 | +222.88 | +0.000 | +0.000 | +6.3312 (561.829) | +6.3301 | -3.71, +6.3037 | -3.71, +6.3036 | no: confirmation missed: delay on the product path, 1.03 times its limit |
| a21oi_1 | length_states | least | +0.000, +0.000, +0.584, -2.004 | +0.00 | +0.00 | +3.505 | -12.026 | -0.0450 (0.956) | -0.0450 | -0.41, -0.0344 | -0.41, -0.0344 | yes |
| a21oi_1 | length_states | greatest | +0.000, +0.000, +0.000, -0.000 | +0.00 | +0.00 | +0.000 | -0.000 | +0.0072 (1.007) | +0.0072 | +0.00, +0.0000 | +0.00, +0.0000 | yes |
| a21oi_1 | four | least | +0.092, +0.485, +0.000, -3.000 | +11.91 | +44.05 | +0.000 | -18.000 | -0.2183 (0.804) | -0.2067 | -0.10, -0.2137 | -0.10, -0.2137 | yes |
| a21oi_1 | four | greatest | -3.000, +2.110, +0.000, +3.000 | -388.37 | +191.49 | +0.000 | +18.000 | +6.3326 (562.629) | +6.2674 | -3.82, +6.3037 | -3.82, +6.3036 | no: confirmation missed: delay on the product path, 1.06 times its limit |
| nor3_2 | vth | least | -0.178, +0.656, +0.000, +0.000 | -23.05 | +59.56 | +0.000 | +0.000 | +0.2625 (1.300) | +0.2625 | +0.25, +0.0543 | +0.25, +0.0543 | no: confirmation missed: leak on the independent path, 2.08 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln) |
| nor3_2 | vth | greatest | +0.608, -3.000, +0.000, +0.000 | +78.66 | -272.22 | +0.000 | +0.000 | +3.2292 (25.260) | +3.2241 | -1.73, +3.8986 | -1.73, +3.8985 | no: confirmation missed: leak on the product path, 6.69 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln) |
| nor3_2 | vth | stationary, outside | dvth_n = -27.714 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +131.1630 | | | | no: outside the model domain, never used |
| nor3_2 | length | least | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.3675 (1.444) | +0.3675 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 3.67 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln) |
| nor3_2 | length | greatest | +0.000, +0.000, +0.546, -3.000 | +0.00 | +0.00 | +3.274 | -18.000 | +0.3985 (1.490) | +0.3984 | -0.46, +0.0133 | -0.46, +0.0133 | no: confirmation missed: leak on the independent path, 3.85 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln) |
| nor3_2 | length | stationary, outside | dl_p = -17.387 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 17.640 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +22.2520 | | | | no: outside the model domain, never used |
| nor3_2 | length | stationary, outside | dl_p = -0.121 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)) | | | | | +0.3655 | | | | no: outside the model domain, never used |
| nor3_2 | vth_states | least | -0.054, +0.207, +0.000, +0.000 | -6.97 | +18.78 | +0.000 | +0.000 | -0.0172 (0.983) | -0.0172 | +0.09, -0.0181 | +0.09, -0.0181 | no: the cell's P_states surface is left out (interior: 0.113 ln) |
| nor3_2 | vth_states | greatest | +0.608, -3.000, +0.000, +0.000 | +78.66 | -272.22 | +0.000 | +0.000 | +3.9320 (51.008) | +3.9263 | -1.73, +3.8986 | -1.73, +3.8985 | no: the cell's P_states surface is left out (interior: 0.113 ln) |
| nor3_2 | length_states | least | +0.000, +0.000, +0.232, -1.478 | +0.00 | +0.00 | +1.391 | -8.868 | -0.0105 (0.990) | -0.0105 | -0.20, +0.0018 | -0.20, +0.0018 | no: the cell's P_states surface is left out (interior: 0.113 ln) |
| nor3_2 | length_states | greatest | +0.000, +0.000, +0.546, -3.000 | +0.00 | +0.00 | +3.274 | -18.000 | +0.0117 (1.012) | +0.0116 | -0.46, +0.0133 | -0.46, +0.0133 | no: the cell's P_states surface is left out (interior: 0.113 ln) |
| nor3_2 | four | least | +0.035, +0.563, +0.000, -3.000 | +4.53 | +51.08 | +0.000 | -18.000 | -0.1575 (0.854) | -0.1489 | -0.06, -0.1487 | -0.06, -0.1487 | no: the cell's P_states surface is left out (interior: 0.113 ln) |
| nor3_2 | four | greatest | -0.119, -3.000, +3.000, -3.000 | -15.37 | -272.22 | +18.000 | -18.000 | +4.0872 (59.571) | +4.0452 | -2.56, +4.0916 | -2.56, +4.0916 | no: the cell's P_states surface is left out (interior: 0.113 ln) |
| mux2i_1 | vth | least | -0.094, +0.196, +0.000, +0.000 | -12.20 | +17.83 | +0.000 | +0.000 | +0.4094 (1.506) | +0.4094 | +0.14, +0.0252 | +0.14, +0.0252 | no: confirmation missed: leak on the product path, 3.84 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln) |
| mux2i_1 | vth | greatest | -3.000, +1.929, +0.000, +0.000 | -388.37 | +175.03 | +0.000 | +0.000 | +5.9431 (381.133) | +5.9418 | -4.96, +6.3059 | -4.96, +6.3059 | no: confirmation missed: leak on the product path, 3.63 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln) |
| mux2i_1 | vth | stationary, outside | dvth_n = -13.686 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +36.7682 | | | | no: outside the model domain, never used |
| mux2i_1 | length | least | +0.000, +0.000, +1.069, -3.000 | +0.00 | +0.00 | +6.413 | -18.000 | +0.3233 (1.382) | +0.3234 | -0.83, -0.0503 | -0.83, -0.0503 | no: confirmation missed: leak on the independent path, 3.74 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln) |
| mux2i_1 | length | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.4245 (1.529) | +0.4244 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 4.24 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln) |
| mux2i_1 | length | stationary, outside | dl_p = -14.996 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 21.232 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +16.3240 | | | | no: outside the model domain, never used |
| mux2i_1 | length | stationary, outside | dl_n = -5.959 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +0.2806 | | | | no: outside the model domain, never used |
| mux2i_1 | vth_states | least | -0.019, +0.042, +0.000, +0.000 | -2.50 | +3.77 | +0.000 | +0.000 | +0.0022 (1.002) | +0.0022 | +0.03, -0.0003 | +0.03, -0.0003 | yes |
| mux2i_1 | vth_states | greatest | -3.000, +1.929, +0.000, +0.000 | -388.37 | +175.03 | +0.000 | +0.000 | +6.3547 (575.197) | +6.3537 | -4.96, +6.3059 | -4.96, +6.3059 | no: confirmation missed: delay on the independent path, 1.11 times its limit |
| mux2i_1 | length_states | least | +0.000, +0.000, +0.707, -2.082 | +0.00 | +0.00 | +4.245 | -12.489 | -0.0658 (0.936) | -0.0658 | -0.57, -0.0549 | -0.58, -0.0549 | yes |
| mux2i_1 | length_states | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.0037 (1.004) | +0.0037 | +0.00, +0.0000 | +0.00, +0.0000 | yes |
| mux2i_1 | four | least | +0.123, +0.473, +0.000, -3.000 | +15.96 | +42.89 | +0.000 | -18.000 | -0.2500 (0.779) | -0.2394 | -0.22, -0.2427 | -0.22, -0.2427 | yes |
| mux2i_1 | four | greatest | -3.000, +1.548, +0.000, +3.000 | -388.37 | +140.47 | +0.000 | +18.000 | +6.3554 (575.619) | +6.2921 | -4.91, +6.3059 | -4.91, +6.3059 | no: confirmation missed: delay on the product path, 1.10 times its limit |
| o2bb2ai_2 | vth | least | +0.074, -0.112, +0.000, +0.000 | +9.57 | -10.15 | +0.000 | +0.000 | +0.3952 (1.485) | +0.3952 | -0.08, -0.0361 | -0.08, -0.0361 | no: confirmation missed: leak on the independent path, 4.31 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln) |
| o2bb2ai_2 | vth | greatest | -3.000, +1.695, +0.000, +0.000 | -388.37 | +153.81 | +0.000 | +0.000 | +6.2586 (522.466) | +6.2570 | -3.60, +6.5922 | -3.59, +6.5922 | no: confirmation missed: leak on the product path, 3.34 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln) |
| o2bb2ai_2 | vth | stationary, outside | dvth_n = -14.575 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +40.3460 | | | | no: outside the model domain, never used |
| o2bb2ai_2 | length | least | +0.000, +0.000, +1.428, -3.000 | +0.00 | +0.00 | +8.570 | -18.000 | +0.1840 (1.202) | +0.1842 | -0.82, -0.2052 | -0.82, -0.2052 | no: confirmation missed: leak on the product path, 3.89 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln) |
| o2bb2ai_2 | length | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.4016 (1.494) | +0.4015 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 4.02 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln) |
| o2bb2ai_2 | length | stationary, outside | dl_p = -14.020 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 20.093 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +15.2314 | | | | no: outside the model domain, never used |
| o2bb2ai_2 | length | stationary, outside | dl_p = 4.530 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -7.567 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +0.0133 | | | | no: outside the model domain, never used |
| o2bb2ai_2 | vth_states | least | +0.104, -0.158, +0.000, +0.000 | +13.44 | -14.38 | +0.000 | +0.000 | -0.0374 (0.963) | -0.0374 | -0.11, -0.0409 | -0.11, -0.0409 | yes |
| o2bb2ai_2 | vth_states | greatest | -3.000, +1.695, +0.000, +0.000 | -388.37 | +153.81 | +0.000 | +0.000 | +6.6385 (763.912) | +6.6374 | -3.60, +6.5922 | -3.59, +6.5922 | yes |
| o2bb2ai_2 | length_states | least | +0.000, +0.000, +1.343, -2.842 | +0.00 | +0.00 | +8.058 | -17.050 | -0.2063 (0.814) | -0.2063 | -0.78, -0.2025 | -0.78, -0.2025 | yes |
| o2bb2ai_2 | length_states | greatest | +0.000, +0.000, +0.000, -0.000 | +0.00 | +0.00 | +0.000 | -0.000 | -0.0030 (0.997) | -0.0030 | +0.00, -0.0000 | +0.00, -0.0000 | yes |
| o2bb2ai_2 | four | least | +0.272, +0.290, +0.000, -3.000 | +35.20 | +26.31 | +0.000 | -18.000 | -0.3757 (0.687) | -0.3485 | -0.32, -0.3667 | -0.32, -0.3667 | yes |
| o2bb2ai_2 | four | greatest | -3.000, +1.293, +0.000, +3.000 | -388.37 | +117.35 | +0.000 | +18.000 | +6.6392 (764.486) | +6.6256 | -3.49, +6.5922 | -3.49, +6.5922 | yes |
| inv_8 | vth | least | +0.180, -0.209, +0.000, +0.000 | +23.34 | -18.97 | +0.000 | +0.000 | +0.4131 (1.512) | +0.4131 | -0.03, -0.0239 | -0.03, -0.0239 | no: confirmation missed: leak on the independent path, 4.37 times its limit; the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln) |
| inv_8 | vth | greatest | -3.000, +2.337, +0.000, +0.000 | -388.37 | +212.06 | +0.000 | +0.000 | +6.5147 (674.972) | +6.5128 | -0.51, +6.5307 | -0.50, +6.5307 | no: the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln) |
| inv_8 | vth | stationary, outside | dvth_p = 3.503 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dvth_n = -29.907 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +176.6440 | | | | no: outside the model domain, never used |
| inv_8 | length | least | +0.000, +0.000, +1.775, -3.000 | +0.00 | +0.00 | +10.650 | -18.000 | +0.1691 (1.184) | +0.1694 | -0.18, -0.1484 | -0.18, -0.1484 | no: confirmation missed: leak on the independent path, 3.18 times its limit; the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln) |
| inv_8 | length | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.4386 (1.551) | +0.4385 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 4.39 times its limit; the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln) |
| inv_8 | length | stationary, outside | dl_p = -22.434 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 6.456 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +113.7269 | | | | no: outside the model domain, never used |
| inv_8 | length | stationary, outside | dl_p = -0.781 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 5.206 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +0.6032 | | | | no: outside the model domain, never used |
| inv_8 | length | stationary, outside | dl_p = -0.289 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 8.514 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +0.5912 | | | | no: outside the model domain, never used |
| inv_8 | length | stationary, outside | dl_p = 5.373 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -6.176 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | -0.0393 | | | | no: outside the model domain, never used |
| inv_8 | vth_states | least | +0.103, -0.118, +0.000, +0.000 | +13.28 | -10.71 | +0.000 | +0.000 | -0.0271 (0.973) | -0.0271 | -0.02, -0.0342 | -0.02, -0.0342 | yes |
| inv_8 | vth_states | greatest | -3.000, +2.337, +0.000, +0.000 | -388.37 | +212.06 | +0.000 | +0.000 | +6.5780 (719.127) | +6.5770 | -0.51, +6.5307 | -0.50, +6.5307 | yes |
| inv_8 | length_states | least | +0.000, +0.000, +1.307, -2.387 | +0.00 | +0.00 | +7.839 | -14.321 | -0.1598 (0.852) | -0.1598 | -0.15, -0.1469 | -0.15, -0.1469 | yes |
| inv_8 | length_states | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.0000 (1.000) | -0.0001 | +0.00, +0.0000 | +0.00, +0.0000 | yes |
| inv_8 | four | least | +0.256, +0.332, +0.000, -3.000 | +33.16 | +30.16 | +0.000 | -18.000 | -0.3733 (0.688) | -0.3499 | -0.04, -0.3654 | -0.04, -0.3654 | yes |
| inv_8 | four | greatest | -3.000, +2.063, +0.000, +3.000 | -388.37 | +187.22 | +0.000 | +18.000 | +6.5795 (720.183) | +6.5164 | -0.55, +6.5307 | -0.55, +6.5307 | yes |
| nand2_1 | vth | least | +0.160, -0.192, +0.000, +0.000 | +20.69 | -17.44 | +0.000 | +0.000 | +0.4093 (1.506) | +0.4093 | -0.08, -0.0216 | -0.08, -0.0216 | no: confirmation missed: leak on the independent path, 4.31 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln) |
| nand2_1 | vth | greatest | -3.000, +1.316, +0.000, +0.000 | -388.37 | +119.43 | +0.000 | +0.000 | +5.7459 (312.916) | +5.7445 | -2.38, +6.3357 | -2.36, +6.3357 | no: confirmation missed: leak on the product path, 5.90 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln) |
| nand2_1 | vth | stationary, outside | dvth_n = -12.555 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +32.0034 | | | | no: outside the model domain, never used |
| nand2_1 | length | least | +0.000, +0.000, +1.698, -3.000 | +0.00 | +0.00 | +10.189 | -18.000 | +0.1831 (1.201) | +0.1832 | -0.59, -0.1369 | -0.58, -0.1369 | no: confirmation missed: leak on the product path, 3.20 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln) |
| nand2_1 | length | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.4326 (1.541) | +0.4326 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 4.33 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln) |
| nand2_1 | length | stationary, outside | dl_p = -8.055 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 16.729 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +4.3086 | | | | no: outside the model domain, never used |
| nand2_1 | length | stationary, outside | dl_p = 4.813 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -7.176 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +0.0218 | | | | no: outside the model domain, never used |
| nand2_1 | vth_states | least | +0.098, -0.116, +0.000, +0.000 | +12.68 | -10.50 | +0.000 | +0.000 | -0.0239 (0.976) | -0.0239 | -0.05, -0.0272 | -0.05, -0.0272 | yes |
| nand2_1 | vth_states | greatest | -3.000, +1.316, +0.000, +0.000 | -388.37 | +119.43 | +0.000 | +0.000 | +6.3833 (591.860) | +6.3822 | -2.38, +6.3357 | -2.36, +6.3357 | yes |
| nand2_1 | length_states | least | +0.000, +0.000, +1.290, -2.337 | +0.00 | +0.00 | +7.742 | -14.020 | -0.1482 (0.862) | -0.1482 | -0.47, -0.1379 | -0.46, -0.1379 | yes |
| nand2_1 | length_states | greatest | +0.000, +0.000, +0.000, -0.000 | +0.00 | +0.00 | +0.000 | -0.000 | -0.0019 (0.998) | -0.0020 | +0.00, +0.0000 | +0.00, -0.0000 | yes |
| nand2_1 | four | least | +0.197, +0.275, +0.121, -3.000 | +25.56 | +24.96 | +0.726 | -18.000 | -0.2528 (0.777) | -0.2488 | -0.19, -0.2463 | -0.18, -0.2463 | yes |
| nand2_1 | four | greatest | -3.000, +0.994, +0.000, +3.000 | -388.37 | +90.16 | +0.000 | +18.000 | +6.3840 (592.284) | +6.3214 | -2.33, +6.3358 | -2.31, +6.3357 | yes |
| buf_1 | vth | least | +0.081, -0.121, +0.000, +0.000 | +10.52 | -11.01 | +0.000 | +0.000 | +0.4045 (1.498) | +0.4045 | -0.08, -0.0325 | -0.08, -0.0325 | no: confirmation missed: leak on the independent path, 4.37 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln) |
| buf_1 | vth | greatest | -3.000, +1.942, +0.000, +0.000 | -388.37 | +176.26 | +0.000 | +0.000 | +6.0484 (423.415) | +6.0468 | -2.81, +6.3303 | -2.75, +6.3303 | no: confirmation missed: leak on the product path, 2.82 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln) |
| buf_1 | vth | stationary, outside | dvth_n = -15.393 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +45.8914 | | | | no: outside the model domain, never used |
| buf_1 | length | least | +0.000, +0.000, +1.905, -3.000 | +0.00 | +0.00 | +11.432 | -18.000 | +0.0443 (1.045) | +0.0446 | -1.07, -0.3538 | -1.06, -0.3538 | no: confirmation missed: leak on the product path, 3.98 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln) |
| buf_1 | length | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | +0.4114 (1.509) | +0.4113 | +0.00, +0.0000 | +0.00, +0.0000 | no: confirmation missed: leak on the product path, 4.11 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln) |
| buf_1 | length | stationary, outside | dl_p = -10.098 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 7.468 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | +5.3831 | | | | no: outside the model domain, never used |
| buf_1 | length | stationary, outside | dl_p = 24.322 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -14.972 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it) | | | | | -1.4635 | | | | no: outside the model domain, never used |
| buf_1 | vth_states | least | +0.101, -0.152, +0.000, +0.000 | +13.11 | -13.79 | +0.000 | +0.000 | -0.0324 (0.968) | -0.0324 | -0.09, -0.0350 | -0.10, -0.0350 | yes |
| buf_1 | vth_states | greatest | -3.000, +1.942, +0.000, +0.000 | -388.37 | +176.26 | +0.000 | +0.000 | +6.3814 (590.727) | +6.3803 | -2.81, +6.3303 | -2.75, +6.3303 | yes |
| buf_1 | length_states | least | +0.000, +0.000, +1.905, -3.000 | +0.00 | +0.00 | +11.432 | -18.000 | -0.3505 (0.704) | -0.3503 | -1.07, -0.3538 | -1.06, -0.3538 | yes |
| buf_1 | length_states | greatest | +0.000, +0.000, +0.000, +0.000 | +0.00 | +0.00 | +0.000 | +0.000 | -0.0043 (0.996) | -0.0044 | +0.00, +0.0000 | +0.00, -0.0000 | yes |
| buf_1 | four | least | +0.357, +0.249, +0.000, -3.000 | +46.26 | +22.55 | +0.000 | -18.000 | -0.4728 (0.623) | -0.4534 | -0.44, -0.4667 | -0.44, -0.4667 | yes |
| buf_1 | four | greatest | -3.000, +1.603, +0.000, +3.000 | -388.37 | +145.45 | +0.000 | +18.000 | +6.3826 (591.457) | +6.3394 | -2.99, +6.3303 | -2.94, +6.3303 | yes |

Each arc's change of cell_rise and cell_fall at each point (ps): surfaces / product ngspice / independent ngspice, so that "no slower" is shown per arc, not only on the mean.

| cell | problem | sense | arc | cell_rise change | cell_fall change |
|---|---|---|---|---|---|
| xor2_1 | vth | least | A->X[!B] | -0.51 / +0.13 / +0.13 | -0.49 / +0.34 / +0.34 |
| xor2_1 | vth | least | A->X[B] | -3.30 / -2.66 / -2.66 | +3.21 / +3.11 / +3.11 |
| xor2_1 | vth | least | B->X[!A] | -1.01 / -0.40 / -0.40 | +0.35 / +0.63 / +0.63 |
| xor2_1 | vth | least | B->X[A] | -2.64 / -2.11 / -2.10 | +2.94 / +2.78 / +2.78 |
| xor2_1 | vth | greatest | A->X[!B] | -3.71 / -5.75 / -5.75 | -9.12 / -10.03 / -10.02 |
| xor2_1 | vth | greatest | A->X[B] | -43.09 / -44.01 / -44.00 | +38.69 / +38.68 / +38.69 |
| xor2_1 | vth | greatest | B->X[!A] | -13.28 / -15.10 / -15.09 | -4.20 / -4.93 / -4.92 |
| xor2_1 | vth | greatest | B->X[A] | -35.73 / -36.55 / -36.54 | +35.36 / +35.38 / +35.38 |
| xor2_1 | length | least | A->X[!B] | -1.07 / -1.22 / -1.21 | -1.08 / -1.08 / -1.07 |
| xor2_1 | length | least | A->X[B] | +3.10 / +3.39 / +3.39 | -4.42 / -4.49 / -4.49 |
| xor2_1 | length | least | B->X[!A] | -2.39 / -2.44 / -2.45 | -1.40 / -1.75 / -1.75 |
| xor2_1 | length | least | B->X[A] | +3.86 / +4.07 / +4.07 | -4.79 / -4.93 / -4.93 |
| xor2_1 | length | greatest | A->X[!B] | -0.49 / +0.00 / +0.00 | -0.76 / +0.00 / +0.00 |
| xor2_1 | length | greatest | A->X[B] | -0.47 / +0.00 / +0.00 | +0.04 / +0.00 / +0.00 |
| xor2_1 | length | greatest | B->X[!A] | -0.42 / +0.00 / +0.00 | -0.16 / +0.00 / +0.00 |
| xor2_1 | length | greatest | B->X[A] | -0.40 / +0.00 / +0.00 | +0.11 / +0.00 / +0.00 |
| xor2_1 | vth_states | least | A->X[!B] | -0.49 / +0.06 / +0.06 | -0.63 / +0.16 / +0.16 |
| xor2_1 | vth_states | least | A->X[B] | -1.73 / -1.18 / -1.18 | +1.44 / +1.38 / +1.38 |
| xor2_1 | vth_states | least | B->X[!A] | -0.68 / -0.18 / -0.17 | +0.08 / +0.29 / +0.29 |
| xor2_1 | vth_states | least | B->X[A] | -1.40 / -0.94 / -0.94 | +1.36 / +1.23 / +1.23 |
| xor2_1 | vth_states | greatest | A->X[!B] | -3.71 / -5.75 / -5.75 | -9.12 / -10.03 / -10.02 |
| xor2_1 | vth_states | greatest | A->X[B] | -43.09 / -44.01 / -44.00 | +38.69 / +38.68 / +38.69 |
| xor2_1 | vth_states | greatest | B->X[!A] | -13.28 / -15.10 / -15.09 | -4.20 / -4.93 / -4.92 |
| xor2_1 | vth_states | greatest | B->X[A] | -35.73 / -36.55 / -36.54 | +35.36 / +35.38 / +35.38 |
| xor2_1 | length_states | least | A->X[!B] | -0.78 / -0.65 / -0.65 | -0.86 / -0.47 / -0.47 |
| xor2_1 | length_states | least | A->X[B] | +1.02 / +1.33 / +1.33 | -2.10 / -2.05 / -2.05 |
| xor2_1 | length_states | least | B->X[!A] | -1.37 / -1.21 / -1.21 | -0.66 / -0.77 / -0.77 |
| xor2_1 | length_states | least | B->X[A] | +1.46 / +1.69 / +1.69 | -2.17 / -2.16 / -2.16 |
| xor2_1 | length_states | greatest | A->X[!B] | -1.07 / -1.22 / -1.21 | -1.08 / -1.08 / -1.07 |
| xor2_1 | length_states | greatest | A->X[B] | +3.10 / +3.39 / +3.39 | -4.42 / -4.49 / -4.49 |
| xor2_1 | length_states | greatest | B->X[!A] | -2.39 / -2.44 / -2.45 | -1.40 / -1.75 / -1.75 |
| xor2_1 | length_states | greatest | B->X[A] | +3.86 / +4.07 / +4.07 | -4.79 / -4.93 / -4.93 |
| xor2_1 | four | least | A->X[!B] | -0.72 / -0.44 / -0.43 | -0.88 / -0.38 / -0.38 |
| xor2_1 | four | least | A->X[B] | -1.02 / -0.58 / -0.58 | +1.45 / +1.19 / +1.19 |
| xor2_1 | four | least | B->X[!A] | -2.61 / -2.34 / -2.34 | -0.51 / -0.44 / -0.44 |
| xor2_1 | four | least | B->X[A] | +0.61 / +0.93 / +0.94 | +0.37 / +0.13 / +0.13 |
| xor2_1 | four | greatest | A->X[!B] | -2.95 / -5.60 / -5.60 | -9.09 / -10.77 / -10.77 |
| xor2_1 | four | greatest | A->X[B] | -41.54 / -42.45 / -42.44 | +37.11 / +37.00 / +37.00 |
| xor2_1 | four | greatest | B->X[!A] | -11.41 / -13.74 / -13.73 | -4.06 / -5.56 / -5.55 |
| xor2_1 | four | greatest | B->X[A] | -35.29 / -36.11 / -36.09 | +33.70 / +33.78 / +33.78 |
| a21oi_1 | vth | least | A1->Y | -2.61 / -2.08 / -2.07 | +3.49 / +3.22 / +3.22 |
| a21oi_1 | vth | least | A2->Y | -3.36 / -2.72 / -2.72 | +3.78 / +3.61 / +3.61 |
| a21oi_1 | vth | least | B1->Y[!A1&!A2] | -1.49 / -1.23 / -1.23 | +1.43 / +1.60 / +1.61 |
| a21oi_1 | vth | least | B1->Y[!A1&A2] | -2.01 / -1.58 / -1.58 | +1.43 / +1.60 / +1.61 |
| a21oi_1 | vth | least | B1->Y[A1&!A2] | -2.66 / -2.24 / -2.24 | +1.36 / +1.56 / +1.56 |
| a21oi_1 | vth | greatest | A1->Y | -33.29 / -33.95 / -33.94 | +35.62 / +35.55 / +35.55 |
| a21oi_1 | vth | greatest | A2->Y | -40.73 / -41.60 / -41.59 | +38.77 / +38.81 / +38.81 |
| a21oi_1 | vth | greatest | B1->Y[!A1&!A2] | -19.35 / -19.89 / -19.89 | +14.27 / +14.20 / +14.21 |
| a21oi_1 | vth | greatest | B1->Y[!A1&A2] | -24.42 / -25.10 / -25.08 | +14.46 / +14.39 / +14.40 |
| a21oi_1 | vth | greatest | B1->Y[A1&!A2] | -33.03 / -33.73 / -33.72 | +14.23 / +14.18 / +14.17 |
| a21oi_1 | length | least | A1->Y | +3.34 / +3.57 / +3.57 | -4.66 / -4.77 / -4.77 |
| a21oi_1 | length | least | A2->Y | +2.46 / +2.76 / +2.76 | -4.20 / -4.33 / -4.33 |
| a21oi_1 | length | least | B1->Y[!A1&!A2] | +2.12 / +2.09 / +2.09 | -3.60 / -3.39 / -3.38 |
| a21oi_1 | length | least | B1->Y[!A1&A2] | +2.69 / +2.81 / +2.81 | -3.66 / -3.42 / -3.41 |
| a21oi_1 | length | least | B1->Y[A1&!A2] | +1.88 / +1.91 / +1.91 | -3.72 / -3.47 / -3.46 |
| a21oi_1 | length | greatest | A1->Y | -0.40 / +0.00 / +0.00 | +0.21 / +0.00 / +0.00 |
| a21oi_1 | length | greatest | A2->Y | -0.47 / +0.00 / +0.00 | +0.10 / +0.00 / +0.00 |
| a21oi_1 | length | greatest | B1->Y[!A1&!A2] | -0.16 / +0.00 / +0.00 | -0.22 / +0.00 / +0.00 |
| a21oi_1 | length | greatest | B1->Y[!A1&A2] | -0.31 / +0.00 / +0.00 | -0.23 / +0.00 / +0.00 |
| a21oi_1 | length | greatest | B1->Y[A1&!A2] | -0.26 / +0.00 / +0.00 | -0.23 / +0.00 / +0.00 |
| a21oi_1 | vth_states | least | A1->Y | -0.96 / -0.53 / -0.53 | +1.04 / +0.82 / +0.82 |
| a21oi_1 | vth_states | least | A2->Y | -1.21 / -0.69 / -0.69 | +1.04 / +0.92 / +0.92 |
| a21oi_1 | vth_states | least | B1->Y[!A1&!A2] | -0.50 / -0.31 / -0.31 | +0.21 / +0.41 / +0.41 |
| a21oi_1 | vth_states | least | B1->Y[!A1&A2] | -0.75 / -0.40 / -0.40 | +0.20 / +0.42 / +0.42 |
| a21oi_1 | vth_states | least | B1->Y[A1&!A2] | -0.87 / -0.57 / -0.57 | +0.18 / +0.40 / +0.40 |
| a21oi_1 | vth_states | greatest | A1->Y | -33.29 / -33.95 / -33.94 | +35.62 / +35.55 / +35.55 |
| a21oi_1 | vth_states | greatest | A2->Y | -40.73 / -41.60 / -41.59 | +38.77 / +38.81 / +38.81 |
| a21oi_1 | vth_states | greatest | B1->Y[!A1&!A2] | -19.35 / -19.89 / -19.89 | +14.27 / +14.20 / +14.21 |
| a21oi_1 | vth_states | greatest | B1->Y[!A1&A2] | -24.42 / -25.10 / -25.08 | +14.46 / +14.39 / +14.40 |
| a21oi_1 | vth_states | greatest | B1->Y[A1&!A2] | -33.03 / -33.73 / -33.72 | +14.23 / +14.18 / +14.17 |
| a21oi_1 | length_states | least | A1->Y | +1.87 / +2.11 / +2.11 | -2.87 / -2.91 / -2.91 |
| a21oi_1 | length_states | least | A2->Y | +1.25 / +1.56 / +1.55 | -2.68 / -2.71 / -2.71 |
| a21oi_1 | length_states | least | B1->Y[!A1&!A2] | +1.23 / +1.23 / +1.22 | -2.26 / -1.99 / -1.99 |
| a21oi_1 | length_states | least | B1->Y[!A1&A2] | +1.53 / +1.67 / +1.67 | -2.30 / -2.01 / -2.00 |
| a21oi_1 | length_states | least | B1->Y[A1&!A2] | +0.99 / +1.04 / +1.04 | -2.34 / -2.05 / -2.05 |
| a21oi_1 | length_states | greatest | A1->Y | -0.40 / +0.00 / +0.00 | +0.21 / +0.00 / +0.00 |
| a21oi_1 | length_states | greatest | A2->Y | -0.47 / +0.00 / +0.00 | +0.10 / +0.00 / +0.00 |
| a21oi_1 | length_states | greatest | B1->Y[!A1&!A2] | -0.16 / +0.00 / +0.00 | -0.22 / +0.00 / +0.00 |
| a21oi_1 | length_states | greatest | B1->Y[!A1&A2] | -0.31 / +0.00 / +0.00 | -0.23 / +0.00 / +0.00 |
| a21oi_1 | length_states | greatest | B1->Y[A1&!A2] | -0.26 / +0.00 / +0.00 | -0.23 / +0.00 / +0.00 |
| a21oi_1 | four | least | A1->Y | +0.89 / +1.20 / +1.20 | -0.22 / -0.44 / -0.44 |
| a21oi_1 | four | least | A2->Y | -0.80 / -0.36 / -0.36 | +0.87 / +0.56 / +0.56 |
| a21oi_1 | four | least | B1->Y[!A1&!A2] | +0.58 / +0.77 / +0.77 | -1.15 / -1.00 / -0.98 |
| a21oi_1 | four | least | B1->Y[!A1&A2] | +0.67 / +1.03 / +1.03 | -1.21 / -1.03 / -1.02 |
| a21oi_1 | four | least | B1->Y[A1&!A2] | -0.98 / -0.63 / -0.63 | -1.35 / -1.15 / -1.15 |
| a21oi_1 | four | greatest | A1->Y | -32.94 / -33.60 / -33.58 | +33.91 / +33.99 / +33.99 |
| a21oi_1 | four | greatest | A2->Y | -39.21 / -40.07 / -40.06 | +37.35 / +37.17 / +37.17 |
| a21oi_1 | four | greatest | B1->Y[!A1&!A2] | -19.06 / -19.64 / -19.63 | +13.85 / +13.51 / +13.52 |
| a21oi_1 | four | greatest | B1->Y[!A1&A2] | -24.06 / -24.78 / -24.76 | +14.05 / +13.71 / +13.73 |
| a21oi_1 | four | greatest | B1->Y[A1&!A2] | -31.38 / -32.10 / -32.09 | +13.91 / +13.56 / +13.56 |
| nor3_2 | vth | least | A->Y | -4.44 / -3.67 / -3.67 | +3.97 / +3.76 / +3.76 |
| nor3_2 | vth | least | B->Y | -3.93 / -3.31 / -3.31 | +3.76 / +3.61 / +3.61 |
| nor3_2 | vth | least | C->Y | -2.61 / -2.29 / -2.29 | +3.29 / +3.38 / +3.38 |
| nor3_2 | vth | greatest | A->Y | +14.66 / +13.98 / +13.98 | -16.19 / -16.28 / -16.28 |
| nor3_2 | vth | greatest | B->Y | +13.12 / +12.61 / +12.61 | -15.58 / -15.76 / -15.76 |
| nor3_2 | vth | greatest | C->Y | +10.27 / +9.67 / +9.67 | -14.60 / -14.60 / -14.61 |
| nor3_2 | length | least | A->Y | -0.52 / +0.00 / +0.00 | -0.33 / +0.00 / +0.00 |
| nor3_2 | length | least | B->Y | -0.41 / +0.00 / +0.00 | -0.22 / +0.00 / +0.00 |
| nor3_2 | length | least | C->Y | -0.09 / +0.00 / +0.00 | -0.11 / +0.00 / +0.00 |
| nor3_2 | length | greatest | A->Y | +2.74 / +3.13 / +3.13 | -3.94 / -3.52 / -3.52 |
| nor3_2 | length | greatest | B->Y | +2.55 / +2.87 / +2.87 | -3.73 / -3.48 / -3.48 |
| nor3_2 | length | greatest | C->Y | +1.57 / +1.55 / +1.55 | -3.40 / -3.30 / -3.30 |
| nor3_2 | vth_states | least | A->Y | -1.73 / -1.13 / -1.13 | +1.00 / +1.19 / +1.19 |
| nor3_2 | vth_states | least | B->Y | -1.50 / -1.02 / -1.02 | +1.01 / +1.14 / +1.15 |
| nor3_2 | vth_states | least | C->Y | -0.87 / -0.71 / -0.71 | +0.95 / +1.06 / +1.06 |
| nor3_2 | vth_states | greatest | A->Y | +14.66 / +13.98 / +13.98 | -16.19 / -16.28 / -16.28 |
| nor3_2 | vth_states | greatest | B->Y | +13.12 / +12.61 / +12.61 | -15.58 / -15.76 / -15.76 |
| nor3_2 | vth_states | greatest | C->Y | +10.27 / +9.67 / +9.67 | -14.60 / -14.60 / -14.61 |
| nor3_2 | length_states | least | A->Y | +0.81 / +1.24 / +1.24 | -1.89 / -1.43 / -1.43 |
| nor3_2 | length_states | least | B->Y | +0.79 / +1.14 / +1.14 | -1.72 / -1.41 / -1.42 |
| nor3_2 | length_states | least | C->Y | +0.56 / +0.58 / +0.58 | -1.47 / -1.34 / -1.34 |
| nor3_2 | length_states | greatest | A->Y | +2.74 / +3.13 / +3.13 | -3.94 / -3.52 / -3.52 |
| nor3_2 | length_states | greatest | B->Y | +2.55 / +2.87 / +2.87 | -3.73 / -3.48 / -3.48 |
| nor3_2 | length_states | greatest | C->Y | +1.57 / +1.55 / +1.55 | -3.40 / -3.30 / -3.30 |
| nor3_2 | four | least | A->Y | +0.05 / +0.53 / +0.53 | -0.62 / -0.52 / -0.52 |
| nor3_2 | four | least | B->Y | +0.15 / +0.52 / +0.51 | -0.63 / -0.60 / -0.60 |
| nor3_2 | four | least | C->Y | +0.05 / +0.27 / +0.27 | -0.62 / -0.53 / -0.53 |
| nor3_2 | four | greatest | A->Y | +16.10 / +16.54 / +16.54 | -18.80 / -19.06 / -19.06 |
| nor3_2 | four | greatest | B->Y | +14.15 / +14.56 / +14.56 | -18.14 / -18.32 / -18.32 |
| nor3_2 | four | greatest | C->Y | +8.57 / +8.23 / +8.23 | -17.27 / -17.30 / -17.30 |
| mux2i_1 | vth | least | A0->Y[!A1&!S] | -1.45 / -1.12 / -1.12 | +2.16 / +1.96 / +1.96 |
| mux2i_1 | vth | least | A0->Y[A1&!S] | -2.33 / -1.87 / -1.87 | +1.52 / +1.40 / +1.38 |
| mux2i_1 | vth | least | A1->Y[!A0&S] | -1.50 / -1.15 / -1.15 | +2.41 / +2.18 / +2.18 |
| mux2i_1 | vth | least | A1->Y[A0&S] | -2.33 / -1.90 / -1.90 | +1.53 / +1.41 / +1.42 |
| mux2i_1 | vth | least | S->Y[!A0&A1] | -2.74 / -2.05 / -2.05 | +2.46 / +2.30 / +2.30 |
| mux2i_1 | vth | least | S->Y[A0&!A1] | -1.36 / -0.90 / -0.90 | +0.81 / +1.45 / +1.45 |
| mux2i_1 | vth | greatest | A0->Y[!A1&!S] | -21.63 / -22.28 / -22.29 | +25.52 / +25.38 / +25.38 |
| mux2i_1 | vth | greatest | A0->Y[A1&!S] | -36.08 / -36.80 / -36.79 | +17.85 / +17.61 / +17.60 |
| mux2i_1 | vth | greatest | A1->Y[!A0&S] | -22.56 / -23.21 / -23.21 | +29.11 / +28.81 / +28.81 |
| mux2i_1 | vth | greatest | A1->Y[A0&S] | -36.89 / -37.64 / -37.63 | +17.91 / +17.74 / +17.72 |
| mux2i_1 | vth | greatest | S->Y[!A0&A1] | -41.49 / -42.43 / -42.43 | +29.65 / +29.28 / +29.28 |
| mux2i_1 | vth | greatest | S->Y[A0&!A1] | -24.34 / -26.09 / -26.08 | +12.00 / +10.12 / +10.12 |
| mux2i_1 | length | least | A0->Y[!A1&!S] | +2.97 / +2.97 / +2.97 | -4.46 / -4.50 / -4.50 |
| mux2i_1 | length | least | A0->Y[A1&!S] | +2.50 / +2.54 / +2.54 | -3.74 / -3.69 / -3.69 |
| mux2i_1 | length | least | A1->Y[!A0&S] | +3.10 / +3.15 / +3.15 | -4.87 / -5.03 / -5.03 |
| mux2i_1 | length | least | A1->Y[A0&S] | +2.63 / +2.70 / +2.70 | -3.80 / -3.76 / -3.76 |
| mux2i_1 | length | least | S->Y[!A0&A1] | +3.12 / +3.50 / +3.50 | -4.53 / -4.59 / -4.59 |
| mux2i_1 | length | least | S->Y[A0&!A1] | -0.52 / -0.49 / -0.49 | -2.55 / -2.81 / -2.81 |
| mux2i_1 | length | greatest | A0->Y[!A1&!S] | -0.26 / +0.00 / +0.00 | +0.17 / +0.00 / +0.00 |
| mux2i_1 | length | greatest | A0->Y[A1&!S] | -0.34 / +0.00 / +0.00 | +0.08 / +0.00 / +0.00 |
| mux2i_1 | length | greatest | A1->Y[!A0&S] | -0.27 / +0.00 / +0.00 | +0.20 / +0.00 / +0.00 |
| mux2i_1 | length | greatest | A1->Y[A0&S] | -0.31 / +0.00 / +0.00 | +0.07 / +0.00 / +0.00 |
| mux2i_1 | length | greatest | S->Y[!A0&A1] | -0.54 / +0.00 / +0.00 | +0.11 / +0.00 / +0.00 |
| mux2i_1 | length | greatest | S->Y[A0&!A1] | -0.32 / +0.00 / +0.00 | -0.60 / +0.00 / +0.00 |
| mux2i_1 | vth_states | least | A0->Y[!A1&!S] | -0.51 / -0.23 / -0.23 | +0.58 / +0.41 / +0.41 |
| mux2i_1 | vth_states | least | A0->Y[A1&!S] | -0.75 / -0.39 / -0.39 | +0.38 / +0.29 / +0.29 |
| mux2i_1 | vth_states | least | A1->Y[!A0&S] | -0.52 / -0.24 / -0.24 | +0.66 / +0.45 / +0.45 |
| mux2i_1 | vth_states | least | A1->Y[A0&S] | -0.73 / -0.39 / -0.39 | +0.37 / +0.29 / +0.29 |
| mux2i_1 | vth_states | least | S->Y[!A0&A1] | -0.99 / -0.43 / -0.43 | +0.60 / +0.48 / +0.48 |
| mux2i_1 | vth_states | least | S->Y[A0&!A1] | -0.53 / -0.18 / -0.18 | -0.30 / +0.30 / +0.30 |
| mux2i_1 | vth_states | greatest | A0->Y[!A1&!S] | -21.63 / -22.28 / -22.29 | +25.52 / +25.38 / +25.38 |
| mux2i_1 | vth_states | greatest | A0->Y[A1&!S] | -36.08 / -36.80 / -36.79 | +17.85 / +17.61 / +17.60 |
| mux2i_1 | vth_states | greatest | A1->Y[!A0&S] | -22.56 / -23.21 / -23.21 | +29.11 / +28.81 / +28.81 |
| mux2i_1 | vth_states | greatest | A1->Y[A0&S] | -36.89 / -37.64 / -37.63 | +17.91 / +17.74 / +17.72 |
| mux2i_1 | vth_states | greatest | S->Y[!A0&A1] | -41.49 / -42.43 / -42.43 | +29.65 / +29.28 / +29.28 |
| mux2i_1 | vth_states | greatest | S->Y[A0&!A1] | -24.34 / -26.09 / -26.08 | +12.00 / +10.12 / +10.12 |
| mux2i_1 | length_states | least | A0->Y[!A1&!S] | +1.85 / +1.87 / +1.87 | -2.86 / -2.85 / -2.86 |
| mux2i_1 | length_states | least | A0->Y[A1&!S] | +1.49 / +1.55 / +1.54 | -2.45 / -2.35 / -2.36 |
| mux2i_1 | length_states | least | A1->Y[!A0&S] | +1.92 / +1.99 / +1.99 | -3.12 / -3.20 / -3.20 |
| mux2i_1 | length_states | least | A1->Y[A0&S] | +1.58 / +1.65 / +1.65 | -2.50 / -2.40 / -2.39 |
| mux2i_1 | length_states | least | S->Y[!A0&A1] | +1.80 / +2.16 / +2.16 | -2.98 / -2.98 / -2.98 |
| mux2i_1 | length_states | least | S->Y[A0&!A1] | -0.49 / -0.41 / -0.41 | -1.94 / -1.92 / -1.92 |
| mux2i_1 | length_states | greatest | A0->Y[!A1&!S] | -0.26 / +0.00 / +0.00 | +0.17 / +0.00 / +0.00 |
| mux2i_1 | length_states | greatest | A0->Y[A1&!S] | -0.34 / +0.00 / +0.00 | +0.08 / +0.00 / +0.00 |
| mux2i_1 | length_states | greatest | A1->Y[!A0&S] | -0.27 / +0.00 / +0.00 | +0.20 / +0.00 / +0.00 |
| mux2i_1 | length_states | greatest | A1->Y[A0&S] | -0.31 / +0.00 / +0.00 | +0.07 / +0.00 / +0.00 |
| mux2i_1 | length_states | greatest | S->Y[!A0&A1] | -0.54 / +0.00 / +0.00 | +0.11 / +0.00 / +0.00 |
| mux2i_1 | length_states | greatest | S->Y[A0&!A1] | -0.32 / +0.00 / +0.00 | -0.60 / +0.00 / +0.00 |
| mux2i_1 | four | least | A0->Y[!A1&!S] | +0.80 / +1.06 / +1.05 | -0.54 / -0.70 / -0.70 |
| mux2i_1 | four | least | A0->Y[A1&!S] | -0.83 / -0.50 / -0.50 | -0.62 / -0.71 / -0.73 |
| mux2i_1 | four | least | A1->Y[!A0&S] | +0.91 / +1.18 / +1.19 | -0.55 / -0.78 / -0.78 |
| mux2i_1 | four | least | A1->Y[A0&S] | -0.70 / -0.37 / -0.37 | -0.64 / -0.73 / -0.73 |
| mux2i_1 | four | least | S->Y[!A0&A1] | -0.38 / +0.09 / +0.09 | +0.26 / +0.03 / +0.03 |
| mux2i_1 | four | least | S->Y[A0&!A1] | -1.91 / -1.58 / -1.58 | +0.35 / +0.39 / +0.39 |
| mux2i_1 | four | greatest | A0->Y[!A1&!S] | -21.04 / -21.74 / -21.73 | +23.97 / +23.88 / +23.87 |
| mux2i_1 | four | greatest | A0->Y[A1&!S] | -34.08 / -34.79 / -34.79 | +17.02 / +16.58 / +16.57 |
| mux2i_1 | four | greatest | A1->Y[!A0&S] | -22.00 / -22.69 / -22.68 | +27.04 / +27.17 / +27.17 |
| mux2i_1 | four | greatest | A1->Y[A0&S] | -34.92 / -35.66 / -35.66 | +17.13 / +16.70 / +16.69 |
| mux2i_1 | four | greatest | S->Y[!A0&A1] | -39.90 / -40.77 / -40.76 | +27.96 / +27.58 / +27.58 |
| mux2i_1 | four | greatest | S->Y[A0&!A1] | -22.33 / -24.52 / -24.52 | +11.57 / +9.31 / +9.32 |
| o2bb2ai_2 | vth | least | A1_N->Y[A2_N&!B1&B2] | -1.32 / -0.60 / -0.60 | -0.34 / +0.06 / +0.06 |
| o2bb2ai_2 | vth | least | A1_N->Y[A2_N&B1&!B2] | -1.38 / -0.62 / -0.62 | -0.75 / -0.19 / -0.19 |
| o2bb2ai_2 | vth | least | A1_N->Y[A2_N&B1&B2] | -1.36 / -0.60 / -0.60 | -0.29 / +0.15 / +0.15 |
| o2bb2ai_2 | vth | least | A2_N->Y[A1_N&!B1&B2] | -1.03 / -0.42 / -0.43 | -0.50 / -0.12 / -0.12 |
| o2bb2ai_2 | vth | least | A2_N->Y[A1_N&B1&!B2] | -1.06 / -0.45 / -0.45 | -0.76 / -0.38 / -0.38 |
| o2bb2ai_2 | vth | least | A2_N->Y[A1_N&B1&B2] | -1.04 / -0.43 / -0.43 | -0.41 / -0.03 / -0.03 |
| o2bb2ai_2 | vth | least | B1->Y[!A1_N&!A2_N&!B2] | +1.13 / +1.45 / +1.45 | -1.14 / -1.16 / -1.15 |
| o2bb2ai_2 | vth | least | B1->Y[!A1_N&A2_N&!B2] | +1.14 / +1.43 / +1.43 | -1.19 / -1.17 / -1.18 |
| o2bb2ai_2 | vth | least | B1->Y[A1_N&!A2_N&!B2] | +1.14 / +1.43 / +1.43 | -1.19 / -1.17 / -1.18 |
| o2bb2ai_2 | vth | least | B2->Y[!A1_N&!A2_N&!B1] | +1.06 / +1.25 / +1.25 | -0.93 / -0.89 / -0.90 |
| o2bb2ai_2 | vth | least | B2->Y[!A1_N&A2_N&!B1] | +1.02 / +1.23 / +1.23 | -0.95 / -0.90 / -0.90 |
| o2bb2ai_2 | vth | least | B2->Y[A1_N&!A2_N&!B1] | +1.02 / +1.23 / +1.23 | -0.95 / -0.90 / -0.90 |
| o2bb2ai_2 | vth | greatest | A1_N->Y[A2_N&!B1&B2] | +6.73 / +5.65 / +5.65 | -6.09 / -7.35 / -7.35 |
| o2bb2ai_2 | vth | greatest | A1_N->Y[A2_N&B1&!B2] | +8.37 / +7.15 / +7.16 | +0.22 / -1.62 / -1.62 |
| o2bb2ai_2 | vth | greatest | A1_N->Y[A2_N&B1&B2] | +6.87 / +5.81 / +5.81 | -8.22 / -9.27 / -9.27 |
| o2bb2ai_2 | vth | greatest | A2_N->Y[A1_N&!B1&B2] | +4.54 / +3.27 / +3.27 | -2.58 / -3.49 / -3.49 |
| o2bb2ai_2 | vth | greatest | A2_N->Y[A1_N&B1&!B2] | +6.14 / +4.78 / +4.79 | +3.77 / +2.35 / +2.35 |
| o2bb2ai_2 | vth | greatest | A2_N->Y[A1_N&B1&B2] | +4.67 / +3.42 / +3.42 | -4.70 / -5.38 / -5.37 |
| o2bb2ai_2 | vth | greatest | B1->Y[!A1_N&!A2_N&!B2] | -36.55 / -37.14 / -37.13 | +22.13 / +21.65 / +21.65 |
| o2bb2ai_2 | vth | greatest | B1->Y[!A1_N&A2_N&!B2] | -36.32 / -36.95 / -36.94 | +22.19 / +21.75 / +21.75 |
| o2bb2ai_2 | vth | greatest | B1->Y[A1_N&!A2_N&!B2] | -36.32 / -36.95 / -36.94 | +22.19 / +21.75 / +21.75 |
| o2bb2ai_2 | vth | greatest | B2->Y[!A1_N&!A2_N&!B1] | -30.51 / -31.19 / -31.18 | +16.22 / +15.69 / +15.68 |
| o2bb2ai_2 | vth | greatest | B2->Y[!A1_N&A2_N&!B1] | -30.32 / -31.00 / -30.99 | +16.37 / +15.86 / +15.85 |
| o2bb2ai_2 | vth | greatest | B2->Y[A1_N&!A2_N&!B1] | -30.32 / -31.00 / -30.99 | +16.37 / +15.86 / +15.85 |
| o2bb2ai_2 | length | least | A1_N->Y[A2_N&!B1&B2] | -2.93 / -2.64 / -2.64 | -1.01 / -1.29 / -1.29 |
| o2bb2ai_2 | length | least | A1_N->Y[A2_N&B1&!B2] | -2.96 / -2.69 / -2.69 | -1.76 / -1.92 / -1.93 |
| o2bb2ai_2 | length | least | A1_N->Y[A2_N&B1&B2] | -2.90 / -2.61 / -2.61 | -1.00 / -1.26 / -1.26 |
| o2bb2ai_2 | length | least | A2_N->Y[A1_N&!B1&B2] | -3.01 / -2.74 / -2.74 | -0.85 / -0.89 / -0.89 |
| o2bb2ai_2 | length | least | A2_N->Y[A1_N&B1&!B2] | -3.07 / -2.79 / -2.79 | -1.42 / -1.52 / -1.53 |
| o2bb2ai_2 | length | least | A2_N->Y[A1_N&B1&B2] | -2.99 / -2.71 / -2.71 | -0.82 / -0.83 / -0.83 |
| o2bb2ai_2 | length | least | B1->Y[!A1_N&!A2_N&!B2] | +4.75 / +5.04 / +5.04 | -4.10 / -4.02 / -4.02 |
| o2bb2ai_2 | length | least | B1->Y[!A1_N&A2_N&!B2] | +4.80 / +5.09 / +5.09 | -4.29 / -4.19 / -4.20 |
| o2bb2ai_2 | length | least | B1->Y[A1_N&!A2_N&!B2] | +4.80 / +5.09 / +5.09 | -4.29 / -4.19 / -4.20 |
| o2bb2ai_2 | length | least | B2->Y[!A1_N&!A2_N&!B1] | +3.81 / +3.81 / +3.80 | -3.28 / -3.26 / -3.27 |
| o2bb2ai_2 | length | least | B2->Y[!A1_N&A2_N&!B1] | +3.82 / +3.85 / +3.85 | -3.41 / -3.41 / -3.41 |
| o2bb2ai_2 | length | least | B2->Y[A1_N&!A2_N&!B1] | +3.82 / +3.85 / +3.85 | -3.41 / -3.41 / -3.41 |
| o2bb2ai_2 | length | greatest | A1_N->Y[A2_N&!B1&B2] | -0.80 / +0.00 / +0.00 | -0.40 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | A1_N->Y[A2_N&B1&!B2] | -0.82 / +0.00 / +0.00 | -0.57 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | A1_N->Y[A2_N&B1&B2] | -0.83 / +0.00 / +0.00 | -0.44 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | A2_N->Y[A1_N&!B1&B2] | -0.65 / +0.00 / +0.00 | -0.40 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | A2_N->Y[A1_N&B1&!B2] | -0.65 / +0.00 / +0.00 | -0.41 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | A2_N->Y[A1_N&B1&B2] | -0.66 / +0.00 / +0.00 | -0.40 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | B1->Y[!A1_N&!A2_N&!B2] | -0.40 / +0.00 / +0.00 | +0.05 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | B1->Y[!A1_N&A2_N&!B2] | -0.38 / +0.00 / +0.00 | +0.02 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | B1->Y[A1_N&!A2_N&!B2] | -0.38 / +0.00 / +0.00 | +0.02 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | B2->Y[!A1_N&!A2_N&!B1] | -0.26 / +0.00 / +0.00 | +0.01 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | B2->Y[!A1_N&A2_N&!B1] | -0.30 / +0.00 / +0.00 | +0.00 / +0.00 / +0.00 |
| o2bb2ai_2 | length | greatest | B2->Y[A1_N&!A2_N&!B1] | -0.30 / +0.00 / +0.00 | +0.00 / +0.00 / +0.00 |
| o2bb2ai_2 | vth_states | least | A1_N->Y[A2_N&!B1&B2] | -1.54 / -0.84 / -0.84 | -0.31 / +0.09 / +0.08 |
| o2bb2ai_2 | vth_states | least | A1_N->Y[A2_N&B1&!B2] | -1.61 / -0.88 / -0.88 | -0.83 / -0.27 / -0.26 |
| o2bb2ai_2 | vth_states | least | A1_N->Y[A2_N&B1&B2] | -1.58 / -0.85 / -0.85 | -0.24 / +0.21 / +0.21 |
| o2bb2ai_2 | vth_states | least | A2_N->Y[A1_N&!B1&B2] | -1.19 / -0.60 / -0.60 | -0.54 / -0.17 / -0.17 |
| o2bb2ai_2 | vth_states | least | A2_N->Y[A1_N&B1&!B2] | -1.23 / -0.64 / -0.64 | -0.91 / -0.53 / -0.53 |
| o2bb2ai_2 | vth_states | least | A2_N->Y[A1_N&B1&B2] | -1.20 / -0.61 / -0.61 | -0.41 / -0.04 / -0.05 |
| o2bb2ai_2 | vth_states | least | B1->Y[!A1_N&!A2_N&!B2] | +1.76 / +2.04 / +2.04 | -1.64 / -1.63 / -1.63 |
| o2bb2ai_2 | vth_states | least | B1->Y[!A1_N&A2_N&!B2] | +1.76 / +2.02 / +2.02 | -1.69 / -1.66 / -1.66 |
| o2bb2ai_2 | vth_states | least | B1->Y[A1_N&!A2_N&!B2] | +1.76 / +2.02 / +2.02 | -1.69 / -1.66 / -1.66 |
| o2bb2ai_2 | vth_states | least | B2->Y[!A1_N&!A2_N&!B1] | +1.61 / +1.76 / +1.76 | -1.32 / -1.25 / -1.26 |
| o2bb2ai_2 | vth_states | least | B2->Y[!A1_N&A2_N&!B1] | +1.56 / +1.74 / +1.74 | -1.35 / -1.28 / -1.28 |
| o2bb2ai_2 | vth_states | least | B2->Y[A1_N&!A2_N&!B1] | +1.56 / +1.74 / +1.74 | -1.35 / -1.28 / -1.28 |
| o2bb2ai_2 | vth_states | greatest | A1_N->Y[A2_N&!B1&B2] | +6.73 / +5.65 / +5.65 | -6.09 / -7.35 / -7.35 |
| o2bb2ai_2 | vth_states | greatest | A1_N->Y[A2_N&B1&!B2] | +8.37 / +7.15 / +7.16 | +0.22 / -1.62 / -1.62 |
| o2bb2ai_2 | vth_states | greatest | A1_N->Y[A2_N&B1&B2] | +6.87 / +5.81 / +5.81 | -8.22 / -9.27 / -9.27 |
| o2bb2ai_2 | vth_states | greatest | A2_N->Y[A1_N&!B1&B2] | +4.54 / +3.27 / +3.27 | -2.58 / -3.49 / -3.49 |
| o2bb2ai_2 | vth_states | greatest | A2_N->Y[A1_N&B1&!B2] | +6.14 / +4.78 / +4.79 | +3.77 / +2.35 / +2.35 |
| o2bb2ai_2 | vth_states | greatest | A2_N->Y[A1_N&B1&B2] | +4.67 / +3.42 / +3.42 | -4.70 / -5.38 / -5.37 |
| o2bb2ai_2 | vth_states | greatest | B1->Y[!A1_N&!A2_N&!B2] | -36.55 / -37.14 / -37.13 | +22.13 / +21.65 / +21.65 |
| o2bb2ai_2 | vth_states | greatest | B1->Y[!A1_N&A2_N&!B2] | -36.32 / -36.95 / -36.94 | +22.19 / +21.75 / +21.75 |
| o2bb2ai_2 | vth_states | greatest | B1->Y[A1_N&!A2_N&!B2] | -36.32 / -36.95 / -36.94 | +22.19 / +21.75 / +21.75 |
| o2bb2ai_2 | vth_states | greatest | B2->Y[!A1_N&!A2_N&!B1] | -30.51 / -31.19 / -31.18 | +16.22 / +15.69 / +15.68 |
| o2bb2ai_2 | vth_states | greatest | B2->Y[!A1_N&A2_N&!B1] | -30.32 / -31.00 / -30.99 | +16.37 / +15.86 / +15.85 |
| o2bb2ai_2 | vth_states | greatest | B2->Y[A1_N&!A2_N&!B1] | -30.32 / -31.00 / -30.99 | +16.37 / +15.86 / +15.85 |
| o2bb2ai_2 | length_states | least | A1_N->Y[A2_N&!B1&B2] | -2.81 / -2.51 / -2.51 | -0.97 / -1.22 / -1.22 |
| o2bb2ai_2 | length_states | least | A1_N->Y[A2_N&B1&!B2] | -2.84 / -2.56 / -2.56 | -1.69 / -1.81 / -1.81 |
| o2bb2ai_2 | length_states | least | A1_N->Y[A2_N&B1&B2] | -2.79 / -2.48 / -2.48 | -0.97 / -1.19 / -1.19 |
| o2bb2ai_2 | length_states | least | A2_N->Y[A1_N&!B1&B2] | -2.88 / -2.59 / -2.59 | -0.82 / -0.83 / -0.83 |
| o2bb2ai_2 | length_states | least | A2_N->Y[A1_N&B1&!B2] | -2.93 / -2.64 / -2.64 | -1.36 / -1.42 / -1.42 |
| o2bb2ai_2 | length_states | least | A2_N->Y[A1_N&B1&B2] | -2.86 / -2.56 / -2.56 | -0.79 / -0.77 / -0.78 |
| o2bb2ai_2 | length_states | least | B1->Y[!A1_N&!A2_N&!B2] | +4.43 / +4.70 / +4.70 | -3.85 / -3.76 / -3.76 |
| o2bb2ai_2 | length_states | least | B1->Y[!A1_N&A2_N&!B2] | +4.47 / +4.75 / +4.75 | -4.03 / -3.92 / -3.93 |
| o2bb2ai_2 | length_states | least | B1->Y[A1_N&!A2_N&!B2] | +4.47 / +4.75 / +4.75 | -4.03 / -3.92 / -3.93 |
| o2bb2ai_2 | length_states | least | B2->Y[!A1_N&!A2_N&!B1] | +3.56 / +3.55 / +3.55 | -3.07 / -3.05 / -3.05 |
| o2bb2ai_2 | length_states | least | B2->Y[!A1_N&A2_N&!B1] | +3.56 / +3.60 / +3.59 | -3.20 / -3.19 / -3.19 |
| o2bb2ai_2 | length_states | least | B2->Y[A1_N&!A2_N&!B1] | +3.56 / +3.60 / +3.59 | -3.20 / -3.19 / -3.19 |
| o2bb2ai_2 | length_states | greatest | A1_N->Y[A2_N&!B1&B2] | -0.80 / +0.00 / +0.00 | -0.40 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | A1_N->Y[A2_N&B1&!B2] | -0.82 / +0.00 / +0.00 | -0.57 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | A1_N->Y[A2_N&B1&B2] | -0.83 / +0.00 / +0.00 | -0.44 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | A2_N->Y[A1_N&!B1&B2] | -0.65 / +0.00 / +0.00 | -0.40 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | A2_N->Y[A1_N&B1&!B2] | -0.65 / +0.00 / +0.00 | -0.41 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | A2_N->Y[A1_N&B1&B2] | -0.66 / +0.00 / +0.00 | -0.40 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | B1->Y[!A1_N&!A2_N&!B2] | -0.40 / +0.00 / +0.00 | +0.05 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | B1->Y[!A1_N&A2_N&!B2] | -0.38 / +0.00 / +0.00 | +0.02 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | B1->Y[A1_N&!A2_N&!B2] | -0.38 / +0.00 / +0.00 | +0.02 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | B2->Y[!A1_N&!A2_N&!B1] | -0.26 / +0.00 / +0.00 | +0.01 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | B2->Y[!A1_N&A2_N&!B1] | -0.30 / +0.00 / +0.00 | +0.00 / +0.00 / +0.00 |
| o2bb2ai_2 | length_states | greatest | B2->Y[A1_N&!A2_N&!B1] | -0.30 / +0.00 / +0.00 | +0.00 / +0.00 / +0.00 |
| o2bb2ai_2 | four | least | A1_N->Y[A2_N&!B1&B2] | -1.54 / -1.00 / -1.00 | -1.04 / -0.81 / -0.81 |
| o2bb2ai_2 | four | least | A1_N->Y[A2_N&B1&!B2] | -1.63 / -1.11 / -1.11 | -1.68 / -1.48 / -1.48 |
| o2bb2ai_2 | four | least | A1_N->Y[A2_N&B1&B2] | -1.50 / -0.96 / -0.96 | -1.23 / -0.93 / -0.93 |
| o2bb2ai_2 | four | least | A2_N->Y[A1_N&!B1&B2] | -1.98 / -1.56 / -1.56 | -0.62 / -0.45 / -0.44 |
| o2bb2ai_2 | four | least | A2_N->Y[A1_N&B1&!B2] | -2.08 / -1.66 / -1.67 | -1.05 / -1.10 / -1.11 |
| o2bb2ai_2 | four | least | A2_N->Y[A1_N&B1&B2] | -1.95 / -1.53 / -1.52 | -0.75 / -0.55 / -0.55 |
| o2bb2ai_2 | four | least | B1->Y[!A1_N&!A2_N&!B2] | +2.73 / +2.99 / +2.99 | -1.86 / -1.94 / -1.94 |
| o2bb2ai_2 | four | least | B1->Y[!A1_N&A2_N&!B2] | +2.81 / +3.08 / +3.08 | -2.02 / -2.08 / -2.08 |
| o2bb2ai_2 | four | least | B1->Y[A1_N&!A2_N&!B2] | +2.81 / +3.08 / +3.08 | -2.02 / -2.08 / -2.08 |
| o2bb2ai_2 | four | least | B2->Y[!A1_N&!A2_N&!B1] | +1.98 / +2.17 / +2.17 | -1.19 / -1.33 / -1.33 |
| o2bb2ai_2 | four | least | B2->Y[!A1_N&A2_N&!B1] | +2.01 / +2.26 / +2.26 | -1.29 / -1.44 / -1.45 |
| o2bb2ai_2 | four | least | B2->Y[A1_N&!A2_N&!B1] | +2.01 / +2.26 / +2.26 | -1.29 / -1.44 / -1.45 |
| o2bb2ai_2 | four | greatest | A1_N->Y[A2_N&!B1&B2] | +6.82 / +5.72 / +5.72 | -5.47 / -6.99 / -6.99 |
| o2bb2ai_2 | four | greatest | A1_N->Y[A2_N&B1&!B2] | +8.45 / +7.25 / +7.26 | +0.57 / -1.54 / -1.54 |
| o2bb2ai_2 | four | greatest | A1_N->Y[A2_N&B1&B2] | +6.93 / +5.84 / +5.85 | -7.27 / -8.73 / -8.73 |
| o2bb2ai_2 | four | greatest | A2_N->Y[A1_N&!B1&B2] | +5.00 / +3.56 / +3.56 | -2.55 / -3.68 / -3.67 |
| o2bb2ai_2 | four | greatest | A2_N->Y[A1_N&B1&!B2] | +6.62 / +5.10 / +5.11 | +3.59 / +1.88 / +1.89 |
| o2bb2ai_2 | four | greatest | A2_N->Y[A1_N&B1&B2] | +5.10 / +3.68 / +3.68 | -4.45 / -5.39 / -5.39 |
| o2bb2ai_2 | four | greatest | B1->Y[!A1_N&!A2_N&!B2] | -35.06 / -35.57 / -35.57 | +20.51 / +20.05 / +20.06 |
| o2bb2ai_2 | four | greatest | B1->Y[!A1_N&A2_N&!B2] | -34.89 / -35.44 / -35.44 | +20.71 / +20.20 / +20.20 |
| o2bb2ai_2 | four | greatest | B1->Y[A1_N&!A2_N&!B2] | -34.89 / -35.44 / -35.44 | +20.71 / +20.20 / +20.20 |
| o2bb2ai_2 | four | greatest | B2->Y[!A1_N&!A2_N&!B1] | -28.74 / -29.48 / -29.47 | +14.97 / +14.41 / +14.41 |
| o2bb2ai_2 | four | greatest | B2->Y[!A1_N&A2_N&!B1] | -28.63 / -29.35 / -29.34 | +15.17 / +14.62 / +14.62 |
| o2bb2ai_2 | four | greatest | B2->Y[A1_N&!A2_N&!B1] | -28.63 / -29.35 / -29.34 | +15.17 / +14.62 / +14.62 |
| inv_8 | vth | least | A->Y | +0.85 / +0.99 / +0.99 | -1.10 / -1.05 / -1.05 |
| inv_8 | vth | greatest | A->Y | -12.98 / -13.44 / -13.44 | +12.32 / +12.43 / +12.43 |
| inv_8 | length | least | A->Y | +2.20 / +2.30 / +2.30 | -2.72 / -2.66 / -2.66 |
| inv_8 | length | greatest | A->Y | -0.15 / +0.00 / +0.00 | -0.06 / +0.00 / +0.00 |
| inv_8 | vth_states | least | A->Y | +0.42 / +0.56 / +0.56 | -0.65 / -0.60 / -0.59 |
| inv_8 | vth_states | greatest | A->Y | -12.98 / -13.44 / -13.44 | +12.32 / +12.43 / +12.43 |
| inv_8 | length_states | least | A->Y | +1.57 / +1.66 / +1.66 | -2.03 / -1.96 / -1.95 |
| inv_8 | length_states | greatest | A->Y | -0.15 / +0.00 / +0.00 | -0.06 / +0.00 / +0.00 |
| inv_8 | four | least | A->Y | +0.94 / +1.19 / +1.19 | -1.30 / -1.27 / -1.27 |
| inv_8 | four | greatest | A->Y | -12.65 / -13.10 / -13.10 | +12.06 / +12.00 / +12.00 |
| nand2_1 | vth | least | A->Y | +1.11 / +1.32 / +1.34 | -1.56 / -1.51 / -1.52 |
| nand2_1 | vth | least | B->Y | +1.41 / +1.63 / +1.63 | -1.82 / -1.77 / -1.76 |
| nand2_1 | vth | greatest | A->Y | -16.19 / -16.70 / -16.67 | +13.18 / +12.77 / +12.76 |
| nand2_1 | vth | greatest | B->Y | -19.47 / -20.00 / -19.96 | +14.77 / +14.41 / +14.42 |
| nand2_1 | length | least | A->Y | +2.66 / +2.65 / +2.68 | -4.02 / -3.90 / -3.88 |
| nand2_1 | length | least | B->Y | +2.45 / +2.38 / +2.38 | -3.53 / -3.50 / -3.50 |
| nand2_1 | length | greatest | A->Y | -0.30 / +0.00 / +0.00 | +0.01 / +0.00 / +0.00 |
| nand2_1 | length | greatest | B->Y | -0.32 / +0.00 / +0.00 | +0.00 / +0.00 / +0.00 |
| nand2_1 | vth_states | least | A->Y | +0.55 / +0.80 / +0.82 | -0.94 / -0.92 / -0.93 |
| nand2_1 | vth_states | least | B->Y | +0.73 / +0.99 / +0.99 | -1.10 / -1.07 / -1.06 |
| nand2_1 | vth_states | greatest | A->Y | -16.19 / -16.70 / -16.67 | +13.18 / +12.77 / +12.76 |
| nand2_1 | vth_states | greatest | B->Y | -19.47 / -20.00 / -19.96 | +14.77 / +14.41 / +14.42 |
| nand2_1 | length_states | least | A->Y | +1.91 / +1.90 / +1.92 | -3.02 / -2.85 / -2.84 |
| nand2_1 | length_states | least | B->Y | +1.74 / +1.66 / +1.66 | -2.69 / -2.61 / -2.60 |
| nand2_1 | length_states | greatest | A->Y | -0.30 / +0.00 / +0.00 | +0.01 / +0.00 / +0.00 |
| nand2_1 | length_states | greatest | B->Y | -0.32 / +0.00 / +0.00 | +0.00 / +0.00 / +0.00 |
| nand2_1 | four | least | A->Y | +1.33 / +1.52 / +1.54 | -2.07 / -2.05 / -2.05 |
| nand2_1 | four | least | B->Y | +0.91 / +1.09 / +1.09 | -1.24 / -1.31 / -1.30 |
| nand2_1 | four | greatest | A->Y | -15.85 / -16.38 / -16.35 | +12.99 / +12.39 / +12.39 |
| nand2_1 | four | greatest | B->Y | -18.75 / -19.24 / -19.21 | +14.45 / +13.91 / +13.92 |
| buf_1 | vth | least | A->X | -0.77 / -0.09 / -0.09 | -0.45 / -0.06 / -0.06 |
| buf_1 | vth | greatest | A->X | -0.86 / -2.00 / -1.90 | -3.06 / -3.61 / -3.61 |
| buf_1 | length | least | A->X | -1.57 / -1.25 / -1.23 | -0.85 / -0.90 / -0.90 |
| buf_1 | length | greatest | A->X | -0.76 / +0.00 / +0.00 | -0.42 / +0.00 / +0.00 |
| buf_1 | vth_states | least | A->X | -0.77 / -0.11 / -0.11 | -0.46 / -0.08 / -0.08 |
| buf_1 | vth_states | greatest | A->X | -0.86 / -2.00 / -1.90 | -3.06 / -3.61 / -3.61 |
| buf_1 | length_states | least | A->X | -1.57 / -1.25 / -1.23 | -0.85 / -0.90 / -0.90 |
| buf_1 | length_states | greatest | A->X | -0.76 / +0.00 / +0.00 | -0.42 / +0.00 / +0.00 |
| buf_1 | four | least | A->X | -0.67 / -0.16 / -0.16 | -0.91 / -0.73 / -0.71 |
| buf_1 | four | greatest | A->X | -0.53 / -2.07 / -1.98 | -2.85 / -3.90 / -3.89 |

The paper's own least-leakage points for its inverter (section 4.4), a comparison and not a gate: (ΔVthP, ΔVthN) = (0.003, 0.003) V and (LP, LN) = (0.995, 1.01). ucurve's least points on the same planes:

| cell | threshold plane (ΔVthP, ΔVthN) V | length plane (LP1/LP0, LN1/LN0) |
|---|---|---|
| xor2_1 | (-0.0157, +0.0230) | (1.0400, 0.8800) |
| a21oi_1 | (-0.0168, +0.0276) | (1.0375, 0.8800) |
| nor3_2 | (-0.0230, +0.0596) | (1.0000, 1.0000) |
| mux2i_1 | (-0.0122, +0.0178) | (1.0428, 0.8800) |
| o2bb2ai_2 | (+0.0096, -0.0102) | (1.0571, 0.8800) |
| inv_8 | (+0.0233, -0.0190) | (1.0710, 0.8800) |
| nand2_1 | (+0.0207, -0.0174) | (1.0679, 0.8800) |
| buf_1 | (+0.0105, -0.0110) | (1.0762, 0.8800) |

## The leaky corner of the user's chain ("An Approach for Reducing Leakage Current Variation due to Manufacturing Variability", section 4.4, for the path)
The chain: inv_8 A -> a21oi_1 A1 (A2=1, B1=0) -> nor3_2 A (B=0, C=0) -> mux2i_1 S (A0=1, A1=0) -> xor2_1 A (B=0) -> o2bb2ai_2 A1_N (A2_N=1, B1=1, B2=0). One shift for the whole path: on the shifts where the chain's path delay (the mean of the rising and falling input edge) keeps its nominal value, the least and the greatest of the chain's leakage (the mean over the input held at 0 and at 1 of the six cells' leakage, each cell in its state), by Lagrange multipliers with the domain's bounds (KKT), against a dense sampling (tolerance 0.001 ln). Run: `ucurve run`, commit cef8c13, 2026-12-20 05:23 UTC; ngspice, OpenSTA and the Liberty corners in the same run.

Path delay surfaces (Td1 - Td0 or ln(Td1/Td0) by equation (1), least squares on 625 shifts, the response chosen by cross-validation on those shifts, 5 folds), judged at 40 shifts between the levels (the unseen shifts and the first 20 interior shifts) against the independent ngspice chain (limit 5 % or 2 ps):

| edge | nominal ns | response (cv worst/limit; the other's) | adj R^2 | worst on its points ps | worst between the levels ps (rel) | worst/limit | verdict |
|---|---|---|---|---|---|---|---|
| rise | 0.6536 | ln_ratio (0.42; difference 1.39) | 0.9990 | 20.36 | 14.92 (1.65 %) | 0.33 | met |
| fall | 0.8030 | ln_ratio (0.39; difference 1.72) | 0.9991 | 28.16 | 15.72 (1.57 %) | 0.31 | met |
| mean | 0.7283 | ln_ratio (0.40; difference 1.57) | 0.9991 | 23.68 | 16.65 (1.61 %) | 0.32 | met |

| sense | shift (sigma) dvth_p, dvth_n, dl_p, dl_n | dVthP mV | dVthN mV | dLP nm | dLN nm | surfaces ln(L/L0) (ratio) | sampling | path delay rise/fall ns: surfaces / product ngspice / independent ngspice / OpenSTA | leakage ln(L/L0): product / independent ngspice | reported |
|---|---|---|---|---|---|---|---|---|---|---|
| least | +0.182, +0.406, +0.000, -3.000 | +23.54 | +36.82 | +0.000 | -18.000 | -0.3067 (0.736) | -0.2880 | rise 0.6460 / 0.6472 / 0.6472 / 0.6717; fall 0.8040 / 0.8044 / 0.8044 / 0.8188 | -0.2964 / -0.2964 | yes |
| greatest | -3.000, +1.616, +0.000, +3.000 | -388.37 | +146.62 | +0.000 | +18.000 | +6.4227 (615.660) | +6.3604 | rise 0.6825 / 0.6701 / 0.6701 / 0.6854; fall 0.7675 / 0.7561 / 0.7561 / 0.7654 | +6.3795 / +6.3794 | yes |

Nominal path delay: surfaces rise 0.6536 ns, fall 0.8030 ns; independent ngspice rise 0.6536 ns, fall 0.8031 ns; OpenSTA on the nominal corner rise 0.6802 ns, fall 0.8177 ns.

The chain's leakage read by OpenSTA (report_power, leakage column, every input held by set_case_analysis) against the sum of the written leakage_power of the states:

| corner, chain input | OpenSTA W | written sum W | ratio to nominal (OpenSTA) | verdict |
|---|---|---|---|---|
| nom125 in=0 | 1.6171e-09 | 1.6171e-09 | 1.000 | met |
| nom125 in=1 | 1.5656e-09 | 1.5656e-09 | 1.000 | met |
| chain_least125 in=0 | 1.2386e-09 | 1.2386e-09 | 0.766 | met |
| chain_least125 in=1 | 1.1278e-09 | 1.1278e-09 | 0.720 | met |
| chain_greatest125 in=0 | 5.9345e-07 | 5.9345e-07 | 366.978 | met |
| chain_greatest125 in=1 | 1.2831e-06 | 1.2831e-06 | 819.561 | met |

The two corners, written by this run (lib/): least: `run/lib/ucurve_chain_least125.lib`, the same by `ucurve liberty --shift dvth_p=0.1818721762,dvth_n=0.4057276379,dl_p=5.551115123e-15,dl_n=-3 --cells inv_8,a21oi_1,nor3_2,mux2i_1,xor2_1,o2bb2ai_2`; greatest: `run/lib/ucurve_chain_greatest125.lib`, the same by `ucurve liberty --shift dvth_p=-3,dvth_n=1.615853956,dl_p=0,dl_n=3 --cells inv_8,a21oi_1,nor3_2,mux2i_1,xor2_1,o2bb2ai_2`

## History effect (each table edge starts from the DC state; the same edge right after the opposite one)
Measured 2026-12-20 by this run at 125 C, zero shift, every arc at the reference point and the four corners of the cell's kit index; (history - DC)/DC, negative: the start after the opposite edge is faster. 170 points, 18.1 s on 6 ngspice workers.

| cell | largest difference | arc, entry | at | DC start (ps) | history start (ps) | largest against the limit (1: at the limit) |
|---|---|---|---|---|---|---|
| xor2_1 | -6.41 % | B->X[A] cell_rise | first slew, first load (slew 0.01 ns, load 0.0005 pF) | 76.99 | 72.05 | 1.28 (B->X[A] cell_rise, first slew, first load) |
| a21oi_1 | -37.82 % | B1->Y[A1&!A2] cell_fall | last slew, first load (slew 1.5 ns, load 0.0005 pF) | 5.12 | 3.18 | 1.17 (A1->Y cell_rise, first slew, first load) |
| nor3_2 | -10.60 % | A->Y cell_rise | first slew, first load (slew 0.01 ns, load 0.0005 pF) | 112.96 | 100.98 | 2.12 (A->Y cell_rise, first slew, first load) |
| mux2i_1 | -14.18 % | A1->Y[!A0&S] rise_transition | first slew, first load (slew 0.01 ns, load 0.0005 pF) | 106.89 | 91.74 | 2.84 (A1->Y[!A0&S] rise_transition, first slew, first load) |
| o2bb2ai_2 | -7.69 % | A2_N->Y[A1_N&B1&!B2] rise_transition | first slew, first load (slew 0.01 ns, load 0.0005 pF) | 38.30 | 35.36 | 1.47 (A2_N->Y[A1_N&B1&!B2] rise_transition, first slew, first load) |
| inv_8 | +0.01 % | A->Y cell_rise | first slew, last load (slew 0.01 ns, load 1.03547 pF) | 872.08 | 872.15 | 0.00 (A->Y cell_rise, first slew, last load) |
| nand2_1 | -2.74 % | B->Y cell_fall | first slew, first load (slew 0.01 ns, load 0.0005 pF) | 30.86 | 30.02 | 0.42 (B->Y cell_fall, first slew, first load) |
| buf_1 | -0.06 % | A->X cell_fall | first slew, last load (slew 0.01 ns, load 0.130015 pF) | 688.62 | 688.21 | 0.01 (A->X cell_fall, first slew, last load) |

Beyond the unseen-point limit (5 % or 2 ps, whichever is larger): 16 cell/arc/entry rows, each on the list of unmet figures as a stated limitation. The tables hold the DC start. The faster start after an opposite edge matters for min-delay (hold) analysis: a path whose stacks were just switched the other way can be faster than the table says.

## Kit median (25 C, tt, 1.80 V, against sky130_fd_sc_hd__tt_025C_1v80)
| cell table | median | max | entries | bound | verdict |
|---|---|---|---|---|---|
| xor2_1 cell_rise | 9.6 % | 17.4 % | 196 | 20 % (rising-output tables) | met |
| xor2_1 cell_fall | 7.3 % | 27.4 % | 196 | 10 % (general) | met |
| xor2_1 rise_transition | 11.6 % | 12.8 % | 196 | 20 % (rising-output tables) | met |
| xor2_1 fall_transition | 5.1 % | 13.0 % | 196 | 10 % (general) | met |
| a21oi_1 cell_rise | 8.0 % | 40.2 % | 245 | 20 % (rising-output tables) | met |
| a21oi_1 cell_fall | 2.3 % | 527.4 % | 245 | 10 % (general) | met |
| a21oi_1 rise_transition | 8.6 % | 40.8 % | 245 | 20 % (rising-output tables) | met |
| a21oi_1 fall_transition | 5.4 % | 25.9 % | 245 | 10 % (general) | met |
| nor3_2 cell_rise | 5.2 % | 19.0 % | 147 | 20 % (rising-output tables) | met |
| nor3_2 cell_fall | 2.8 % | 4689.2 % | 147 | 10 % (general) | met |
| nor3_2 rise_transition | 4.2 % | 7.9 % | 147 | 20 % (rising-output tables) | met |
| nor3_2 fall_transition | 3.2 % | 8.5 % | 147 | 10 % (general) | met |
| mux2i_1 cell_rise | 7.0 % | 30.5 % | 294 | 20 % (rising-output tables) | met |
| mux2i_1 cell_fall | 6.5 % | 81.7 % | 294 | 10 % (general) | met |
| mux2i_1 rise_transition | 8.4 % | 54.5 % | 294 | 20 % (rising-output tables) | met |
| mux2i_1 fall_transition | 4.7 % | 42.9 % | 294 | 10 % (general) | met |
| o2bb2ai_2 cell_rise | 1.6 % | 17.0 % | 588 | 20 % (rising-output tables) | met |
| o2bb2ai_2 cell_fall | 3.6 % | 1181.4 % | 588 | 10 % (general) | met |
| o2bb2ai_2 rise_transition | 2.0 % | 30.0 % | 588 | 20 % (rising-output tables) | met |
| o2bb2ai_2 fall_transition | 3.9 % | 40.2 % | 588 | 10 % (general) | met |
| inv_8 cell_rise | 5.0 % | 10.1 % | 49 | 20 % (rising-output tables) | met |
| inv_8 cell_fall | 7.5 % | 231.1 % | 49 | 10 % (general) | met |
| inv_8 rise_transition | 4.5 % | 8.4 % | 49 | 20 % (rising-output tables) | met |
| inv_8 fall_transition | 4.5 % | 11.0 % | 49 | 10 % (general) | met |
| nand2_1 cell_rise | 17.9 % | 32.7 % | 98 | 20 % (rising-output tables) | met |
| nand2_1 cell_fall | 5.0 % | 43.5 % | 98 | 10 % (general) | met |
| nand2_1 rise_transition | 19.7 % | 34.7 % | 98 | 20 % (rising-output tables) | met |
| nand2_1 fall_transition | 6.8 % | 20.0 % | 98 | 10 % (general) | met |
| buf_1 cell_rise | 11.7 % | 17.6 % | 49 | 20 % (rising-output tables) | met |
| buf_1 cell_fall | 9.6 % | 17.8 % | 49 | 10 % (general) | met |
| buf_1 rise_transition | 15.9 % | 19.5 % | 49 | 20 % (rising-output tables) | met |
| buf_1 fall_transition | 1.6 % | 10.8 % | 49 | 10 % (general) | met |

## unseen_liberty_nom125: worst error per arc and entry type (bound 5 % or 2 ps, whichever is larger, at each point)
The judged figure of each group is its worst error over the limit at its own point; the error and the limit are those of that point.
| arc entry | points | worst error / limit | at | error there | limit there | verdict |
|---|---|---|---|---|---|---|
| xor2_1 A[!B] cell_rise | 20 | 0.10 | xor2_1 A[!B] cell_rise at slew 0.1582 ns load 0.001348 pF | 0.73 ps (0.52 %) | 7.01 ps | met |
| xor2_1 A[!B] cell_fall | 20 | 0.09 | xor2_1 A[!B] cell_fall at slew 0.3945 ns load 0.01924 pF | 1.49 ps (0.47 %) | 15.99 ps | met |
| xor2_1 A[!B] rise_transition | 20 | 0.03 | xor2_1 A[!B] rise_transition at slew 0.9692 ns load 0.003244 pF | 0.17 ps (0.14 %) | 5.77 ps | met |
| xor2_1 A[!B] fall_transition | 20 | 0.15 | xor2_1 A[!B] fall_transition at slew 0.1582 ns load 0.001348 pF | 0.29 ps (0.82 %) | 2.00 ps | met |
| xor2_1 A[B] cell_rise | 20 | 0.10 | xor2_1 A[B] cell_rise at slew 1.343 ns load 0.02089 pF | 3.55 ps (0.49 %) | 36.50 ps | met |
| xor2_1 A[B] cell_fall | 20 | 0.18 | xor2_1 A[B] cell_fall at slew 0.9692 ns load 0.003244 pF | 1.59 ps (0.92 %) | 8.63 ps | met |
| xor2_1 A[B] rise_transition | 20 | 0.12 | xor2_1 A[B] rise_transition at slew 0.1582 ns load 0.001348 pF | 0.56 ps (0.59 %) | 4.78 ps | met |
| xor2_1 A[B] fall_transition | 20 | 0.12 | xor2_1 A[B] fall_transition at slew 0.3945 ns load 0.01924 pF | 1.37 ps (0.61 %) | 11.24 ps | met |
| xor2_1 B[!A] cell_rise | 20 | 0.09 | xor2_1 B[!A] cell_rise at slew 0.9692 ns load 0.003244 pF | 0.95 ps (0.47 %) | 10.04 ps | met |
| xor2_1 B[!A] cell_fall | 20 | 0.12 | xor2_1 B[!A] cell_fall at slew 0.3945 ns load 0.01924 pF | 1.96 ps (0.60 %) | 16.25 ps | met |
| xor2_1 B[!A] rise_transition | 20 | 0.07 | xor2_1 B[!A] rise_transition at slew 0.1582 ns load 0.001348 pF | 0.32 ps (0.36 %) | 4.43 ps | met |
| xor2_1 B[!A] fall_transition | 20 | 0.20 | xor2_1 B[!A] fall_transition at slew 0.1582 ns load 0.001348 pF | 0.40 ps (1.10 %) | 2.00 ps | met |
| xor2_1 B[A] cell_rise | 20 | 0.14 | xor2_1 B[A] cell_rise at slew 0.1582 ns load 0.001348 pF | 0.95 ps (0.71 %) | 6.68 ps | met |
| xor2_1 B[A] cell_fall | 20 | 0.22 | xor2_1 B[A] cell_fall at slew 0.7786 ns load 0.02826 pF | 5.12 ps (1.12 %) | 22.85 ps | met |
| xor2_1 B[A] rise_transition | 20 | 0.15 | xor2_1 B[A] rise_transition at slew 0.1582 ns load 0.001348 pF | 0.63 ps (0.76 %) | 4.13 ps | met |
| xor2_1 B[A] fall_transition | 20 | 0.14 | xor2_1 B[A] fall_transition at slew 0.3945 ns load 0.01924 pF | 1.65 ps (0.69 %) | 11.92 ps | met |
| a21oi_1 A1 cell_rise | 20 | 0.16 | a21oi_1 A1 cell_rise at slew 0.1582 ns load 0.001337 pF | 0.99 ps (0.79 %) | 6.26 ps | met |
| a21oi_1 A1 cell_fall | 20 | 0.23 | a21oi_1 A1 cell_fall at slew 0.3945 ns load 0.01873 pF | 3.29 ps (1.16 %) | 14.18 ps | met |
| a21oi_1 A1 rise_transition | 20 | 0.19 | a21oi_1 A1 rise_transition at slew 0.1582 ns load 0.001337 pF | 0.69 ps (0.93 %) | 3.70 ps | met |
| a21oi_1 A1 fall_transition | 20 | 0.13 | a21oi_1 A1 fall_transition at slew 1.3 ns load 0.03918 pF | 3.71 ps (0.65 %) | 28.53 ps | met |
| a21oi_1 A2 cell_rise | 20 | 0.10 | a21oi_1 A2 cell_rise at slew 0.1582 ns load 0.001337 pF | 0.75 ps (0.52 %) | 7.21 ps | met |
| a21oi_1 A2 cell_fall | 20 | 0.19 | a21oi_1 A2 cell_fall at slew 0.9692 ns load 0.003199 pF | 1.57 ps (0.95 %) | 8.23 ps | met |
| a21oi_1 A2 rise_transition | 20 | 0.14 | a21oi_1 A2 rise_transition at slew 0.1582 ns load 0.001337 pF | 0.59 ps (0.68 %) | 4.33 ps | met |
| a21oi_1 A2 fall_transition | 20 | 0.11 | a21oi_1 A2 fall_transition at slew 0.3945 ns load 0.01873 pF | 1.17 ps (0.54 %) | 10.86 ps | met |
| a21oi_1 B1[!A1&!A2] cell_rise | 20 | 0.20 | a21oi_1 B1[!A1&!A2] cell_rise at slew 1.3 ns load 0.03918 pF | 8.89 ps (0.99 %) | 44.88 ps | met |
| a21oi_1 B1[!A1&!A2] cell_fall | 20 | 0.33 | a21oi_1 B1[!A1&!A2] cell_fall at slew 0.9692 ns load 0.003199 pF | 1.46 ps (1.67 %) | 4.35 ps | met |
| a21oi_1 B1[!A1&!A2] rise_transition | 20 | 0.34 | a21oi_1 B1[!A1&!A2] rise_transition at slew 0.1582 ns load 0.001337 pF | 1.18 ps (1.70 %) | 3.48 ps | met |
| a21oi_1 B1[!A1&!A2] fall_transition | 20 | 0.22 | a21oi_1 B1[!A1&!A2] fall_transition at slew 0.3945 ns load 0.01873 pF | 1.81 ps (1.10 %) | 8.28 ps | met |
| a21oi_1 B1[!A1&A2] cell_rise | 20 | 0.16 | a21oi_1 B1[!A1&A2] cell_rise at slew 0.1582 ns load 0.001337 pF | 0.83 ps (0.81 %) | 5.13 ps | met |
| a21oi_1 B1[!A1&A2] cell_fall | 20 | 0.36 | a21oi_1 B1[!A1&A2] cell_fall at slew 0.9692 ns load 0.003199 pF | 1.52 ps (1.81 %) | 4.22 ps | met |
| a21oi_1 B1[!A1&A2] rise_transition | 20 | 0.17 | a21oi_1 B1[!A1&A2] rise_transition at slew 0.3945 ns load 0.01873 pF | 3.50 ps (0.87 %) | 20.18 ps | met |
| a21oi_1 B1[!A1&A2] fall_transition | 20 | 0.22 | a21oi_1 B1[!A1&A2] fall_transition at slew 0.3945 ns load 0.01873 pF | 1.78 ps (1.08 %) | 8.26 ps | met |
| a21oi_1 B1[A1&!A2] cell_rise | 20 | 0.17 | a21oi_1 B1[A1&!A2] cell_rise at slew 0.1582 ns load 0.001337 pF | 1.06 ps (0.85 %) | 6.24 ps | met |
| a21oi_1 B1[A1&!A2] cell_fall | 20 | 0.34 | a21oi_1 B1[A1&!A2] cell_fall at slew 0.9692 ns load 0.003199 pF | 1.50 ps (1.70 %) | 4.41 ps | met |
| a21oi_1 B1[A1&!A2] rise_transition | 20 | 0.17 | a21oi_1 B1[A1&!A2] rise_transition at slew 0.3945 ns load 0.01873 pF | 3.46 ps (0.83 %) | 20.89 ps | met |
| a21oi_1 B1[A1&!A2] fall_transition | 20 | 0.19 | a21oi_1 B1[A1&!A2] fall_transition at slew 0.3945 ns load 0.01873 pF | 1.64 ps (0.95 %) | 8.63 ps | met |
| nor3_2 A cell_rise | 20 | 0.08 | nor3_2 A cell_rise at slew 1.3 ns load 0.04764 pF | 3.69 ps (0.42 %) | 44.16 ps | met |
| nor3_2 A cell_fall | 20 | 0.28 | nor3_2 A cell_fall at slew 0.3945 ns load 0.02206 pF | 2.47 ps (1.40 %) | 8.82 ps | met |
| nor3_2 A rise_transition | 20 | 0.16 | nor3_2 A rise_transition at slew 0.1582 ns load 0.0014 pF | 0.81 ps (0.81 %) | 4.95 ps | met |
| nor3_2 A fall_transition | 20 | 0.22 | nor3_2 A fall_transition at slew 0.3945 ns load 0.02206 pF | 1.60 ps (1.12 %) | 7.15 ps | met |
| nor3_2 B cell_rise | 20 | 0.13 | nor3_2 B cell_rise at slew 0.1582 ns load 0.0014 pF | 0.97 ps (0.66 %) | 7.34 ps | met |
| nor3_2 B cell_fall | 20 | 0.29 | nor3_2 B cell_fall at slew 0.3945 ns load 0.02206 pF | 2.43 ps (1.44 %) | 8.41 ps | met |
| nor3_2 B rise_transition | 20 | 0.10 | nor3_2 B rise_transition at slew 1.3 ns load 0.04764 pF | 4.24 ps (0.51 %) | 41.41 ps | met |
| nor3_2 B fall_transition | 20 | 0.23 | nor3_2 B fall_transition at slew 0.3945 ns load 0.02206 pF | 1.56 ps (1.13 %) | 6.87 ps | met |
| nor3_2 C cell_rise | 20 | 0.15 | nor3_2 C cell_rise at slew 0.1582 ns load 0.0014 pF | 0.82 ps (0.73 %) | 5.61 ps | met |
| nor3_2 C cell_fall | 20 | 0.44 | nor3_2 C cell_fall at slew 0.9692 ns load 0.003483 pF | 1.20 ps (2.19 %) | 2.74 ps | met |
| nor3_2 C rise_transition | 20 | 0.15 | nor3_2 C rise_transition at slew 0.3945 ns load 0.02206 pF | 2.93 ps (0.74 %) | 19.90 ps | met |
| nor3_2 C fall_transition | 20 | 0.25 | nor3_2 C fall_transition at slew 0.3945 ns load 0.02206 pF | 1.69 ps (1.27 %) | 6.65 ps | met |
| mux2i_1 A0[!A1&!S] cell_rise | 20 | 0.16 | mux2i_1 A0[!A1&!S] cell_rise at slew 0.1582 ns load 0.001316 pF | 0.84 ps (0.80 %) | 5.24 ps | met |
| mux2i_1 A0[!A1&!S] cell_fall | 20 | 0.25 | mux2i_1 A0[!A1&!S] cell_fall at slew 0.3945 ns load 0.01769 pF | 3.36 ps (1.23 %) | 13.69 ps | met |
| mux2i_1 A0[!A1&!S] rise_transition | 20 | 0.16 | mux2i_1 A0[!A1&!S] rise_transition at slew 0.3945 ns load 0.01769 pF | 3.41 ps (0.81 %) | 21.09 ps | met |
| mux2i_1 A0[!A1&!S] fall_transition | 20 | 0.13 | mux2i_1 A0[!A1&!S] fall_transition at slew 1.3 ns load 0.0366 pF | 3.68 ps (0.67 %) | 27.46 ps | met |
| mux2i_1 A0[A1&!S] cell_rise | 20 | 0.13 | mux2i_1 A0[A1&!S] cell_rise at slew 1.343 ns load 0.01917 pF | 5.03 ps (0.66 %) | 37.97 ps | met |
| mux2i_1 A0[A1&!S] cell_fall | 20 | 0.29 | mux2i_1 A0[A1&!S] cell_fall at slew 0.3945 ns load 0.01769 pF | 3.73 ps (1.44 %) | 12.98 ps | met |
| mux2i_1 A0[A1&!S] rise_transition | 20 | 0.16 | mux2i_1 A0[A1&!S] rise_transition at slew 0.3945 ns load 0.01769 pF | 3.28 ps (0.81 %) | 20.32 ps | met |
| mux2i_1 A0[A1&!S] fall_transition | 20 | 0.12 | mux2i_1 A0[A1&!S] fall_transition at slew 1.3 ns load 0.0366 pF | 3.45 ps (0.61 %) | 28.15 ps | met |
| mux2i_1 A1[!A0&S] cell_rise | 20 | 0.16 | mux2i_1 A1[!A0&S] cell_rise at slew 0.1582 ns load 0.001316 pF | 0.84 ps (0.78 %) | 5.37 ps | met |
| mux2i_1 A1[!A0&S] cell_fall | 20 | 0.23 | mux2i_1 A1[!A0&S] cell_fall at slew 0.3945 ns load 0.01769 pF | 3.24 ps (1.16 %) | 14.02 ps | met |
| mux2i_1 A1[!A0&S] rise_transition | 20 | 0.16 | mux2i_1 A1[!A0&S] rise_transition at slew 0.3945 ns load 0.01769 pF | 3.44 ps (0.78 %) | 22.13 ps | met |
| mux2i_1 A1[!A0&S] fall_transition | 20 | 0.13 | mux2i_1 A1[!A0&S] fall_transition at slew 1.3 ns load 0.0366 pF | 3.67 ps (0.67 %) | 27.56 ps | met |
| mux2i_1 A1[A0&S] cell_rise | 20 | 0.13 | mux2i_1 A1[A0&S] cell_rise at slew 1.343 ns load 0.01917 pF | 5.03 ps (0.66 %) | 38.07 ps | met |
| mux2i_1 A1[A0&S] cell_fall | 20 | 0.29 | mux2i_1 A1[A0&S] cell_fall at slew 0.3945 ns load 0.01769 pF | 3.73 ps (1.43 %) | 13.01 ps | met |
| mux2i_1 A1[A0&S] rise_transition | 20 | 0.16 | mux2i_1 A1[A0&S] rise_transition at slew 0.3945 ns load 0.01769 pF | 3.31 ps (0.82 %) | 20.27 ps | met |
| mux2i_1 A1[A0&S] fall_transition | 20 | 0.12 | mux2i_1 A1[A0&S] fall_transition at slew 1.3 ns load 0.0366 pF | 3.46 ps (0.62 %) | 28.13 ps | met |
| mux2i_1 S[!A0&A1] cell_rise | 20 | 0.10 | mux2i_1 S[!A0&A1] cell_rise at slew 1.3 ns load 0.0366 pF | 4.82 ps (0.51 %) | 47.61 ps | met |
| mux2i_1 S[!A0&A1] cell_fall | 20 | 0.18 | mux2i_1 S[!A0&A1] cell_fall at slew 0.9692 ns load 0.003106 pF | 1.47 ps (0.90 %) | 8.15 ps | met |
| mux2i_1 S[!A0&A1] rise_transition | 20 | 0.13 | mux2i_1 S[!A0&A1] rise_transition at slew 0.1582 ns load 0.001316 pF | 0.58 ps (0.63 %) | 4.57 ps | met |
| mux2i_1 S[!A0&A1] fall_transition | 20 | 0.09 | mux2i_1 S[!A0&A1] fall_transition at slew 0.3945 ns load 0.01769 pF | 0.98 ps (0.46 %) | 10.59 ps | met |
| mux2i_1 S[A0&!A1] cell_rise | 20 | 0.08 | mux2i_1 S[A0&!A1] cell_rise at slew 0.9692 ns load 0.003106 pF | 0.91 ps (0.40 %) | 11.35 ps | met |
| mux2i_1 S[A0&!A1] cell_fall | 20 | 0.11 | mux2i_1 S[A0&!A1] cell_fall at slew 0.1582 ns load 0.001316 pF | 0.84 ps (0.55 %) | 7.62 ps | met |
| mux2i_1 S[A0&!A1] rise_transition | 20 | 0.02 | mux2i_1 S[A0&!A1] rise_transition at slew 0.9692 ns load 0.003106 pF | 0.10 ps (0.08 %) | 6.22 ps | met |
| mux2i_1 S[A0&!A1] fall_transition | 20 | 0.02 | mux2i_1 S[A0&!A1] fall_transition at slew 0.04089 ns load 0.01047 pF | 0.14 ps (0.12 %) | 6.00 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_rise | 20 | 0.14 | o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.17 ps (0.68 %) | 8.60 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_fall | 20 | 0.14 | o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.92 ps (0.68 %) | 6.75 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] rise_transition | 20 | 0.08 | o2bb2ai_2 A1_N[A2_N&!B1&B2] rise_transition at slew 0.9692 ns load 0.004027 pF | 0.23 ps (0.41 %) | 2.81 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] fall_transition | 20 | 0.11 | o2bb2ai_2 A1_N[A2_N&!B1&B2] fall_transition at slew 0.9692 ns load 0.004027 pF | 0.28 ps (0.54 %) | 2.62 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_rise | 20 | 0.13 | o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.17 ps (0.67 %) | 8.68 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_fall | 20 | 0.12 | o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.86 ps (0.58 %) | 7.41 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] rise_transition | 20 | 0.07 | o2bb2ai_2 A1_N[A2_N&B1&!B2] rise_transition at slew 0.1582 ns load 0.001515 pF | 0.16 ps (0.35 %) | 2.27 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] fall_transition | 20 | 0.06 | o2bb2ai_2 A1_N[A2_N&B1&!B2] fall_transition at slew 0.0416 ns load 0.007129 pF | 0.17 ps (0.29 %) | 2.94 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] cell_rise | 20 | 0.14 | o2bb2ai_2 A1_N[A2_N&B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.17 ps (0.68 %) | 8.59 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] cell_fall | 20 | 0.14 | o2bb2ai_2 A1_N[A2_N&B1&B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.90 ps (0.69 %) | 6.56 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] rise_transition | 20 | 0.08 | o2bb2ai_2 A1_N[A2_N&B1&B2] rise_transition at slew 0.9692 ns load 0.004027 pF | 0.24 ps (0.42 %) | 2.82 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] fall_transition | 20 | 0.14 | o2bb2ai_2 A1_N[A2_N&B1&B2] fall_transition at slew 0.9692 ns load 0.004027 pF | 0.33 ps (0.70 %) | 2.37 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_rise | 20 | 0.14 | o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.25 ps (0.69 %) | 9.05 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_fall | 20 | 0.12 | o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.75 ps (0.62 %) | 6.04 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] rise_transition | 20 | 0.07 | o2bb2ai_2 A2_N[A1_N&!B1&B2] rise_transition at slew 0.9692 ns load 0.004027 pF | 0.19 ps (0.34 %) | 2.83 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] fall_transition | 20 | 0.09 | o2bb2ai_2 A2_N[A1_N&!B1&B2] fall_transition at slew 0.9692 ns load 0.004027 pF | 0.25 ps (0.46 %) | 2.71 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_rise | 20 | 0.14 | o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.24 ps (0.68 %) | 9.13 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_fall | 20 | 0.13 | o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.87 ps (0.65 %) | 6.71 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] rise_transition | 20 | 0.11 | o2bb2ai_2 A2_N[A1_N&B1&!B2] rise_transition at slew 0.1582 ns load 0.001515 pF | 0.26 ps (0.57 %) | 2.30 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] fall_transition | 20 | 0.09 | o2bb2ai_2 A2_N[A1_N&B1&!B2] fall_transition at slew 0.1582 ns load 0.001515 pF | 0.18 ps (0.51 %) | 2.00 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] cell_rise | 20 | 0.14 | o2bb2ai_2 A2_N[A1_N&B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.25 ps (0.69 %) | 9.04 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] cell_fall | 20 | 0.13 | o2bb2ai_2 A2_N[A1_N&B1&B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.74 ps (0.63 %) | 5.85 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] rise_transition | 20 | 0.07 | o2bb2ai_2 A2_N[A1_N&B1&B2] rise_transition at slew 0.9692 ns load 0.004027 pF | 0.19 ps (0.33 %) | 2.84 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] fall_transition | 20 | 0.12 | o2bb2ai_2 A2_N[A1_N&B1&B2] fall_transition at slew 0.06371 ns load 0.01555 pF | 0.39 ps (0.59 %) | 3.31 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_rise | 20 | 0.16 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_rise at slew 0.1582 ns load 0.001515 pF | 1.03 ps (0.78 %) | 6.62 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_fall | 20 | 0.23 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_fall at slew 1.3 ns load 0.06648 pF | 5.99 ps (1.13 %) | 26.50 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] rise_transition | 20 | 0.15 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] rise_transition at slew 0.1582 ns load 0.001515 pF | 0.60 ps (0.76 %) | 3.98 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] fall_transition | 20 | 0.10 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] fall_transition at slew 1.343 ns load 0.03198 pF | 1.54 ps (0.48 %) | 16.19 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_rise | 20 | 0.16 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_rise at slew 0.1582 ns load 0.001515 pF | 1.04 ps (0.78 %) | 6.61 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_fall | 20 | 0.23 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_fall at slew 1.3 ns load 0.06648 pF | 5.99 ps (1.13 %) | 26.51 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] rise_transition | 20 | 0.15 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] rise_transition at slew 0.1582 ns load 0.001515 pF | 0.60 ps (0.74 %) | 4.02 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] fall_transition | 20 | 0.10 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] fall_transition at slew 1.343 ns load 0.03198 pF | 1.55 ps (0.48 %) | 16.20 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_rise | 20 | 0.16 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_rise at slew 0.1582 ns load 0.001515 pF | 1.04 ps (0.78 %) | 6.61 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_fall | 20 | 0.23 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_fall at slew 1.3 ns load 0.06648 pF | 5.99 ps (1.13 %) | 26.51 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] rise_transition | 20 | 0.15 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] rise_transition at slew 0.1582 ns load 0.001515 pF | 0.60 ps (0.74 %) | 4.02 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] fall_transition | 20 | 0.10 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] fall_transition at slew 1.343 ns load 0.03198 pF | 1.55 ps (0.48 %) | 16.20 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_rise | 20 | 0.18 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_rise at slew 1.3 ns load 0.06648 pF | 8.75 ps (0.90 %) | 48.44 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_fall | 20 | 0.30 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.44 ps (1.49 %) | 4.85 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] rise_transition | 20 | 0.18 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] rise_transition at slew 0.3945 ns load 0.02916 pF | 3.17 ps (0.91 %) | 17.40 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] fall_transition | 20 | 0.10 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] fall_transition at slew 0.2583 ns load 0.02809 pF | 0.73 ps (0.49 %) | 7.49 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_rise | 20 | 0.18 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_rise at slew 1.3 ns load 0.06648 pF | 8.75 ps (0.90 %) | 48.44 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_fall | 20 | 0.30 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.44 ps (1.48 %) | 4.86 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] rise_transition | 20 | 0.18 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] rise_transition at slew 0.3945 ns load 0.02916 pF | 3.18 ps (0.91 %) | 17.41 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] fall_transition | 20 | 0.09 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] fall_transition at slew 1.343 ns load 0.03198 pF | 1.50 ps (0.47 %) | 15.87 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_rise | 20 | 0.18 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_rise at slew 1.3 ns load 0.06648 pF | 8.75 ps (0.90 %) | 48.44 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_fall | 20 | 0.30 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.44 ps (1.48 %) | 4.86 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] rise_transition | 20 | 0.18 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] rise_transition at slew 0.3945 ns load 0.02916 pF | 3.18 ps (0.91 %) | 17.41 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] fall_transition | 20 | 0.09 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] fall_transition at slew 1.343 ns load 0.03198 pF | 1.50 ps (0.47 %) | 15.87 ps | met |
| inv_8 A cell_rise | 20 | 0.46 | inv_8 A cell_rise at slew 1.3 ns load 0.4134 pF | 19.75 ps (2.29 %) | 43.11 ps | met |
| inv_8 A cell_fall | 20 | 0.59 | inv_8 A cell_fall at slew 0.3945 ns load 0.1353 pF | 5.52 ps (2.96 %) | 9.31 ps | met |
| inv_8 A rise_transition | 20 | 0.35 | inv_8 A rise_transition at slew 0.2583 ns load 0.1283 pF | 3.17 ps (1.75 %) | 9.03 ps | met |
| inv_8 A fall_transition | 20 | 0.38 | inv_8 A fall_transition at slew 0.3945 ns load 0.1353 pF | 2.98 ps (1.91 %) | 7.80 ps | met |
| nand2_1 A cell_rise | 20 | 0.22 | nand2_1 A cell_rise at slew 1.343 ns load 0.03763 pF | 8.36 ps (1.11 %) | 37.70 ps | met |
| nand2_1 A cell_fall | 20 | 0.27 | nand2_1 A cell_fall at slew 0.9692 ns load 0.004375 pF | 2.18 ps (1.36 %) | 8.03 ps | met |
| nand2_1 A rise_transition | 20 | 0.25 | nand2_1 A rise_transition at slew 0.3945 ns load 0.0342 pF | 4.56 ps (1.27 %) | 17.88 ps | met |
| nand2_1 A fall_transition | 20 | 0.25 | nand2_1 A fall_transition at slew 0.3945 ns load 0.0342 pF | 4.22 ps (1.27 %) | 16.64 ps | met |
| nand2_1 B cell_rise | 20 | 0.21 | nand2_1 B cell_rise at slew 1.343 ns load 0.03763 pF | 7.98 ps (1.04 %) | 38.38 ps | met |
| nand2_1 B cell_fall | 20 | 0.28 | nand2_1 B cell_fall at slew 0.9692 ns load 0.004375 pF | 2.08 ps (1.42 %) | 7.34 ps | met |
| nand2_1 B rise_transition | 20 | 0.24 | nand2_1 B rise_transition at slew 0.3945 ns load 0.0342 pF | 4.39 ps (1.20 %) | 18.23 ps | met |
| nand2_1 B fall_transition | 20 | 0.16 | nand2_1 B fall_transition at slew 0.3945 ns load 0.0342 pF | 2.66 ps (0.81 %) | 16.32 ps | met |
| buf_1 A cell_rise | 20 | 0.15 | buf_1 A cell_rise at slew 0.9692 ns load 0.003973 pF | 1.27 ps (0.73 %) | 8.63 ps | met |
| buf_1 A cell_fall | 20 | 0.14 | buf_1 A cell_fall at slew 0.1582 ns load 0.001504 pF | 0.89 ps (0.70 %) | 6.30 ps | met |
| buf_1 A rise_transition | 20 | 0.05 | buf_1 A rise_transition at slew 1.177 ns load 0.002584 pF | 0.18 ps (0.26 %) | 3.40 ps | met |
| buf_1 A fall_transition | 20 | 0.22 | buf_1 A fall_transition at slew 0.01893 ns load 0.004438 pF | 0.46 ps (1.09 %) | 2.12 ps | met |

## leakage_power_nom125: against the independent path's energy balance (the sum of every device's dissipation) (bound 1 %)
- xor2_1 leakage_power !A&!B: written 0.185903, independent 0.185903: 0.000 % met
- xor2_1 leakage_power !A&B: written 0.206539, independent 0.206539: 0.000 % met
- xor2_1 leakage_power A&!B: written 0.197729, independent 0.197729: 0.000 % met
- xor2_1 leakage_power A&B: written 0.184287, independent 0.184287: 0.000 % met
- a21oi_1 leakage_power !A1&!A2&!B1: written 0.0685449, independent 0.0685448: 0.000 % met
- a21oi_1 leakage_power !A1&!A2&B1: written 0.0846639, independent 0.084664: 0.000 % met
- a21oi_1 leakage_power !A1&A2&!B1: written 0.100615, independent 0.100615: 0.000 % met
- a21oi_1 leakage_power !A1&A2&B1: written 0.0846639, independent 0.0846639: 0.000 % met
- a21oi_1 leakage_power A1&!A2&!B1: written 0.103117, independent 0.103117: 0.001 % met
- a21oi_1 leakage_power A1&!A2&B1: written 0.0846639, independent 0.0846639: 0.000 % met
- a21oi_1 leakage_power A1&A2&!B1: written 0.144964, independent 0.144964: 0.000 % met
- a21oi_1 leakage_power A1&A2&B1: written 0.0516344, independent 0.0516345: 0.000 % met
- nor3_2 leakage_power !A&!B&!C: written 0.300626, independent 0.300626: 0.000 % met
- nor3_2 leakage_power !A&!B&C: written 0.132633, independent 0.132633: 0.000 % met
- nor3_2 leakage_power !A&B&!C: written 0.153689, independent 0.153689: 0.000 % met
- nor3_2 leakage_power !A&B&C: written 0.0565401, independent 0.0565402: 0.000 % met
- nor3_2 leakage_power A&!B&!C: written 0.204251, independent 0.204251: 0.000 % met
- nor3_2 leakage_power A&!B&C: written 0.0712952, independent 0.0712969: 0.002 % met
- nor3_2 leakage_power A&B&!C: written 0.100197, independent 0.100197: 0.000 % met
- nor3_2 leakage_power A&B&C: written 0.0543075, independent 0.054308: 0.001 % met
- mux2i_1 leakage_power !A0&!A1&!S: written 0.136083, independent 0.136083: 0.000 % met
- mux2i_1 leakage_power !A0&!A1&S: written 0.160775, independent 0.160775: 0.000 % met
- mux2i_1 leakage_power !A0&A1&!S: written 0.183369, independent 0.183369: 0.000 % met
- mux2i_1 leakage_power !A0&A1&S: written 0.248082, independent 0.248082: 0.000 % met
- mux2i_1 leakage_power A0&!A1&!S: written 0.190439, independent 0.190439: 0.000 % met
- mux2i_1 leakage_power A0&!A1&S: written 0.207488, independent 0.207488: 0.000 % met
- mux2i_1 leakage_power A0&A1&!S: written 0.150197, independent 0.150198: 0.000 % met
- mux2i_1 leakage_power A0&A1&S: written 0.186534, independent 0.186534: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&!B1&!B2: written 0.239086, independent 0.239086: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&!B1&B2: written 0.300346, independent 0.300346: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&B1&!B2: written 0.285745, independent 0.285745: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&B1&B2: written 0.208764, independent 0.208765: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&!B1&!B2: written 0.307235, independent 0.307235: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&!B1&B2: written 0.368495, independent 0.368496: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&B1&!B2: written 0.353894, independent 0.353894: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&B1&B2: written 0.276914, independent 0.276914: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&!B1&!B2: written 0.304216, independent 0.304216: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&!B1&B2: written 0.365477, independent 0.365477: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&B1&!B2: written 0.350875, independent 0.350875: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&B1&B2: written 0.273895, independent 0.273895: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&!B1&!B2: written 0.317246, independent 0.317246: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&!B1&B2: written 0.365478, independent 0.365477: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&B1&!B2: written 0.365477, independent 0.365477: 0.000 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&B1&B2: written 0.365478, independent 0.365477: 0.000 % met
- inv_8 leakage_power !A: written 0.400835, independent 0.400835: 0.000 % met
- inv_8 leakage_power A: written 0.530537, independent 0.530537: 0.000 % met
- nand2_1 leakage_power !A&!B: written 0.0279163, independent 0.0279163: 0.000 % met
- nand2_1 leakage_power !A&B: written 0.0604814, independent 0.0604814: 0.000 % met
- nand2_1 leakage_power A&!B: written 0.0619908, independent 0.0619908: 0.000 % met
- nand2_1 leakage_power A&B: written 0.132634, independent 0.132634: 0.000 % met
- buf_1 leakage_power !A: written 0.123819, independent 0.123819: 0.000 % met
- buf_1 leakage_power A: written 0.123819, independent 0.123819: 0.000 % met

## capacitance_nom125: against the independent path's input charge (bound 1 %)
- xor2_1 A rise_capacitance: written 0.00460846, independent 0.00460934: 0.019 % met
- xor2_1 A fall_capacitance: written 0.0046001, independent 0.00459995: 0.003 % met
- xor2_1 B rise_capacitance: written 0.00448462, independent 0.00448147: 0.070 % met
- xor2_1 B fall_capacitance: written 0.00454165, independent 0.00454153: 0.002 % met
- a21oi_1 A1 rise_capacitance: written 0.00269518, independent 0.00269691: 0.064 % met
- a21oi_1 A1 fall_capacitance: written 0.00271889, independent 0.00271875: 0.005 % met
- a21oi_1 A2 rise_capacitance: written 0.00247001, independent 0.00247165: 0.066 % met
- a21oi_1 A2 fall_capacitance: written 0.00246565, independent 0.00246741: 0.071 % met
- a21oi_1 B1 rise_capacitance: written 0.00265285, independent 0.00265284: 0.001 % met
- a21oi_1 B1 fall_capacitance: written 0.00265288, independent 0.00265281: 0.003 % met
- nor3_2 A rise_capacitance: written 0.00488277, independent 0.00488495: 0.045 % met
- nor3_2 A fall_capacitance: written 0.00493884, independent 0.004939: 0.003 % met
- nor3_2 B rise_capacitance: written 0.00495874, independent 0.00496019: 0.029 % met
- nor3_2 B fall_capacitance: written 0.00499038, independent 0.00499068: 0.006 % met
- nor3_2 C rise_capacitance: written 0.00499602, independent 0.00499607: 0.001 % met
- nor3_2 C fall_capacitance: written 0.00499578, independent 0.00499596: 0.004 % met
- mux2i_1 A0 rise_capacitance: written 0.0025296, independent 0.00252961: 0.000 % met
- mux2i_1 A0 fall_capacitance: written 0.00252945, independent 0.00252956: 0.004 % met
- mux2i_1 A1 rise_capacitance: written 0.00277035, independent 0.00277142: 0.039 % met
- mux2i_1 A1 fall_capacitance: written 0.00278625, independent 0.00278702: 0.027 % met
- mux2i_1 S rise_capacitance: written 0.00514429, independent 0.00514528: 0.019 % met
- mux2i_1 S fall_capacitance: written 0.00513197, independent 0.00513377: 0.035 % met
- o2bb2ai_2 A1_N rise_capacitance: written 0.00541011, independent 0.00540865: 0.027 % met
- o2bb2ai_2 A1_N fall_capacitance: written 0.00535065, independent 0.00535324: 0.048 % met
- o2bb2ai_2 A2_N rise_capacitance: written 0.00488791, independent 0.00488779: 0.003 % met
- o2bb2ai_2 A2_N fall_capacitance: written 0.00488794, independent 0.00488778: 0.003 % met
- o2bb2ai_2 B1 rise_capacitance: written 0.00533301, independent 0.00533484: 0.034 % met
- o2bb2ai_2 B1 fall_capacitance: written 0.00529304, independent 0.0052969: 0.073 % met
- o2bb2ai_2 B2 rise_capacitance: written 0.00482213, independent 0.00482182: 0.006 % met
- o2bb2ai_2 B2 fall_capacitance: written 0.00475346, independent 0.00475705: 0.075 % met
- inv_8 A rise_capacitance: written 0.0198466, independent 0.0198487: 0.011 % met
- inv_8 A fall_capacitance: written 0.0198484, independent 0.0198486: 0.001 % met
- nand2_1 A rise_capacitance: written 0.00257081, independent 0.00257079: 0.001 % met
- nand2_1 A fall_capacitance: written 0.00257076, independent 0.00257079: 0.001 % met
- nand2_1 B rise_capacitance: written 0.00252064, independent 0.00252037: 0.011 % met
- nand2_1 B fall_capacitance: written 0.00249413, independent 0.00249639: 0.090 % met
- buf_1 A rise_capacitance: written 0.00230289, independent 0.00230309: 0.009 % met
- buf_1 A fall_capacitance: written 0.00230323, independent 0.0023031: 0.006 % met

## unseen_liberty_sample125: worst error per arc and entry type (bound 5 % or 2 ps, whichever is larger, at each point)
The judged figure of each group is its worst error over the limit at its own point; the error and the limit are those of that point.
| arc entry | points | worst error / limit | at | error there | limit there | verdict |
|---|---|---|---|---|---|---|
| xor2_1 A[!B] cell_rise | 20 | 0.15 | xor2_1 A[!B] cell_rise at slew 0.9692 ns load 0.003244 pF | 1.14 ps (0.73 %) | 7.76 ps | met |
| xor2_1 A[!B] cell_fall | 20 | 0.08 | xor2_1 A[!B] cell_fall at slew 0.3945 ns load 0.01924 pF | 1.45 ps (0.41 %) | 17.88 ps | met |
| xor2_1 A[!B] rise_transition | 20 | 0.01 | xor2_1 A[!B] rise_transition at slew 1.177 ns load 0.0022 pF | 0.09 ps (0.07 %) | 5.76 ps | met |
| xor2_1 A[!B] fall_transition | 20 | 0.15 | xor2_1 A[!B] fall_transition at slew 0.06371 ns load 0.01094 pF | 0.60 ps (0.75 %) | 3.97 ps | met |
| xor2_1 A[B] cell_rise | 20 | 0.07 | xor2_1 A[B] cell_rise at slew 1.343 ns load 0.02089 pF | 3.37 ps (0.36 %) | 46.63 ps | met |
| xor2_1 A[B] cell_fall | 20 | 0.44 | xor2_1 A[B] cell_fall at slew 0.9692 ns load 0.003244 pF | 1.66 ps (2.20 %) | 3.77 ps | met |
| xor2_1 A[B] rise_transition | 20 | 0.14 | xor2_1 A[B] rise_transition at slew 0.1582 ns load 0.001348 pF | 0.78 ps (0.69 %) | 5.71 ps | met |
| xor2_1 A[B] fall_transition | 20 | 0.10 | xor2_1 A[B] fall_transition at slew 0.9692 ns load 0.003244 pF | 0.81 ps (0.48 %) | 8.36 ps | met |
| xor2_1 B[!A] cell_rise | 20 | 0.14 | xor2_1 B[!A] cell_rise at slew 0.9692 ns load 0.003244 pF | 0.94 ps (0.69 %) | 6.85 ps | met |
| xor2_1 B[!A] cell_fall | 20 | 0.11 | xor2_1 B[!A] cell_fall at slew 0.3945 ns load 0.01924 pF | 2.05 ps (0.57 %) | 18.06 ps | met |
| xor2_1 B[!A] rise_transition | 20 | 0.08 | xor2_1 B[!A] rise_transition at slew 0.1582 ns load 0.001348 pF | 0.44 ps (0.40 %) | 5.43 ps | met |
| xor2_1 B[!A] fall_transition | 20 | 0.13 | xor2_1 B[!A] fall_transition at slew 0.06371 ns load 0.01094 pF | 0.50 ps (0.63 %) | 3.98 ps | met |
| xor2_1 B[A] cell_rise | 20 | 0.08 | xor2_1 B[A] cell_rise at slew 1.343 ns load 0.02089 pF | 3.59 ps (0.40 %) | 45.33 ps | met |
| xor2_1 B[A] cell_fall | 20 | 0.40 | xor2_1 B[A] cell_fall at slew 0.9692 ns load 0.003244 pF | 1.72 ps (1.98 %) | 4.32 ps | met |
| xor2_1 B[A] rise_transition | 20 | 0.14 | xor2_1 B[A] rise_transition at slew 0.1582 ns load 0.001348 pF | 0.67 ps (0.71 %) | 4.72 ps | met |
| xor2_1 B[A] fall_transition | 20 | 0.14 | xor2_1 B[A] fall_transition at slew 1.3 ns load 0.04046 pF | 3.99 ps (0.71 %) | 28.06 ps | met |
| a21oi_1 A1 cell_rise | 20 | 0.06 | a21oi_1 A1 cell_rise at slew 0.1582 ns load 0.001337 pF | 0.46 ps (0.30 %) | 7.73 ps | met |
| a21oi_1 A1 cell_fall | 20 | 0.25 | a21oi_1 A1 cell_fall at slew 0.1582 ns load 0.001337 pF | 0.82 ps (1.25 %) | 3.30 ps | met |
| a21oi_1 A1 rise_transition | 20 | 0.14 | a21oi_1 A1 rise_transition at slew 0.1582 ns load 0.001337 pF | 0.58 ps (0.71 %) | 4.14 ps | met |
| a21oi_1 A1 fall_transition | 20 | 0.15 | a21oi_1 A1 fall_transition at slew 0.3945 ns load 0.0121 pF | 1.31 ps (0.73 %) | 8.90 ps | met |
| a21oi_1 A2 cell_rise | 20 | 0.06 | a21oi_1 A2 cell_rise at slew 0.01482 ns load 0.008805 pF | 0.77 ps (0.31 %) | 12.45 ps | met |
| a21oi_1 A2 cell_fall | 20 | 0.22 | a21oi_1 A2 cell_fall at slew 0.1582 ns load 0.001337 pF | 0.68 ps (1.08 %) | 3.17 ps | met |
| a21oi_1 A2 rise_transition | 20 | 0.15 | a21oi_1 A2 rise_transition at slew 0.1582 ns load 0.001337 pF | 0.76 ps (0.74 %) | 5.12 ps | met |
| a21oi_1 A2 fall_transition | 20 | 0.11 | a21oi_1 A2 fall_transition at slew 0.5868 ns load 0.04173 pF | 2.07 ps (0.55 %) | 18.75 ps | met |
| a21oi_1 B1[!A1&!A2] cell_rise | 20 | 0.15 | a21oi_1 B1[!A1&!A2] cell_rise at slew 0.1582 ns load 0.001337 pF | 0.86 ps (0.76 %) | 5.67 ps | met |
| a21oi_1 B1[!A1&!A2] cell_fall | 20 | 0.40 | a21oi_1 B1[!A1&!A2] cell_fall at slew 0.81 ns load 0.003199 pF | 0.81 ps (9.16 %) | 2.00 ps | met |
| a21oi_1 B1[!A1&!A2] rise_transition | 20 | 0.14 | a21oi_1 B1[!A1&!A2] rise_transition at slew 0.3945 ns load 0.0121 pF | 1.86 ps (0.71 %) | 13.14 ps | met |
| a21oi_1 B1[!A1&!A2] fall_transition | 20 | 0.20 | a21oi_1 B1[!A1&!A2] fall_transition at slew 0.3945 ns load 0.0121 pF | 1.39 ps (1.02 %) | 6.80 ps | met |
| a21oi_1 B1[!A1&A2] cell_rise | 20 | 0.16 | a21oi_1 B1[!A1&A2] cell_rise at slew 0.1582 ns load 0.001337 pF | 1.03 ps (0.81 %) | 6.33 ps | met |
| a21oi_1 B1[!A1&A2] cell_fall | 20 | 0.42 | a21oi_1 B1[!A1&A2] cell_fall at slew 0.81 ns load 0.003199 pF | 0.84 ps (11.34 %) | 2.00 ps | met |
| a21oi_1 B1[!A1&A2] rise_transition | 20 | 0.13 | a21oi_1 B1[!A1&A2] rise_transition at slew 0.1582 ns load 0.001337 pF | 0.58 ps (0.65 %) | 4.44 ps | met |
| a21oi_1 B1[!A1&A2] fall_transition | 20 | 0.20 | a21oi_1 B1[!A1&A2] fall_transition at slew 0.3945 ns load 0.0121 pF | 1.35 ps (1.00 %) | 6.78 ps | met |
| a21oi_1 B1[A1&!A2] cell_rise | 20 | 0.05 | a21oi_1 B1[A1&!A2] cell_rise at slew 0.01482 ns load 0.008805 pF | 0.59 ps (0.26 %) | 11.34 ps | met |
| a21oi_1 B1[A1&!A2] cell_fall | 20 | 0.38 | a21oi_1 B1[A1&!A2] cell_fall at slew 0.81 ns load 0.003199 pF | 0.76 ps (5.26 %) | 2.00 ps | met |
| a21oi_1 B1[A1&!A2] rise_transition | 20 | 0.15 | a21oi_1 B1[A1&!A2] rise_transition at slew 0.1582 ns load 0.001337 pF | 0.78 ps (0.74 %) | 5.25 ps | met |
| a21oi_1 B1[A1&!A2] fall_transition | 20 | 0.18 | a21oi_1 B1[A1&!A2] fall_transition at slew 0.3945 ns load 0.0121 pF | 1.30 ps (0.90 %) | 7.22 ps | met |
| nor3_2 A cell_rise | 20 | 0.04 | nor3_2 A cell_rise at slew 0.9968 ns load 0.02403 pF | 1.58 ps (0.21 %) | 37.25 ps | met |
| nor3_2 A cell_fall | 20 | 0.36 | nor3_2 A cell_fall at slew 0.3945 ns load 0.02206 pF | 2.39 ps (1.79 %) | 6.68 ps | met |
| nor3_2 A rise_transition | 20 | 0.06 | nor3_2 A rise_transition at slew 0.3945 ns load 0.02206 pF | 1.33 ps (0.28 %) | 24.07 ps | met |
| nor3_2 A fall_transition | 20 | 0.24 | nor3_2 A fall_transition at slew 0.3945 ns load 0.02206 pF | 1.70 ps (1.22 %) | 6.97 ps | met |
| nor3_2 B cell_rise | 20 | 0.06 | nor3_2 B cell_rise at slew 0.9968 ns load 0.02403 pF | 2.21 ps (0.29 %) | 38.38 ps | met |
| nor3_2 B cell_fall | 20 | 0.38 | nor3_2 B cell_fall at slew 0.3945 ns load 0.02206 pF | 2.43 ps (1.92 %) | 6.34 ps | met |
| nor3_2 B rise_transition | 20 | 0.20 | nor3_2 B rise_transition at slew 0.1582 ns load 0.0014 pF | 1.17 ps (1.00 %) | 5.83 ps | met |
| nor3_2 B fall_transition | 20 | 0.25 | nor3_2 B fall_transition at slew 0.3945 ns load 0.02206 pF | 1.66 ps (1.24 %) | 6.72 ps | met |
| nor3_2 C cell_rise | 20 | 0.09 | nor3_2 C cell_rise at slew 0.9968 ns load 0.02403 pF | 3.29 ps (0.43 %) | 38.53 ps | met |
| nor3_2 C cell_fall | 20 | 0.44 | nor3_2 C cell_fall at slew 0.3945 ns load 0.02206 pF | 2.53 ps (2.22 %) | 5.71 ps | met |
| nor3_2 C rise_transition | 20 | 0.12 | nor3_2 C rise_transition at slew 0.3945 ns load 0.02206 pF | 2.82 ps (0.59 %) | 24.03 ps | met |
| nor3_2 C fall_transition | 20 | 0.26 | nor3_2 C fall_transition at slew 0.3945 ns load 0.02206 pF | 1.69 ps (1.29 %) | 6.57 ps | met |
| mux2i_1 A0[!A1&!S] cell_rise | 20 | 0.15 | mux2i_1 A0[!A1&!S] cell_rise at slew 0.1582 ns load 0.001316 pF | 0.95 ps (0.75 %) | 6.38 ps | met |
| mux2i_1 A0[!A1&!S] cell_fall | 20 | 0.49 | mux2i_1 A0[!A1&!S] cell_fall at slew 0.9692 ns load 0.003106 pF | 1.70 ps (2.44 %) | 3.47 ps | met |
| mux2i_1 A0[!A1&!S] rise_transition | 20 | 0.13 | mux2i_1 A0[!A1&!S] rise_transition at slew 1.3 ns load 0.0366 pF | 6.70 ps (0.67 %) | 49.87 ps | met |
| mux2i_1 A0[!A1&!S] fall_transition | 20 | 0.14 | mux2i_1 A0[!A1&!S] fall_transition at slew 1.3 ns load 0.0366 pF | 3.80 ps (0.72 %) | 26.47 ps | met |
| mux2i_1 A0[A1&!S] cell_rise | 20 | 0.11 | mux2i_1 A0[A1&!S] cell_rise at slew 1.343 ns load 0.01917 pF | 5.46 ps (0.57 %) | 47.83 ps | met |
| mux2i_1 A0[A1&!S] cell_fall | 20 | 0.72 | mux2i_1 A0[A1&!S] cell_fall at slew 0.9692 ns load 0.003106 pF | 1.48 ps (3.59 %) | 2.07 ps | met |
| mux2i_1 A0[A1&!S] rise_transition | 20 | 0.16 | mux2i_1 A0[A1&!S] rise_transition at slew 0.1582 ns load 0.001316 pF | 0.88 ps (0.78 %) | 5.65 ps | met |
| mux2i_1 A0[A1&!S] fall_transition | 20 | 0.13 | mux2i_1 A0[A1&!S] fall_transition at slew 0.0317 ns load 0.001434 pF | 0.27 ps (0.66 %) | 2.05 ps | met |
| mux2i_1 A1[!A0&S] cell_rise | 20 | 0.15 | mux2i_1 A1[!A0&S] cell_rise at slew 0.1582 ns load 0.001316 pF | 0.97 ps (0.74 %) | 6.54 ps | met |
| mux2i_1 A1[!A0&S] cell_fall | 20 | 0.42 | mux2i_1 A1[!A0&S] cell_fall at slew 0.9692 ns load 0.003106 pF | 1.74 ps (2.12 %) | 4.10 ps | met |
| mux2i_1 A1[!A0&S] rise_transition | 20 | 0.13 | mux2i_1 A1[!A0&S] rise_transition at slew 1.3 ns load 0.0366 pF | 6.76 ps (0.66 %) | 51.03 ps | met |
| mux2i_1 A1[!A0&S] fall_transition | 20 | 0.14 | mux2i_1 A1[!A0&S] fall_transition at slew 1.3 ns load 0.0366 pF | 3.75 ps (0.71 %) | 26.52 ps | met |
| mux2i_1 A1[A0&S] cell_rise | 20 | 0.11 | mux2i_1 A1[A0&S] cell_rise at slew 1.343 ns load 0.01917 pF | 5.47 ps (0.57 %) | 47.96 ps | met |
| mux2i_1 A1[A0&S] cell_fall | 20 | 0.71 | mux2i_1 A1[A0&S] cell_fall at slew 0.9692 ns load 0.003106 pF | 1.49 ps (3.56 %) | 2.09 ps | met |
| mux2i_1 A1[A0&S] rise_transition | 20 | 0.16 | mux2i_1 A1[A0&S] rise_transition at slew 0.1582 ns load 0.001316 pF | 0.88 ps (0.78 %) | 5.63 ps | met |
| mux2i_1 A1[A0&S] fall_transition | 20 | 0.15 | mux2i_1 A1[A0&S] fall_transition at slew 0.0317 ns load 0.001434 pF | 0.30 ps (0.75 %) | 2.04 ps | met |
| mux2i_1 S[!A0&A1] cell_rise | 20 | 0.07 | mux2i_1 S[!A0&A1] cell_rise at slew 1.343 ns load 0.01917 pF | 3.20 ps (0.36 %) | 44.70 ps | met |
| mux2i_1 S[!A0&A1] cell_fall | 20 | 0.47 | mux2i_1 S[!A0&A1] cell_fall at slew 0.9692 ns load 0.003106 pF | 1.55 ps (2.36 %) | 3.28 ps | met |
| mux2i_1 S[!A0&A1] rise_transition | 20 | 0.14 | mux2i_1 S[!A0&A1] rise_transition at slew 0.1582 ns load 0.001316 pF | 0.74 ps (0.68 %) | 5.48 ps | met |
| mux2i_1 S[!A0&A1] fall_transition | 20 | 0.11 | mux2i_1 S[!A0&A1] fall_transition at slew 1.343 ns load 0.01917 pF | 1.86 ps (0.53 %) | 17.55 ps | met |
| mux2i_1 S[A0&!A1] cell_rise | 20 | 0.11 | mux2i_1 S[A0&!A1] cell_rise at slew 0.9692 ns load 0.003106 pF | 0.95 ps (0.56 %) | 8.53 ps | met |
| mux2i_1 S[A0&!A1] cell_fall | 20 | 0.09 | mux2i_1 S[A0&!A1] cell_fall at slew 0.1582 ns load 0.001316 pF | 0.73 ps (0.45 %) | 8.08 ps | met |
| mux2i_1 S[A0&!A1] rise_transition | 20 | 0.01 | mux2i_1 S[A0&!A1] rise_transition at slew 0.1582 ns load 0.001316 pF | 0.05 ps (0.05 %) | 5.51 ps | met |
| mux2i_1 S[A0&!A1] fall_transition | 20 | 0.08 | mux2i_1 S[A0&!A1] fall_transition at slew 0.1582 ns load 0.001316 pF | 0.15 ps (0.42 %) | 2.00 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_rise | 20 | 0.26 | o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.23 ps (1.30 %) | 4.72 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_fall | 20 | 0.10 | o2bb2ai_2 A1_N[A2_N&!B1&B2] cell_fall at slew 0.01482 ns load 0.01254 pF | 0.62 ps (0.50 %) | 6.14 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] rise_transition | 20 | 0.04 | o2bb2ai_2 A1_N[A2_N&!B1&B2] rise_transition at slew 1.177 ns load 0.002612 pF | 0.12 ps (0.22 %) | 2.78 ps | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] fall_transition | 20 | 0.16 | o2bb2ai_2 A1_N[A2_N&!B1&B2] fall_transition at slew 0.1582 ns load 0.001515 pF | 0.33 ps (1.27 %) | 2.00 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_rise | 20 | 0.26 | o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.22 ps (1.28 %) | 4.77 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_fall | 20 | 0.10 | o2bb2ai_2 A1_N[A2_N&B1&!B2] cell_fall at slew 0.01482 ns load 0.01254 pF | 0.65 ps (0.49 %) | 6.63 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] rise_transition | 20 | 0.02 | o2bb2ai_2 A1_N[A2_N&B1&!B2] rise_transition at slew 0.7786 ns load 0.02846 pF | 0.24 ps (0.11 %) | 10.38 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] fall_transition | 20 | 0.11 | o2bb2ai_2 A1_N[A2_N&B1&!B2] fall_transition at slew 0.1582 ns load 0.001515 pF | 0.22 ps (0.71 %) | 2.00 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] cell_rise | 20 | 0.26 | o2bb2ai_2 A1_N[A2_N&B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.23 ps (1.30 %) | 4.71 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] cell_fall | 20 | 0.11 | o2bb2ai_2 A1_N[A2_N&B1&B2] cell_fall at slew 0.01482 ns load 0.01254 pF | 0.61 ps (0.53 %) | 5.69 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] rise_transition | 20 | 0.04 | o2bb2ai_2 A1_N[A2_N&B1&B2] rise_transition at slew 1.177 ns load 0.002612 pF | 0.12 ps (0.22 %) | 2.79 ps | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] fall_transition | 20 | 0.21 | o2bb2ai_2 A1_N[A2_N&B1&B2] fall_transition at slew 0.01482 ns load 0.01254 pF | 0.54 ps (1.03 %) | 2.62 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_rise | 20 | 0.25 | o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.24 ps (1.27 %) | 4.85 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_fall | 20 | 0.12 | o2bb2ai_2 A2_N[A1_N&!B1&B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.82 ps (0.61 %) | 6.72 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] rise_transition | 20 | 0.05 | o2bb2ai_2 A2_N[A1_N&!B1&B2] rise_transition at slew 0.2583 ns load 0.01737 pF | 0.30 ps (0.24 %) | 6.14 ps | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] fall_transition | 20 | 0.14 | o2bb2ai_2 A2_N[A1_N&!B1&B2] fall_transition at slew 0.06371 ns load 0.01188 pF | 0.43 ps (0.70 %) | 3.09 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_rise | 20 | 0.25 | o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.23 ps (1.25 %) | 4.90 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_fall | 20 | 0.11 | o2bb2ai_2 A2_N[A1_N&B1&!B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.77 ps (0.53 %) | 7.26 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] rise_transition | 20 | 0.04 | o2bb2ai_2 A2_N[A1_N&B1&!B2] rise_transition at slew 0.9692 ns load 0.004027 pF | 0.14 ps (0.18 %) | 3.75 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] fall_transition | 20 | 0.11 | o2bb2ai_2 A2_N[A1_N&B1&!B2] fall_transition at slew 0.01482 ns load 0.01254 pF | 0.39 ps (0.56 %) | 3.54 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] cell_rise | 20 | 0.26 | o2bb2ai_2 A2_N[A1_N&B1&B2] cell_rise at slew 0.9692 ns load 0.004027 pF | 1.24 ps (1.28 %) | 4.84 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] cell_fall | 20 | 0.12 | o2bb2ai_2 A2_N[A1_N&B1&B2] cell_fall at slew 0.1582 ns load 0.001515 pF | 0.81 ps (0.62 %) | 6.55 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] rise_transition | 20 | 0.05 | o2bb2ai_2 A2_N[A1_N&B1&B2] rise_transition at slew 0.2583 ns load 0.01737 pF | 0.29 ps (0.24 %) | 6.14 ps | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] fall_transition | 20 | 0.23 | o2bb2ai_2 A2_N[A1_N&B1&B2] fall_transition at slew 0.01482 ns load 0.01254 pF | 0.59 ps (1.15 %) | 2.57 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_rise | 20 | 0.11 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_rise at slew 0.7786 ns load 0.02846 pF | 3.51 ps (0.57 %) | 30.77 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_fall | 20 | 0.69 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.42 ps (3.47 %) | 2.05 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] rise_transition | 20 | 0.12 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] rise_transition at slew 0.7786 ns load 0.02846 pF | 2.72 ps (0.62 %) | 22.10 ps | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] fall_transition | 20 | 0.16 | o2bb2ai_2 B1[!A1_N&!A2_N&!B2] fall_transition at slew 0.7786 ns load 0.02846 pF | 1.79 ps (0.79 %) | 11.27 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_rise | 20 | 0.11 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_rise at slew 0.7786 ns load 0.02846 pF | 3.51 ps (0.57 %) | 30.77 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_fall | 20 | 0.69 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.42 ps (3.45 %) | 2.06 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] rise_transition | 20 | 0.12 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] rise_transition at slew 0.7786 ns load 0.02846 pF | 2.73 ps (0.62 %) | 22.11 ps | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] fall_transition | 20 | 0.16 | o2bb2ai_2 B1[!A1_N&A2_N&!B2] fall_transition at slew 0.7786 ns load 0.02846 pF | 1.80 ps (0.80 %) | 11.28 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_rise | 20 | 0.11 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_rise at slew 0.7786 ns load 0.02846 pF | 3.51 ps (0.57 %) | 30.77 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_fall | 20 | 0.69 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.42 ps (3.45 %) | 2.06 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] rise_transition | 20 | 0.12 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] rise_transition at slew 0.7786 ns load 0.02846 pF | 2.73 ps (0.62 %) | 22.11 ps | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] fall_transition | 20 | 0.16 | o2bb2ai_2 B1[A1_N&!A2_N&!B2] fall_transition at slew 0.7786 ns load 0.02846 pF | 1.80 ps (0.80 %) | 11.28 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_rise | 20 | 0.13 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_rise at slew 0.7786 ns load 0.02846 pF | 4.32 ps (0.67 %) | 32.01 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_fall | 20 | 0.74 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.49 ps (44.99 %) | 2.00 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] rise_transition | 20 | 0.17 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] rise_transition at slew 0.7786 ns load 0.02846 pF | 3.80 ps (0.83 %) | 22.78 ps | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] fall_transition | 20 | 0.17 | o2bb2ai_2 B2[!A1_N&!A2_N&!B1] fall_transition at slew 0.7786 ns load 0.02846 pF | 1.83 ps (0.83 %) | 11.06 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_rise | 20 | 0.13 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_rise at slew 0.7786 ns load 0.02846 pF | 4.32 ps (0.67 %) | 32.01 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_fall | 20 | 0.74 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.49 ps (42.70 %) | 2.00 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] rise_transition | 20 | 0.17 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] rise_transition at slew 0.7786 ns load 0.02846 pF | 3.81 ps (0.84 %) | 22.79 ps | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] fall_transition | 20 | 0.17 | o2bb2ai_2 B2[!A1_N&A2_N&!B1] fall_transition at slew 0.7786 ns load 0.02846 pF | 1.83 ps (0.83 %) | 11.06 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_rise | 20 | 0.13 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_rise at slew 0.7786 ns load 0.02846 pF | 4.32 ps (0.67 %) | 32.01 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_fall | 20 | 0.74 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] cell_fall at slew 0.9692 ns load 0.004027 pF | 1.49 ps (42.70 %) | 2.00 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] rise_transition | 20 | 0.17 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] rise_transition at slew 0.7786 ns load 0.02846 pF | 3.81 ps (0.84 %) | 22.79 ps | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] fall_transition | 20 | 0.17 | o2bb2ai_2 B2[A1_N&!A2_N&!B1] fall_transition at slew 0.7786 ns load 0.02846 pF | 1.83 ps (0.83 %) | 11.06 ps | met |
| inv_8 A cell_rise | 20 | 0.14 | inv_8 A cell_rise at slew 0.3945 ns load 0.05957 pF | 1.70 ps (0.70 %) | 12.17 ps | met |
| inv_8 A cell_fall | 20 | 0.69 | inv_8 A cell_fall at slew 1.3 ns load 0.09851 pF | 3.19 ps (3.45 %) | 4.61 ps | met |
| inv_8 A rise_transition | 20 | 0.19 | inv_8 A rise_transition at slew 1.3 ns load 0.09851 pF | 3.35 ps (0.96 %) | 17.45 ps | met |
| inv_8 A fall_transition | 20 | 0.27 | inv_8 A fall_transition at slew 0.01482 ns load 0.0428 pF | 0.54 ps (1.92 %) | 2.00 ps | met |
| nand2_1 A cell_rise | 20 | 0.16 | nand2_1 A cell_rise at slew 0.1582 ns load 0.001585 pF | 0.83 ps (0.82 %) | 5.03 ps | met |
| nand2_1 A cell_fall | 20 | 0.53 | nand2_1 A cell_fall at slew 0.9692 ns load 0.003921 pF | 1.38 ps (2.65 %) | 2.60 ps | met |
| nand2_1 A rise_transition | 20 | 0.28 | nand2_1 A rise_transition at slew 0.7786 ns load 0.03334 pF | 6.40 ps (1.40 %) | 22.89 ps | met |
| nand2_1 A fall_transition | 20 | 0.21 | nand2_1 A fall_transition at slew 0.7786 ns load 0.03334 pF | 4.02 ps (1.03 %) | 19.58 ps | met |
| nand2_1 B cell_rise | 20 | 0.15 | nand2_1 B cell_rise at slew 0.1582 ns load 0.001585 pF | 0.88 ps (0.77 %) | 5.74 ps | met |
| nand2_1 B cell_fall | 20 | 0.60 | nand2_1 B cell_fall at slew 0.9692 ns load 0.003921 pF | 1.32 ps (2.99 %) | 2.20 ps | met |
| nand2_1 B rise_transition | 20 | 0.27 | nand2_1 B rise_transition at slew 0.7786 ns load 0.03334 pF | 6.19 ps (1.33 %) | 23.29 ps | met |
| nand2_1 B fall_transition | 20 | 0.12 | nand2_1 B fall_transition at slew 1.302 ns load 0.0947 pF | 4.76 ps (0.58 %) | 40.86 ps | met |
| buf_1 A cell_rise | 20 | 0.26 | buf_1 A cell_rise at slew 0.9692 ns load 0.003973 pF | 1.20 ps (1.28 %) | 4.70 ps | met |
| buf_1 A cell_fall | 20 | 0.13 | buf_1 A cell_fall at slew 0.1582 ns load 0.001504 pF | 0.92 ps (0.66 %) | 6.96 ps | met |
| buf_1 A rise_transition | 20 | 0.03 | buf_1 A rise_transition at slew 0.01893 ns load 0.004438 pF | 0.12 ps (0.15 %) | 4.23 ps | met |
| buf_1 A fall_transition | 20 | 0.38 | buf_1 A fall_transition at slew 0.01893 ns load 0.004438 pF | 0.76 ps (1.89 %) | 2.01 ps | met |

## leakage_power_sample125: against the independent path's energy balance (the sum of every device's dissipation) (bound 1 %)
- xor2_1 leakage_power !A&!B: written 0.629605, independent 0.629594: 0.002 % met
- xor2_1 leakage_power !A&B: written 0.601534, independent 0.601523: 0.002 % met
- xor2_1 leakage_power A&!B: written 0.654127, independent 0.654115: 0.002 % met
- xor2_1 leakage_power A&B: written 0.0826755, independent 0.0826757: 0.000 % met
- a21oi_1 leakage_power !A1&!A2&!B1: written 0.348323, independent 0.348316: 0.002 % met
- a21oi_1 leakage_power !A1&!A2&B1: written 0.0265688, independent 0.0265689: 0.000 % met
- a21oi_1 leakage_power !A1&A2&!B1: written 0.60241, independent 0.602399: 0.002 % met
- a21oi_1 leakage_power !A1&A2&B1: written 0.0265689, independent 0.0265689: 0.000 % met
- a21oi_1 leakage_power A1&!A2&!B1: written 0.556201, independent 0.556191: 0.002 % met
- a21oi_1 leakage_power A1&!A2&B1: written 0.0265689, independent 0.0265689: 0.000 % met
- a21oi_1 leakage_power A1&A2&!B1: written 0.0561244, independent 0.0561244: 0.000 % met
- a21oi_1 leakage_power A1&A2&B1: written 0.0264177, independent 0.0264179: 0.001 % met
- nor3_2 leakage_power !A&!B&!C: written 1.80601, independent 1.80598: 0.002 % met
- nor3_2 leakage_power !A&!B&C: written 0.0164437, independent 0.0164438: 0.000 % met
- nor3_2 leakage_power !A&B&!C: written 0.0635039, independent 0.0635039: 0.000 % met
- nor3_2 leakage_power !A&B&C: written 0.0160909, independent 0.0160907: 0.001 % met
- nor3_2 leakage_power A&!B&!C: written 0.116829, independent 0.116829: 0.000 % met
- nor3_2 leakage_power A&!B&C: written 0.0162582, independent 0.0162584: 0.001 % met
- nor3_2 leakage_power A&B&!C: written 0.0632916, independent 0.0632915: 0.000 % met
- nor3_2 leakage_power A&B&C: written 0.0160905, independent 0.0160905: 0.000 % met
- mux2i_1 leakage_power !A0&!A1&!S: written 0.672895, independent 0.672883: 0.002 % met
- mux2i_1 leakage_power !A0&!A1&S: written 0.388309, independent 0.388303: 0.002 % met
- mux2i_1 leakage_power !A0&A1&!S: written 0.887178, independent 0.887162: 0.002 % met
- mux2i_1 leakage_power !A0&A1&S: written 0.0870676, independent 0.0870676: 0.000 % met
- mux2i_1 leakage_power A0&!A1&!S: written 0.337908, independent 0.337903: 0.002 % met
- mux2i_1 leakage_power A0&!A1&S: written 0.602311, independent 0.6023: 0.002 % met
- mux2i_1 leakage_power A0&A1&!S: written 0.328507, independent 0.328501: 0.002 % met
- mux2i_1 leakage_power A0&A1&S: written 0.0446702, independent 0.0446704: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&!B1&!B2: written 1.08885, independent 1.08883: 0.001 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&!B1&B2: written 0.125292, independent 0.125291: 0.001 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&B1&!B2: written 0.136086, independent 0.136084: 0.001 % met
- o2bb2ai_2 leakage_power !A1_N&!A2_N&B1&B2: written 0.124371, independent 0.12437: 0.000 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&!B1&!B2: written 1.50405, independent 1.50403: 0.001 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&!B1&B2: written 0.540495, independent 0.540488: 0.001 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&B1&!B2: written 0.551288, independent 0.551281: 0.001 % met
- o2bb2ai_2 leakage_power !A1_N&A2_N&B1&B2: written 0.539575, independent 0.539567: 0.002 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&!B1&!B2: written 1.59845, independent 1.59842: 0.002 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&!B1&B2: written 0.634891, independent 0.63488: 0.002 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&B1&!B2: written 0.645684, independent 0.645673: 0.002 % met
- o2bb2ai_2 leakage_power A1_N&!A2_N&B1&B2: written 0.633969, independent 0.633958: 0.002 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&!B1&!B2: written 0.192143, independent 0.19214: 0.001 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&!B1&B2: written 0.634891, independent 0.63488: 0.002 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&B1&!B2: written 0.634891, independent 0.63488: 0.002 % met
- o2bb2ai_2 leakage_power A1_N&A2_N&B1&B2: written 0.634893, independent 0.634882: 0.002 % met
- inv_8 leakage_power !A: written 2.40803, independent 2.40798: 0.002 % met
- inv_8 leakage_power A: written 0.0657749, independent 0.065775: 0.000 % met
- nand2_1 leakage_power !A&!B: written 0.0565796, independent 0.0565788: 0.001 % met
- nand2_1 leakage_power !A&B: written 0.311379, independent 0.311373: 0.002 % met
- nand2_1 leakage_power A&!B: written 0.264178, independent 0.264177: 0.000 % met
- nand2_1 leakage_power A&B: written 0.0164437, independent 0.0164438: 0.000 % met
- buf_1 leakage_power !A: written 0.226553, independent 0.22655: 0.002 % met
- buf_1 leakage_power A: written 0.226554, independent 0.22655: 0.002 % met

## capacitance_sample125: against the independent path's input charge (bound 1 %)
- xor2_1 A rise_capacitance: written 0.00454569, independent 0.00454715: 0.032 % met
- xor2_1 A fall_capacitance: written 0.00454158, independent 0.0045418: 0.005 % met
- xor2_1 B rise_capacitance: written 0.00441604, independent 0.00441246: 0.081 % met
- xor2_1 B fall_capacitance: written 0.00448125, independent 0.00448111: 0.003 % met
- a21oi_1 A1 rise_capacitance: written 0.00265779, independent 0.0026596: 0.068 % met
- a21oi_1 A1 fall_capacitance: written 0.00268453, independent 0.00268439: 0.005 % met
- a21oi_1 A2 rise_capacitance: written 0.00243503, independent 0.00243657: 0.063 % met
- a21oi_1 A2 fall_capacitance: written 0.00243829, independent 0.0024403: 0.082 % met
- a21oi_1 B1 rise_capacitance: written 0.00262426, independent 0.00262438: 0.005 % met
- a21oi_1 B1 fall_capacitance: written 0.00262431, independent 0.00262434: 0.001 % met
- nor3_2 A rise_capacitance: written 0.00480758, independent 0.00480992: 0.049 % met
- nor3_2 A fall_capacitance: written 0.00486625, independent 0.00486746: 0.025 % met
- nor3_2 B rise_capacitance: written 0.00488945, independent 0.00489092: 0.030 % met
- nor3_2 B fall_capacitance: written 0.00492256, independent 0.00492429: 0.035 % met
- nor3_2 C rise_capacitance: written 0.00493897, independent 0.00493916: 0.004 % met
- nor3_2 C fall_capacitance: written 0.0049372, independent 0.00493873: 0.031 % met
- mux2i_1 A0 rise_capacitance: written 0.00250101, independent 0.00250115: 0.005 % met
- mux2i_1 A0 fall_capacitance: written 0.00250003, independent 0.00250101: 0.039 % met
- mux2i_1 A1 rise_capacitance: written 0.00273627, independent 0.00273728: 0.037 % met
- mux2i_1 A1 fall_capacitance: written 0.00275083, independent 0.00275362: 0.101 % met
- mux2i_1 S rise_capacitance: written 0.00508348, independent 0.00508466: 0.023 % met
- mux2i_1 S fall_capacitance: written 0.00507721, independent 0.00507902: 0.036 % met
- o2bb2ai_2 A1_N rise_capacitance: written 0.00535705, independent 0.00535609: 0.018 % met
- o2bb2ai_2 A1_N fall_capacitance: written 0.00530919, independent 0.00531209: 0.055 % met
- o2bb2ai_2 A2_N rise_capacitance: written 0.00483074, independent 0.00483089: 0.003 % met
- o2bb2ai_2 A2_N fall_capacitance: written 0.00483123, independent 0.00483087: 0.007 % met
- o2bb2ai_2 B1 rise_capacitance: written 0.00526844, independent 0.00526994: 0.028 % met
- o2bb2ai_2 B1 fall_capacitance: written 0.00524738, independent 0.00525131: 0.075 % met
- o2bb2ai_2 B2 rise_capacitance: written 0.00476941, independent 0.0047701: 0.015 % met
- o2bb2ai_2 B2 fall_capacitance: written 0.00471356, independent 0.00471785: 0.091 % met
- inv_8 A rise_capacitance: written 0.0196222, independent 0.0196211: 0.006 % met
- inv_8 A fall_capacitance: written 0.0196202, independent 0.019621: 0.004 % met
- nand2_1 A rise_capacitance: written 0.00254238, independent 0.00254233: 0.002 % met
- nand2_1 A fall_capacitance: written 0.00254251, independent 0.00254232: 0.008 % met
- nand2_1 B rise_capacitance: written 0.00249389, independent 0.00249394: 0.002 % met
- nand2_1 B fall_capacitance: written 0.00247281, independent 0.00247526: 0.099 % met
- buf_1 A rise_capacitance: written 0.00227953, independent 0.00227958: 0.002 % met
- buf_1 A fall_capacitance: written 0.00227955, independent 0.00227958: 0.002 % met

## unseen_surfaces: worst error per arc and entry type (bound 5 % or 2 ps, whichever is larger, at each point)
The judged figure of each group is its worst error over the limit at its own point; the error and the limit are those of that point.
| arc entry | points | worst error / limit | at | error there | limit there | verdict |
|---|---|---|---|---|---|---|
| xor2_1 A->X[!B] cell_rise | 20 | 0.40 | xor2_1 A->X[!B] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 3.72 ps (2.00 %) | 9.28 ps | met |
| xor2_1 A->X[!B] cell_fall | 20 | 0.32 | xor2_1 A->X[!B] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 3.05 ps (1.58 %) | 9.66 ps | met |
| xor2_1 A->X[!B] rise_transition | 20 | 0.24 | xor2_1 A->X[!B] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.84 ps (1.18 %) | 7.82 ps | met |
| xor2_1 A->X[!B] fall_transition | 20 | 0.57 | xor2_1 A->X[!B] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 1.15 ps (2.93 %) | 2.00 ps | met |
| xor2_1 A->X[B] cell_rise | 20 | 0.23 | xor2_1 A->X[B] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 2.32 ps (1.16 %) | 9.96 ps | met |
| xor2_1 A->X[B] cell_fall | 20 | 0.14 | xor2_1 A->X[B] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.67 ps (0.69 %) | 4.90 ps | met |
| xor2_1 A->X[B] rise_transition | 20 | 0.23 | xor2_1 A->X[B] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.95 ps (1.16 %) | 8.45 ps | met |
| xor2_1 A->X[B] fall_transition | 20 | 0.11 | xor2_1 A->X[B] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.40 ps (0.55 %) | 3.60 ps | met |
| xor2_1 B->X[!A] cell_rise | 20 | 0.31 | xor2_1 B->X[!A] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 3.13 ps (1.57 %) | 9.99 ps | met |
| xor2_1 B->X[!A] cell_fall | 20 | 0.35 | xor2_1 B->X[!A] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.97 ps (1.74 %) | 8.53 ps | met |
| xor2_1 B->X[!A] rise_transition | 20 | 0.24 | xor2_1 B->X[!A] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.28 ps (1.19 %) | 9.57 ps | met |
| xor2_1 B->X[!A] fall_transition | 20 | 0.59 | xor2_1 B->X[!A] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 1.17 ps (2.98 %) | 2.00 ps | met |
| xor2_1 B->X[A] cell_rise | 20 | 0.24 | xor2_1 B->X[A] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.26 ps (1.19 %) | 9.48 ps | met |
| xor2_1 B->X[A] cell_fall | 20 | 0.16 | xor2_1 B->X[A] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.74 ps (0.80 %) | 4.64 ps | met |
| xor2_1 B->X[A] rise_transition | 20 | 0.23 | xor2_1 B->X[A] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.79 ps (1.14 %) | 7.82 ps | met |
| xor2_1 B->X[A] fall_transition | 20 | 0.21 | xor2_1 B->X[A] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.76 ps (1.05 %) | 3.60 ps | met |
| a21oi_1 A1->Y cell_rise | 20 | 0.24 | a21oi_1 A1->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.10 ps (1.20 %) | 8.76 ps | met |
| a21oi_1 A1->Y cell_fall | 20 | 0.17 | a21oi_1 A1->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.78 ps (0.87 %) | 4.47 ps | met |
| a21oi_1 A1->Y rise_transition | 20 | 0.23 | a21oi_1 A1->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.53 ps (1.15 %) | 6.64 ps | met |
| a21oi_1 A1->Y fall_transition | 20 | 0.23 | a21oi_1 A1->Y fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.77 ps (1.17 %) | 3.29 ps | met |
| a21oi_1 A2->Y cell_rise | 20 | 0.25 | a21oi_1 A2->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 2.31 ps (1.23 %) | 9.35 ps | met |
| a21oi_1 A2->Y cell_fall | 20 | 0.14 | a21oi_1 A2->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.68 ps (0.72 %) | 4.72 ps | met |
| a21oi_1 A2->Y rise_transition | 20 | 0.23 | a21oi_1 A2->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.80 ps (1.17 %) | 7.67 ps | met |
| a21oi_1 A2->Y fall_transition | 20 | 0.13 | a21oi_1 A2->Y fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.42 ps (0.63 %) | 3.30 ps | met |
| a21oi_1 B1->Y[!A1&!A2] cell_rise | 20 | 0.25 | a21oi_1 B1->Y[!A1&!A2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.36 ps (1.25 %) | 5.43 ps | met |
| a21oi_1 B1->Y[!A1&!A2] cell_fall | 20 | 0.23 | a21oi_1 B1->Y[!A1&!A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.56 ps (1.13 %) | 2.48 ps | met |
| a21oi_1 B1->Y[!A1&!A2] rise_transition | 20 | 0.19 | a21oi_1 B1->Y[!A1&!A2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.95 ps (0.94 %) | 5.05 ps | met |
| a21oi_1 B1->Y[!A1&!A2] fall_transition | 20 | 0.37 | a21oi_1 B1->Y[!A1&!A2] fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | 0.74 ps (2.90 %) | 2.00 ps | met |
| a21oi_1 B1->Y[!A1&A2] cell_rise | 20 | 0.25 | a21oi_1 B1->Y[!A1&A2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.69 ps (1.25 %) | 6.75 ps | met |
| a21oi_1 B1->Y[!A1&A2] cell_fall | 20 | 0.23 | a21oi_1 B1->Y[!A1&A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.58 ps (1.15 %) | 2.50 ps | met |
| a21oi_1 B1->Y[!A1&A2] rise_transition | 20 | 0.20 | a21oi_1 B1->Y[!A1&A2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.38 ps (0.99 %) | 6.98 ps | met |
| a21oi_1 B1->Y[!A1&A2] fall_transition | 20 | 0.36 | a21oi_1 B1->Y[!A1&A2] fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | 0.71 ps (2.81 %) | 2.00 ps | met |
| a21oi_1 B1->Y[A1&!A2] cell_rise | 20 | 0.25 | a21oi_1 B1->Y[A1&!A2] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 1.92 ps (1.24 %) | 7.74 ps | met |
| a21oi_1 B1->Y[A1&!A2] cell_fall | 20 | 0.21 | a21oi_1 B1->Y[A1&!A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.53 ps (1.05 %) | 2.52 ps | met |
| a21oi_1 B1->Y[A1&!A2] rise_transition | 20 | 0.24 | a21oi_1 B1->Y[A1&!A2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.84 ps (1.20 %) | 7.67 ps | met |
| a21oi_1 B1->Y[A1&!A2] fall_transition | 20 | 0.12 | a21oi_1 B1->Y[A1&!A2] fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.24 ps (0.72 %) | 2.00 ps | met |
| nor3_2 A->Y cell_rise | 20 | 0.23 | nor3_2 A->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 2.52 ps (1.16 %) | 10.84 ps | met |
| nor3_2 A->Y cell_fall | 20 | 0.41 | nor3_2 A->Y cell_fall at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.82 ps (2.67 %) | 2.00 ps | met |
| nor3_2 A->Y rise_transition | 20 | 0.26 | nor3_2 A->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.32 ps (1.32 %) | 8.80 ps | met |
| nor3_2 A->Y fall_transition | 20 | 0.38 | nor3_2 A->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.75 ps (2.40 %) | 2.00 ps | met |
| nor3_2 B->Y cell_rise | 20 | 0.23 | nor3_2 B->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 2.22 ps (1.15 %) | 9.65 ps | met |
| nor3_2 B->Y cell_fall | 20 | 0.28 | nor3_2 B->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.75 ps (1.39 %) | 2.69 ps | met |
| nor3_2 B->Y rise_transition | 20 | 0.26 | nor3_2 B->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.28 ps (1.29 %) | 8.80 ps | met |
| nor3_2 B->Y fall_transition | 20 | 0.33 | nor3_2 B->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.66 ps (2.39 %) | 2.00 ps | met |
| nor3_2 C->Y cell_rise | 20 | 0.25 | nor3_2 C->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 1.70 ps (1.27 %) | 6.68 ps | met |
| nor3_2 C->Y cell_fall | 20 | 0.15 | nor3_2 C->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.34 ps (0.75 %) | 2.26 ps | met |
| nor3_2 C->Y rise_transition | 20 | 0.23 | nor3_2 C->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.99 ps (1.15 %) | 8.67 ps | met |
| nor3_2 C->Y fall_transition | 20 | 0.23 | nor3_2 C->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | 0.46 ps (2.01 %) | 2.00 ps | met |
| mux2i_1 A0->Y[!A1&!S] cell_rise | 20 | 0.23 | mux2i_1 A0->Y[!A1&!S] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.55 ps (1.13 %) | 6.84 ps | met |
| mux2i_1 A0->Y[!A1&!S] cell_fall | 20 | 0.17 | mux2i_1 A0->Y[!A1&!S] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.75 ps (0.87 %) | 4.33 ps | met |
| mux2i_1 A0->Y[!A1&!S] rise_transition | 20 | 0.12 | mux2i_1 A0->Y[!A1&!S] rise_transition at {'dvth_p': 2.22, 'dvth_n': -2.39, 'dl_p': 2.37, 'dl_n': 0.87} | 1.17 ps (0.59 %) | 9.93 ps | met |
| mux2i_1 A0->Y[!A1&!S] fall_transition | 20 | 0.23 | mux2i_1 A0->Y[!A1&!S] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.70 ps (1.13 %) | 3.11 ps | met |
| mux2i_1 A0->Y[A1&!S] cell_rise | 20 | 0.26 | mux2i_1 A0->Y[A1&!S] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 2.15 ps (1.29 %) | 8.37 ps | met |
| mux2i_1 A0->Y[A1&!S] cell_fall | 20 | 0.20 | mux2i_1 A0->Y[A1&!S] cell_fall at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.40 ps (0.99 %) | 2.03 ps | met |
| mux2i_1 A0->Y[A1&!S] rise_transition | 20 | 0.26 | mux2i_1 A0->Y[A1&!S] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 2.07 ps (1.28 %) | 8.09 ps | met |
| mux2i_1 A0->Y[A1&!S] fall_transition | 20 | 0.15 | mux2i_1 A0->Y[A1&!S] fall_transition at {'dvth_p': -1.31, 'dvth_n': 2.16, 'dl_p': 2.47, 'dl_n': -0.13} | 0.55 ps (0.75 %) | 3.70 ps | met |
| mux2i_1 A1->Y[!A0&S] cell_rise | 20 | 0.22 | mux2i_1 A1->Y[!A0&S] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.57 ps (1.11 %) | 7.07 ps | met |
| mux2i_1 A1->Y[!A0&S] cell_fall | 20 | 0.16 | mux2i_1 A1->Y[!A0&S] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.77 ps (0.82 %) | 4.67 ps | met |
| mux2i_1 A1->Y[!A0&S] rise_transition | 20 | 0.23 | mux2i_1 A1->Y[!A0&S] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.35 ps (1.15 %) | 10.18 ps | met |
| mux2i_1 A1->Y[!A0&S] fall_transition | 20 | 0.25 | mux2i_1 A1->Y[!A0&S] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.83 ps (1.23 %) | 3.36 ps | met |
| mux2i_1 A1->Y[A0&S] cell_rise | 20 | 0.25 | mux2i_1 A1->Y[A0&S] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 2.15 ps (1.25 %) | 8.57 ps | met |
| mux2i_1 A1->Y[A0&S] cell_fall | 20 | 0.23 | mux2i_1 A1->Y[A0&S] cell_fall at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.48 ps (1.16 %) | 2.06 ps | met |
| mux2i_1 A1->Y[A0&S] rise_transition | 20 | 0.25 | mux2i_1 A1->Y[A0&S] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 2.04 ps (1.27 %) | 8.05 ps | met |
| mux2i_1 A1->Y[A0&S] fall_transition | 20 | 0.17 | mux2i_1 A1->Y[A0&S] fall_transition at {'dvth_p': -1.31, 'dvth_n': 2.16, 'dl_p': 2.47, 'dl_n': -0.13} | 0.62 ps (0.84 %) | 3.68 ps | met |
| mux2i_1 S->Y[!A0&A1] cell_rise | 20 | 0.27 | mux2i_1 S->Y[!A0&A1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 2.58 ps (1.35 %) | 9.53 ps | met |
| mux2i_1 S->Y[!A0&A1] cell_fall | 20 | 0.16 | mux2i_1 S->Y[!A0&A1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.74 ps (0.78 %) | 4.74 ps | met |
| mux2i_1 S->Y[!A0&A1] rise_transition | 20 | 0.26 | mux2i_1 S->Y[!A0&A1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 2.11 ps (1.32 %) | 8.01 ps | met |
| mux2i_1 S->Y[!A0&A1] fall_transition | 20 | 0.15 | mux2i_1 S->Y[!A0&A1] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | 0.48 ps (0.73 %) | 3.30 ps | met |
| mux2i_1 S->Y[A0&!A1] cell_rise | 20 | 0.31 | mux2i_1 S->Y[A0&!A1] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 3.50 ps (1.57 %) | 11.16 ps | met |
| mux2i_1 S->Y[A0&!A1] cell_fall | 20 | 0.33 | mux2i_1 S->Y[A0&!A1] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.11 ps (1.67 %) | 6.33 ps | met |
| mux2i_1 S->Y[A0&!A1] rise_transition | 20 | 0.25 | mux2i_1 S->Y[A0&!A1] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.31 ps (1.23 %) | 9.38 ps | met |
| mux2i_1 S->Y[A0&!A1] fall_transition | 20 | 0.40 | mux2i_1 S->Y[A0&!A1] fall_transition at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.84 ps (2.02 %) | 2.07 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] cell_rise | 20 | 0.30 | o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.46 ps (1.52 %) | 4.81 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] cell_fall | 20 | 0.34 | o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.07 ps (1.70 %) | 6.08 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] rise_transition | 20 | 0.30 | o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.71 ps (1.49 %) | 2.38 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] fall_transition | 20 | 0.54 | o2bb2ai_2 A1_N->Y[A2_N&!B1&B2] fall_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 1.08 ps (3.73 %) | 2.00 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] cell_rise | 20 | 0.30 | o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.47 ps (1.52 %) | 4.84 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] cell_fall | 20 | 0.36 | o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.38 ps (1.81 %) | 6.55 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] rise_transition | 20 | 0.65 | o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.93 ps (3.23 %) | 2.99 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] fall_transition | 20 | 0.48 | o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] fall_transition at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.96 ps (2.77 %) | 2.00 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&B2] cell_rise | 20 | 0.30 | o2bb2ai_2 A1_N->Y[A2_N&B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.45 ps (1.52 %) | 4.77 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&B2] cell_fall | 20 | 0.33 | o2bb2ai_2 A1_N->Y[A2_N&B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.96 ps (1.67 %) | 5.88 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&B2] rise_transition | 20 | 0.30 | o2bb2ai_2 A1_N->Y[A2_N&B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.71 ps (1.48 %) | 2.38 ps | met |
| o2bb2ai_2 A1_N->Y[A2_N&B1&B2] fall_transition | 20 | 0.51 | o2bb2ai_2 A1_N->Y[A2_N&B1&B2] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 1.02 ps (3.99 %) | 2.00 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] cell_rise | 20 | 0.30 | o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.41 ps (1.50 %) | 4.72 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] cell_fall | 20 | 0.28 | o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.45 ps (1.39 %) | 5.21 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] rise_transition | 20 | 0.30 | o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.72 ps (1.51 %) | 2.38 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] fall_transition | 20 | 0.38 | o2bb2ai_2 A2_N->Y[A1_N&!B1&B2] fall_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.75 ps (1.98 %) | 2.00 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] cell_rise | 20 | 0.30 | o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.42 ps (1.49 %) | 4.75 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] cell_fall | 20 | 0.31 | o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.76 ps (1.56 %) | 5.63 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] rise_transition | 20 | 0.65 | o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.94 ps (3.23 %) | 3.00 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] fall_transition | 20 | 0.43 | o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] fall_transition at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | 0.86 ps (2.53 %) | 2.00 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&B2] cell_rise | 20 | 0.30 | o2bb2ai_2 A2_N->Y[A1_N&B1&B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.40 ps (1.50 %) | 4.68 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&B2] cell_fall | 20 | 0.27 | o2bb2ai_2 A2_N->Y[A1_N&B1&B2] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.33 ps (1.33 %) | 5.02 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&B2] rise_transition | 20 | 0.31 | o2bb2ai_2 A2_N->Y[A1_N&B1&B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.74 ps (1.54 %) | 2.39 ps | met |
| o2bb2ai_2 A2_N->Y[A1_N&B1&B2] fall_transition | 20 | 0.36 | o2bb2ai_2 A2_N->Y[A1_N&B1&B2] fall_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 0.72 ps (2.29 %) | 2.00 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] cell_rise | 20 | 0.22 | o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.06 ps (1.11 %) | 9.25 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] cell_fall | 20 | 0.18 | o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.78 ps (0.90 %) | 4.30 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] rise_transition | 20 | 0.26 | o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.64 ps (1.30 %) | 6.28 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] fall_transition | 20 | 0.16 | o2bb2ai_2 B1->Y[!A1_N&!A2_N&!B2] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.49 ps (0.79 %) | 3.08 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] cell_rise | 20 | 0.22 | o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.07 ps (1.12 %) | 9.22 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] cell_fall | 20 | 0.19 | o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] cell_fall at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.49 ps (0.93 %) | 2.63 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] rise_transition | 20 | 0.26 | o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.64 ps (1.29 %) | 6.32 ps | met |
| o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] fall_transition | 20 | 0.16 | o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.51 ps (0.82 %) | 3.12 ps | met |
| o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] cell_rise | 20 | 0.22 | o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 2.07 ps (1.12 %) | 9.22 ps | met |
| o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] cell_fall | 20 | 0.19 | o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] cell_fall at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.49 ps (0.93 %) | 2.63 ps | met |
| o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] rise_transition | 20 | 0.26 | o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.64 ps (1.29 %) | 6.32 ps | met |
| o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] fall_transition | 20 | 0.16 | o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.51 ps (0.82 %) | 3.12 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] cell_rise | 20 | 0.26 | o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 1.86 ps (1.31 %) | 7.08 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] cell_fall | 20 | 0.22 | o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.77 ps (1.10 %) | 3.49 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] rise_transition | 20 | 0.25 | o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.55 ps (1.23 %) | 6.28 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] fall_transition | 20 | 0.14 | o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.30 ps (0.70 %) | 2.13 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] cell_rise | 20 | 0.27 | o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 1.87 ps (1.33 %) | 7.05 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] cell_fall | 20 | 0.22 | o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.79 ps (1.11 %) | 3.53 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] rise_transition | 20 | 0.25 | o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.55 ps (1.23 %) | 6.32 ps | met |
| o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] fall_transition | 20 | 0.14 | o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.31 ps (0.71 %) | 2.17 ps | met |
| o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] cell_rise | 20 | 0.27 | o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 1.87 ps (1.33 %) | 7.05 ps | met |
| o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] cell_fall | 20 | 0.22 | o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | 0.79 ps (1.11 %) | 3.53 ps | met |
| o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] rise_transition | 20 | 0.25 | o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.55 ps (1.23 %) | 6.32 ps | met |
| o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] fall_transition | 20 | 0.14 | o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] fall_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.31 ps (0.71 %) | 2.17 ps | met |
| inv_8 A->Y cell_rise | 20 | 0.34 | inv_8 A->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 0.91 ps (1.71 %) | 2.67 ps | met |
| inv_8 A->Y cell_fall | 20 | 0.11 | inv_8 A->Y cell_fall at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | 0.22 ps (0.88 %) | 2.00 ps | met |
| inv_8 A->Y rise_transition | 20 | 0.89 | inv_8 A->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | 1.77 ps (6.57 %) | 2.00 ps | met |
| inv_8 A->Y fall_transition | 20 | 0.13 | inv_8 A->Y fall_transition at {'dvth_p': 0.75, 'dvth_n': 2.15, 'dl_p': 0.11, 'dl_n': -1.88} | 0.26 ps (1.50 %) | 2.00 ps | met |
| nand2_1 A->Y cell_rise | 20 | 0.24 | nand2_1 A->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.08 ps (1.18 %) | 4.58 ps | met |
| nand2_1 A->Y cell_fall | 20 | 0.25 | nand2_1 A->Y cell_fall at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | 0.55 ps (1.26 %) | 2.17 ps | met |
| nand2_1 A->Y rise_transition | 20 | 0.29 | nand2_1 A->Y rise_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 0.62 ps (1.46 %) | 2.12 ps | met |
| nand2_1 A->Y fall_transition | 20 | 0.18 | nand2_1 A->Y fall_transition at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.37 ps (0.88 %) | 2.09 ps | met |
| nand2_1 B->Y cell_rise | 20 | 0.23 | nand2_1 B->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.23 ps (1.16 %) | 5.31 ps | met |
| nand2_1 B->Y cell_fall | 20 | 0.17 | nand2_1 B->Y cell_fall at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | 0.42 ps (0.83 %) | 2.49 ps | met |
| nand2_1 B->Y rise_transition | 20 | 0.22 | nand2_1 B->Y rise_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 0.52 ps (1.10 %) | 2.36 ps | met |
| nand2_1 B->Y fall_transition | 20 | 0.15 | nand2_1 B->Y fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | 0.31 ps (0.75 %) | 2.09 ps | met |
| buf_1 A->X cell_rise | 20 | 0.41 | buf_1 A->X cell_rise at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | 1.52 ps (2.03 %) | 3.73 ps | met |
| buf_1 A->X cell_fall | 20 | 0.30 | buf_1 A->X cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | 1.68 ps (1.50 %) | 5.59 ps | met |
| buf_1 A->X rise_transition | 20 | 0.27 | buf_1 A->X rise_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | 0.64 ps (1.33 %) | 2.41 ps | met |
| buf_1 A->X fall_transition | 20 | 0.62 | buf_1 A->X fall_transition at {'dvth_p': -0.79, 'dvth_n': -1.63, 'dl_p': 2.59, 'dl_n': 0.17} | 1.24 ps (4.03 %) | 2.00 ps | met |

## Table cell centres, nom125: worst error over the limit per arc (5 % or 2 ps, whichever is larger, at each centre)
Each table cell's centre (both intervals' midpoints), where OpenSTA's bilinear interpolation is the mean of the four corners, simulated by the independent path (checks.indep_arcs). Before: the table on the sign-off index alone (the kit's points and the midpoints) at the centres of its cells, a score. After: the written table, whose index the refinement (ucurve.sim.charz.refine_centres) halved where the product's own centre missed, at the centres of its cells: the gate. The refinement chose its cells by the product's simulations at the same centres, so these are not held-out points; the unseen Liberty points above, placed before and not read by the refinement, are. Cells judged: every cell of every table.
| arc | before: worst / limit | entry, where | after: centres | worst / limit | entry, where | verdict |
|---|---|---|---|---|---|---|
| a21oi_1 A1 | 0.30 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.01401-0.02312 pF | 144 | 0.30 | cell_fall at cell slew 0.6507-1.075 ns load 0.01401-0.02312 pF | met |
| a21oi_1 A2 | 0.28 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.00609-0.01005 pF | 144 | 0.28 | cell_fall at cell slew 0.6507-1.075 ns load 0.00609-0.01005 pF | met |
| a21oi_1 B1[!A1&!A2] | 0.46 | cell_fall at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008252 pF | 144 | 0.46 | cell_fall at cell slew 0.6507-1.075 ns load 0.0005-0.0008252 pF | met |
| a21oi_1 B1[!A1&A2] | 0.51 | cell_fall at cell (10, 1) slew 0.6507-1.075 ns load 0.0008252-0.00115 pF | 144 | 0.51 | cell_fall at cell slew 0.6507-1.075 ns load 0.0008252-0.00115 pF | met |
| a21oi_1 B1[A1&!A2] | 0.46 | cell_fall at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008252 pF | 144 | 0.46 | cell_fall at cell slew 0.6507-1.075 ns load 0.0005-0.0008252 pF | met |
| buf_1 A | 0.31 | fall_transition at cell (0, 4) slew 0.01-0.01653 ns load 0.003191-0.005627 pF | 144 | 0.31 | fall_transition at cell slew 0.01-0.01653 ns load 0.003191-0.005627 pF | met |
| inv_8 A | 0.70 | cell_fall at cell (10, 4) slew 0.6507-1.075 ns load 0.006373-0.01456 pF | 144 | 0.70 | cell_fall at cell slew 0.6507-1.075 ns load 0.006373-0.01456 pF | met |
| mux2i_1 A0[!A1&!S] | 0.31 | cell_fall at cell (10, 10) slew 0.6507-1.075 ns load 0.03023-0.04945 pF | 144 | 0.31 | cell_fall at cell slew 0.6507-1.075 ns load 0.03023-0.04945 pF | met |
| mux2i_1 A0[A1&!S] | 0.33 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.01331-0.02177 pF | 144 | 0.33 | cell_fall at cell slew 0.6507-1.075 ns load 0.01331-0.02177 pF | met |
| mux2i_1 A1[!A0&S] | 0.30 | cell_fall at cell (10, 10) slew 0.6507-1.075 ns load 0.03023-0.04945 pF | 144 | 0.30 | cell_fall at cell slew 0.6507-1.075 ns load 0.03023-0.04945 pF | met |
| mux2i_1 A1[A0&S] | 0.33 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.01331-0.02177 pF | 144 | 0.33 | cell_fall at cell slew 0.6507-1.075 ns load 0.01331-0.02177 pF | met |
| mux2i_1 S[!A0&A1] | 0.28 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.00586-0.009585 pF | 144 | 0.28 | cell_fall at cell slew 0.6507-1.075 ns load 0.00586-0.009585 pF | met |
| mux2i_1 S[A0&!A1] | 0.13 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008179 pF | 144 | 0.13 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008179 pF | met |
| nand2_1 A | 0.39 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.02403-0.04366 pF | 144 | 0.39 | cell_fall at cell slew 0.6507-1.075 ns load 0.02403-0.04366 pF | met |
| nand2_1 B | 0.37 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.009128-0.01658 pF | 144 | 0.37 | cell_fall at cell slew 0.6507-1.075 ns load 0.009128-0.01658 pF | met |
| nor3_2 A | 0.35 | cell_fall at cell (10, 10) slew 0.6507-1.075 ns load 0.03874-0.06561 pF | 144 | 0.35 | cell_fall at cell slew 0.6507-1.075 ns load 0.03874-0.06561 pF | met |
| nor3_2 B | 0.37 | cell_fall at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008467 pF | 144 | 0.37 | cell_fall at cell slew 0.6507-1.075 ns load 0.0005-0.0008467 pF | met |
| nor3_2 C | 0.59 | cell_fall at cell (10, 2) slew 0.6507-1.075 ns load 0.001193-0.002021 pF | 144 | 0.59 | cell_fall at cell slew 0.6507-1.075 ns load 0.001193-0.002021 pF | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] | 0.18 | cell_rise at cell (10, 4) slew 0.6507-1.075 ns load 0.003228-0.005716 pF | 144 | 0.18 | cell_rise at cell slew 0.6507-1.075 ns load 0.003228-0.005716 pF | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] | 0.18 | cell_rise at cell (10, 4) slew 0.6507-1.075 ns load 0.003228-0.005716 pF | 144 | 0.18 | cell_rise at cell slew 0.6507-1.075 ns load 0.003228-0.005716 pF | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] | 0.19 | fall_transition at cell (8, 6) slew 0.2823-0.4665 ns load 0.008203-0.01452 pF | 144 | 0.19 | fall_transition at cell slew 0.2823-0.4665 ns load 0.008203-0.01452 pF | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] | 0.19 | cell_rise at cell (10, 4) slew 0.6507-1.075 ns load 0.003228-0.005716 pF | 144 | 0.19 | cell_rise at cell slew 0.6507-1.075 ns load 0.003228-0.005716 pF | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] | 0.18 | cell_rise at cell (10, 4) slew 0.6507-1.075 ns load 0.003228-0.005716 pF | 144 | 0.18 | cell_rise at cell slew 0.6507-1.075 ns load 0.003228-0.005716 pF | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] | 0.22 | fall_transition at cell (6, 5) slew 0.1225-0.2024 ns load 0.005716-0.008203 pF | 144 | 0.22 | fall_transition at cell slew 0.1225-0.2024 ns load 0.005716-0.008203 pF | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] | 0.31 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.02085-0.03691 pF | 144 | 0.31 | cell_fall at cell slew 0.6507-1.075 ns load 0.02085-0.03691 pF | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] | 0.31 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.02085-0.03691 pF | 144 | 0.31 | cell_fall at cell slew 0.6507-1.075 ns load 0.02085-0.03691 pF | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] | 0.31 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.02085-0.03691 pF | 144 | 0.31 | cell_fall at cell slew 0.6507-1.075 ns load 0.02085-0.03691 pF | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] | 0.38 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.008203-0.01452 pF | 144 | 0.38 | cell_fall at cell slew 0.6507-1.075 ns load 0.008203-0.01452 pF | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] | 0.38 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.008203-0.01452 pF | 144 | 0.38 | cell_fall at cell slew 0.6507-1.075 ns load 0.008203-0.01452 pF | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] | 0.38 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.008203-0.01452 pF | 144 | 0.38 | cell_fall at cell slew 0.6507-1.075 ns load 0.008203-0.01452 pF | met |
| xor2_1 A[!B] | 0.18 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | 144 | 0.18 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | met |
| xor2_1 A[B] | 0.27 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.006201-0.01028 pF | 144 | 0.27 | cell_fall at cell slew 0.6507-1.075 ns load 0.006201-0.01028 pF | met |
| xor2_1 B[!A] | 0.22 | fall_transition at cell (6, 0) slew 0.1225-0.2024 ns load 0.0005-0.0008287 pF | 144 | 0.22 | fall_transition at cell slew 0.1225-0.2024 ns load 0.0005-0.0008287 pF | met |
| xor2_1 B[A] | 0.30 | cell_fall at cell (10, 8) slew 0.6507-1.075 ns load 0.01435-0.02379 pF | 144 | 0.30 | cell_fall at cell slew 0.6507-1.075 ns load 0.01435-0.02379 pF | met |
Index values the refinement added (ns for the slew, pF for the load): xor2_1: slew none, load none; a21oi_1: slew none, load none; nor3_2: slew none, load none; mux2i_1: slew none, load none; o2bb2ai_2: slew none, load none; inv_8: slew none, load none; nand2_1: slew none, load none; buf_1: slew none, load none.

## Table cell centres, sample125: worst error over the limit per arc (5 % or 2 ps, whichever is larger, at each centre)
Each table cell's centre (both intervals' midpoints), where OpenSTA's bilinear interpolation is the mean of the four corners, simulated by the independent path (checks.indep_arcs). Before: the table on the sign-off index alone (the kit's points and the midpoints) at the centres of its cells, a score. After: the written table, whose index the refinement (ucurve.sim.charz.refine_centres) halved where the product's own centre missed, at the centres of its cells: the gate. The refinement chose its cells by the product's simulations at the same centres, so these are not held-out points; the unseen Liberty points above, placed before and not read by the refinement, are. Cells judged: every cell of every table.
| arc | before: worst / limit | entry, where | after: centres | worst / limit | entry, where | verdict |
|---|---|---|---|---|---|---|
| a21oi_1 A1 | 0.74 | cell_fall at cell (10, 1) slew 0.6507-1.075 ns load 0.0008252-0.00115 pF | 169 | 0.50 | cell_fall at cell slew 1.075-1.5 ns load 0.001899-0.002647 pF | met |
| a21oi_1 A2 | 0.74 | cell_fall at cell (10, 2) slew 0.6507-1.075 ns load 0.00115-0.001899 pF | 169 | 0.59 | cell_fall at cell slew 1.075-1.5 ns load 0.002647-0.004368 pF | met |
| a21oi_1 B1[!A1&!A2] | 1.21 | cell_fall at cell (11, 6) slew 1.075-1.5 ns load 0.00609-0.01005 pF | 169 | 0.73 | cell_fall at cell slew 1.075-1.5 ns load 0.002647-0.004368 pF | met |
| a21oi_1 B1[!A1&A2] | 1.31 | cell_fall at cell (11, 6) slew 1.075-1.5 ns load 0.00609-0.01005 pF | 169 | 0.75 | cell_fall at cell slew 1.075-1.5 ns load 0.002647-0.004368 pF | met |
| a21oi_1 B1[A1&!A2] | 1.02 | cell_fall at cell (11, 6) slew 1.075-1.5 ns load 0.00609-0.01005 pF | 169 | 0.70 | cell_fall at cell slew 1.075-1.5 ns load 0.00609-0.00807 pF | met |
| buf_1 A | 0.50 | cell_rise at cell (11, 2) slew 1.075-1.5 ns load 0.001263-0.002227 pF | 144 | 0.50 | cell_rise at cell slew 1.075-1.5 ns load 0.001263-0.002227 pF | met |
| inv_8 A | 1.82 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.02275-0.05199 pF | 180 | 0.97 | cell_fall at cell slew 0.6507-1.075 ns load 0.02275-0.03737 pF | met |
| mux2i_1 A0[!A1&!S] | 0.77 | cell_fall at cell (10, 2) slew 0.6507-1.075 ns load 0.001136-0.001858 pF | 144 | 0.77 | cell_fall at cell slew 0.6507-1.075 ns load 0.001136-0.001858 pF | met |
| mux2i_1 A0[A1&!S] | 0.73 | cell_fall at cell (10, 4) slew 0.6507-1.075 ns load 0.00258-0.00422 pF | 144 | 0.73 | cell_fall at cell slew 0.6507-1.075 ns load 0.00258-0.00422 pF | met |
| mux2i_1 A1[!A0&S] | 0.80 | cell_fall at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008179 pF | 144 | 0.80 | cell_fall at cell slew 0.6507-1.075 ns load 0.0005-0.0008179 pF | met |
| mux2i_1 A1[A0&S] | 0.72 | cell_fall at cell (10, 4) slew 0.6507-1.075 ns load 0.00258-0.00422 pF | 144 | 0.72 | cell_fall at cell slew 0.6507-1.075 ns load 0.00258-0.00422 pF | met |
| mux2i_1 S[!A0&A1] | 0.76 | cell_fall at cell (10, 1) slew 0.6507-1.075 ns load 0.0008179-0.001136 pF | 144 | 0.76 | cell_fall at cell slew 0.6507-1.075 ns load 0.0008179-0.001136 pF | met |
| mux2i_1 S[A0&!A1] | 0.20 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008179 pF | 144 | 0.20 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008179 pF | met |
| nand2_1 A | 0.95 | cell_fall at cell (11, 4) slew 1.075-1.5 ns load 0.003467-0.006297 pF | 156 | 0.81 | cell_fall at cell slew 0.6507-1.075 ns load 0.002392-0.003467 pF | met |
| nand2_1 B | 1.09 | cell_fall at cell (11, 4) slew 1.075-1.5 ns load 0.003467-0.006297 pF | 156 | 0.78 | cell_fall at cell slew 0.6507-1.075 ns load 0.002392-0.003467 pF | met |
| nor3_2 A | 0.92 | cell_fall at cell (10, 4) slew 0.6507-1.075 ns load 0.002849-0.004824 pF | 168 | 0.48 | cell_fall at cell slew 0.2823-0.4665 ns load 0.0005-0.0008467 pF | met |
| nor3_2 B | 0.92 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.0068-0.01152 pF | 168 | 0.51 | cell_fall at cell slew 1.288-1.5 ns load 0.0068-0.01152 pF | met |
| nor3_2 C | 1.29 | cell_fall at cell (10, 6) slew 0.6507-1.075 ns load 0.0068-0.01152 pF | 168 | 0.72 | cell_fall at cell slew 1.288-1.5 ns load 0.01623-0.02749 pF | met |
| o2bb2ai_2 A1_N[A2_N&!B1&B2] | 0.36 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | 156 | 0.36 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | met |
| o2bb2ai_2 A1_N[A2_N&B1&!B2] | 0.36 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | 156 | 0.36 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | met |
| o2bb2ai_2 A1_N[A2_N&B1&B2] | 0.36 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | 156 | 0.36 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | met |
| o2bb2ai_2 A2_N[A1_N&!B1&B2] | 0.36 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | 156 | 0.36 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | met |
| o2bb2ai_2 A2_N[A1_N&B1&!B2] | 0.35 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | 156 | 0.35 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | met |
| o2bb2ai_2 A2_N[A1_N&B1&B2] | 0.36 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | 156 | 0.36 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008853 pF | met |
| o2bb2ai_2 B1[!A1_N&!A2_N&!B2] | 0.77 | cell_fall at cell (10, 3) slew 0.6507-1.075 ns load 0.002249-0.003228 pF | 156 | 0.77 | cell_fall at cell slew 0.6507-1.075 ns load 0.002249-0.003228 pF | met |
| o2bb2ai_2 B1[!A1_N&A2_N&!B2] | 0.77 | cell_fall at cell (10, 3) slew 0.6507-1.075 ns load 0.002249-0.003228 pF | 156 | 0.77 | cell_fall at cell slew 0.6507-1.075 ns load 0.002249-0.003228 pF | met |
| o2bb2ai_2 B1[A1_N&!A2_N&!B2] | 0.77 | cell_fall at cell (10, 3) slew 0.6507-1.075 ns load 0.002249-0.003228 pF | 156 | 0.77 | cell_fall at cell slew 0.6507-1.075 ns load 0.002249-0.003228 pF | met |
| o2bb2ai_2 B2[!A1_N&!A2_N&!B1] | 1.10 | cell_fall at cell (11, 6) slew 1.075-1.5 ns load 0.008203-0.01452 pF | 156 | 0.98 | cell_fall at cell slew 0.6507-1.075 ns load 0.003228-0.005716 pF | met |
| o2bb2ai_2 B2[!A1_N&A2_N&!B1] | 1.10 | cell_fall at cell (11, 6) slew 1.075-1.5 ns load 0.008203-0.01452 pF | 156 | 0.98 | cell_fall at cell slew 0.6507-1.075 ns load 0.003228-0.005716 pF | met |
| o2bb2ai_2 B2[A1_N&!A2_N&!B1] | 1.10 | cell_fall at cell (11, 6) slew 1.075-1.5 ns load 0.008203-0.01452 pF | 156 | 0.98 | cell_fall at cell slew 0.6507-1.075 ns load 0.003228-0.005716 pF | met |
| xor2_1 A[!B] | 0.28 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | 144 | 0.28 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | met |
| xor2_1 A[B] | 0.75 | cell_fall at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | 144 | 0.75 | cell_fall at cell slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | met |
| xor2_1 B[!A] | 0.27 | cell_rise at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | 144 | 0.27 | cell_rise at cell slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | met |
| xor2_1 B[A] | 0.71 | cell_fall at cell (10, 0) slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | 144 | 0.71 | cell_fall at cell slew 0.6507-1.075 ns load 0.0005-0.0008287 pF | met |
Index values the refinement added (ns for the slew, pF for the load): xor2_1: slew none, load none; a21oi_1: slew 0.8631, load 0.00807; nor3_2: slew 0.8631, 1.288, load none; mux2i_1: slew none, load none; o2bb2ai_2: slew none, load 0.01136; inv_8: slew none, load 0.03737, 0.06662, 0.1334; nand2_1: slew none, load 0.004882; buf_1: slew none, load none.

## Leakage surfaces at the 20 unseen shifts (a score, not a gate): worst |ln(model/ngspice)| of every candidate
- xor2_1 !A&!B paper: 0.862
- xor2_1 !A&!B parts: 0.145
- xor2_1 !A&!B paper_minimax: 0.625
- xor2_1 !A&!B parts_joint: 0.084
- xor2_1 !A&!B parts_vth3: 0.069
- xor2_1 !A&!B parts_vth34: 0.030
- xor2_1 !A&B paper: 0.871
- xor2_1 !A&B parts: 0.145
- xor2_1 !A&B paper_minimax: 0.656
- xor2_1 !A&B parts_joint: 0.089
- xor2_1 !A&B parts_vth3: 0.069
- xor2_1 !A&B parts_vth34: 0.024
- xor2_1 A&!B paper: 0.882
- xor2_1 A&!B parts: 0.183
- xor2_1 A&!B paper_minimax: 0.689
- xor2_1 A&!B parts_joint: 0.080
- xor2_1 A&!B parts_vth3: 0.089
- xor2_1 A&!B parts_vth34: 0.060
- xor2_1 A&B paper: 0.497
- xor2_1 A&B parts: 0.184
- xor2_1 A&B paper_minimax: 0.441
- xor2_1 A&B parts_joint: 0.076
- xor2_1 A&B parts_vth3: 0.127
- xor2_1 A&B parts_vth34: 0.067
- a21oi_1 !A1&!A2&!B1 paper: 0.273
- a21oi_1 !A1&!A2&!B1 parts: 0.079
- a21oi_1 !A1&!A2&!B1 paper_minimax: 0.286
- a21oi_1 !A1&!A2&!B1 parts_joint: 0.184
- a21oi_1 !A1&!A2&!B1 parts_vth3: 0.049
- a21oi_1 !A1&!A2&!B1 parts_vth34: 0.030
- a21oi_1 !A1&!A2&B1 paper: 0.538
- a21oi_1 !A1&!A2&B1 parts: 0.147
- a21oi_1 !A1&!A2&B1 paper_minimax: 0.510
- a21oi_1 !A1&!A2&B1 parts_joint: 0.077
- a21oi_1 !A1&!A2&B1 parts_vth3: 0.070
- a21oi_1 !A1&!A2&B1 parts_vth34: 0.019
- a21oi_1 !A1&A2&!B1 paper: 0.315
- a21oi_1 !A1&A2&!B1 parts: 0.038
- a21oi_1 !A1&A2&!B1 paper_minimax: 0.282
- a21oi_1 !A1&A2&!B1 parts_joint: 0.041
- a21oi_1 !A1&A2&!B1 parts_vth3: 0.036
- a21oi_1 !A1&A2&!B1 parts_vth34: 0.036
- a21oi_1 !A1&A2&B1 paper: 0.539
- a21oi_1 !A1&A2&B1 parts: 0.148
- a21oi_1 !A1&A2&B1 paper_minimax: 0.510
- a21oi_1 !A1&A2&B1 parts_joint: 0.077
- a21oi_1 !A1&A2&B1 parts_vth3: 0.070
- a21oi_1 !A1&A2&B1 parts_vth34: 0.019
- a21oi_1 A1&!A2&!B1 paper: 0.315
- a21oi_1 A1&!A2&!B1 parts: 0.034
- a21oi_1 A1&!A2&!B1 paper_minimax: 0.344
- a21oi_1 A1&!A2&!B1 parts_joint: 0.032
- a21oi_1 A1&!A2&!B1 parts_vth3: 0.030
- a21oi_1 A1&!A2&!B1 parts_vth34: 0.034
- a21oi_1 A1&!A2&B1 paper: 0.539
- a21oi_1 A1&!A2&B1 parts: 0.148
- a21oi_1 A1&!A2&B1 paper_minimax: 0.510
- a21oi_1 A1&!A2&B1 parts_joint: 0.077
- a21oi_1 A1&!A2&B1 parts_vth3: 0.070
- a21oi_1 A1&!A2&B1 parts_vth34: 0.019
- a21oi_1 A1&A2&!B1 paper: 0.526
- a21oi_1 A1&A2&!B1 parts: 0.193
- a21oi_1 A1&A2&!B1 paper_minimax: 0.466
- a21oi_1 A1&A2&!B1 parts_joint: 0.073
- a21oi_1 A1&A2&!B1 parts_vth3: 0.110
- a21oi_1 A1&A2&!B1 parts_vth34: 0.075
- a21oi_1 A1&A2&B1 paper: 0.408
- a21oi_1 A1&A2&B1 parts: 0.114
- a21oi_1 A1&A2&B1 paper_minimax: 0.489
- a21oi_1 A1&A2&B1 parts_joint: 0.250
- a21oi_1 A1&A2&B1 parts_vth3: 0.135
- a21oi_1 A1&A2&B1 parts_vth34: 0.229
- nor3_2 !A&!B&!C paper: 0.314
- nor3_2 !A&!B&!C parts: 0.038
- nor3_2 !A&!B&!C paper_minimax: 0.288
- nor3_2 !A&!B&!C parts_joint: 0.019
- nor3_2 !A&!B&!C parts_vth3: 0.036
- nor3_2 !A&!B&!C parts_vth34: 0.036
- nor3_2 !A&!B&C paper: 0.658
- nor3_2 !A&!B&C parts: 0.149
- nor3_2 !A&!B&C paper_minimax: 0.613
- nor3_2 !A&!B&C parts_joint: 0.090
- nor3_2 !A&!B&C parts_vth3: 0.070
- nor3_2 !A&!B&C parts_vth34: 0.116
- nor3_2 !A&B&!C paper: 0.519
- nor3_2 !A&B&!C parts: 0.185
- nor3_2 !A&B&!C paper_minimax: 0.456
- nor3_2 !A&B&!C parts_joint: 0.075
- nor3_2 !A&B&!C parts_vth3: 0.115
- nor3_2 !A&B&!C parts_vth34: 0.136
- nor3_2 !A&B&C paper: 0.374
- nor3_2 !A&B&C parts: 0.235
- nor3_2 !A&B&C paper_minimax: 0.378
- nor3_2 !A&B&C parts_joint: 0.470
- nor3_2 !A&B&C parts_vth3: 0.139
- nor3_2 !A&B&C parts_vth34: 0.425
- nor3_2 A&!B&!C paper: 0.460
- nor3_2 A&!B&!C parts: 0.183
- nor3_2 A&!B&!C paper_minimax: 0.526
- nor3_2 A&!B&!C parts_joint: 0.085
- nor3_2 A&!B&!C parts_vth3: 0.130
- nor3_2 A&!B&!C parts_vth34: 0.168
- nor3_2 A&!B&C paper: 0.316
- nor3_2 A&!B&C parts: 0.294
- nor3_2 A&!B&C paper_minimax: 0.329
- nor3_2 A&!B&C parts_joint: 0.561
- nor3_2 A&!B&C parts_vth3: 0.103
- nor3_2 A&!B&C parts_vth34: 0.564
- nor3_2 A&B&!C paper: 0.433
- nor3_2 A&B&!C parts: 0.196
- nor3_2 A&B&!C paper_minimax: 0.350
- nor3_2 A&B&!C parts_joint: 0.225
- nor3_2 A&B&!C parts_vth3: 0.151
- nor3_2 A&B&!C parts_vth34: 0.410
- nor3_2 A&B&C paper: 0.237
- nor3_2 A&B&C parts: 0.417
- nor3_2 A&B&C paper_minimax: 0.232
- nor3_2 A&B&C parts_joint: 0.779
- nor3_2 A&B&C parts_vth3: 0.123
- nor3_2 A&B&C parts_vth34: 0.553
- mux2i_1 !A0&!A1&!S paper: 0.274
- mux2i_1 !A0&!A1&!S parts: 0.055
- mux2i_1 !A0&!A1&!S paper_minimax: 0.299
- mux2i_1 !A0&!A1&!S parts_joint: 0.096
- mux2i_1 !A0&!A1&!S parts_vth3: 0.035
- mux2i_1 !A0&!A1&!S parts_vth34: 0.040
- mux2i_1 !A0&!A1&S paper: 0.804
- mux2i_1 !A0&!A1&S parts: 0.145
- mux2i_1 !A0&!A1&S paper_minimax: 0.612
- mux2i_1 !A0&!A1&S parts_joint: 0.123
- mux2i_1 !A0&!A1&S parts_vth3: 0.069
- mux2i_1 !A0&!A1&S parts_vth34: 0.055
- mux2i_1 !A0&A1&!S paper: 0.293
- mux2i_1 !A0&A1&!S parts: 0.032
- mux2i_1 !A0&A1&!S paper_minimax: 0.323
- mux2i_1 !A0&A1&!S parts_joint: 0.037
- mux2i_1 !A0&A1&!S parts_vth3: 0.032
- mux2i_1 !A0&A1&!S parts_vth34: 0.032
- mux2i_1 !A0&A1&S paper: 0.531
- mux2i_1 !A0&A1&S parts: 0.157
- mux2i_1 !A0&A1&S paper_minimax: 0.483
- mux2i_1 !A0&A1&S parts_joint: 0.071
- mux2i_1 !A0&A1&S parts_vth3: 0.086
- mux2i_1 !A0&A1&S parts_vth34: 0.103
- mux2i_1 A0&!A1&!S paper: 0.724
- mux2i_1 A0&!A1&!S parts: 0.165
- mux2i_1 A0&!A1&!S paper_minimax: 0.701
- mux2i_1 A0&!A1&!S parts_joint: 0.155
- mux2i_1 A0&!A1&!S parts_vth3: 0.083
- mux2i_1 A0&!A1&!S parts_vth34: 0.029
- mux2i_1 A0&!A1&S paper: 0.872
- mux2i_1 A0&!A1&S parts: 0.144
- mux2i_1 A0&!A1&S paper_minimax: 0.656
- mux2i_1 A0&!A1&S parts_joint: 0.095
- mux2i_1 A0&!A1&S parts_vth3: 0.068
- mux2i_1 A0&!A1&S parts_vth34: 0.023
- mux2i_1 A0&A1&!S paper: 0.771
- mux2i_1 A0&A1&!S parts: 0.133
- mux2i_1 A0&A1&!S paper_minimax: 0.599
- mux2i_1 A0&A1&!S parts_joint: 0.118
- mux2i_1 A0&A1&!S parts_vth3: 0.092
- mux2i_1 A0&A1&!S parts_vth34: 0.040
- mux2i_1 A0&A1&S paper: 0.524
- mux2i_1 A0&A1&S parts: 0.128
- mux2i_1 A0&A1&S paper_minimax: 0.468
- mux2i_1 A0&A1&S parts_joint: 0.086
- mux2i_1 A0&A1&S parts_vth3: 0.066
- mux2i_1 A0&A1&S parts_vth34: 0.059
- o2bb2ai_2 !A1_N&!A2_N&!B1&!B2 paper: 0.268
- o2bb2ai_2 !A1_N&!A2_N&!B1&!B2 parts: 0.036
- o2bb2ai_2 !A1_N&!A2_N&!B1&!B2 paper_minimax: 0.298
- o2bb2ai_2 !A1_N&!A2_N&!B1&!B2 parts_joint: 0.071
- o2bb2ai_2 !A1_N&!A2_N&!B1&!B2 parts_vth3: 0.047
- o2bb2ai_2 !A1_N&!A2_N&!B1&!B2 parts_vth34: 0.036
- o2bb2ai_2 !A1_N&!A2_N&!B1&B2 paper: 0.822
- o2bb2ai_2 !A1_N&!A2_N&!B1&B2 parts: 0.157
- o2bb2ai_2 !A1_N&!A2_N&!B1&B2 paper_minimax: 0.855
- o2bb2ai_2 !A1_N&!A2_N&!B1&B2 parts_joint: 0.067
- o2bb2ai_2 !A1_N&!A2_N&!B1&B2 parts_vth3: 0.239
- o2bb2ai_2 !A1_N&!A2_N&!B1&B2 parts_vth34: 0.053
- o2bb2ai_2 !A1_N&!A2_N&B1&!B2 paper: 0.805
- o2bb2ai_2 !A1_N&!A2_N&B1&!B2 parts: 0.165
- o2bb2ai_2 !A1_N&!A2_N&B1&!B2 paper_minimax: 0.891
- o2bb2ai_2 !A1_N&!A2_N&B1&!B2 parts_joint: 0.066
- o2bb2ai_2 !A1_N&!A2_N&B1&!B2 parts_vth3: 0.237
- o2bb2ai_2 !A1_N&!A2_N&B1&!B2 parts_vth34: 0.053
- o2bb2ai_2 !A1_N&!A2_N&B1&B2 paper: 0.765
- o2bb2ai_2 !A1_N&!A2_N&B1&B2 parts: 0.176
- o2bb2ai_2 !A1_N&!A2_N&B1&B2 paper_minimax: 0.837
- o2bb2ai_2 !A1_N&!A2_N&B1&B2 parts_joint: 0.043
- o2bb2ai_2 !A1_N&!A2_N&B1&B2 parts_vth3: 0.239
- o2bb2ai_2 !A1_N&!A2_N&B1&B2 parts_vth34: 0.053
- o2bb2ai_2 !A1_N&A2_N&!B1&!B2 paper: 0.294
- o2bb2ai_2 !A1_N&A2_N&!B1&!B2 parts: 0.049
- o2bb2ai_2 !A1_N&A2_N&!B1&!B2 paper_minimax: 0.325
- o2bb2ai_2 !A1_N&A2_N&!B1&!B2 parts_joint: 0.031
- o2bb2ai_2 !A1_N&A2_N&!B1&!B2 parts_vth3: 0.047
- o2bb2ai_2 !A1_N&A2_N&!B1&!B2 parts_vth34: 0.041
- o2bb2ai_2 !A1_N&A2_N&!B1&B2 paper: 0.774
- o2bb2ai_2 !A1_N&A2_N&!B1&B2 parts: 0.147
- o2bb2ai_2 !A1_N&A2_N&!B1&B2 paper_minimax: 0.782
- o2bb2ai_2 !A1_N&A2_N&!B1&B2 parts_joint: 0.075
- o2bb2ai_2 !A1_N&A2_N&!B1&B2 parts_vth3: 0.069
- o2bb2ai_2 !A1_N&A2_N&!B1&B2 parts_vth34: 0.029
- o2bb2ai_2 !A1_N&A2_N&B1&!B2 paper: 0.757
- o2bb2ai_2 !A1_N&A2_N&B1&!B2 parts: 0.165
- o2bb2ai_2 !A1_N&A2_N&B1&!B2 paper_minimax: 0.748
- o2bb2ai_2 !A1_N&A2_N&B1&!B2 parts_joint: 0.061
- o2bb2ai_2 !A1_N&A2_N&B1&!B2 parts_vth3: 0.079
- o2bb2ai_2 !A1_N&A2_N&B1&!B2 parts_vth34: 0.029
- o2bb2ai_2 !A1_N&A2_N&B1&B2 paper: 0.752
- o2bb2ai_2 !A1_N&A2_N&B1&B2 parts: 0.138
- o2bb2ai_2 !A1_N&A2_N&B1&B2 paper_minimax: 0.645
- o2bb2ai_2 !A1_N&A2_N&B1&B2 parts_joint: 0.068
- o2bb2ai_2 !A1_N&A2_N&B1&B2 parts_vth3: 0.103
- o2bb2ai_2 !A1_N&A2_N&B1&B2 parts_vth34: 0.029
- o2bb2ai_2 A1_N&!A2_N&!B1&!B2 paper: 0.310
- o2bb2ai_2 A1_N&!A2_N&!B1&!B2 parts: 0.040
- o2bb2ai_2 A1_N&!A2_N&!B1&!B2 paper_minimax: 0.350
- o2bb2ai_2 A1_N&!A2_N&!B1&!B2 parts_joint: 0.024
- o2bb2ai_2 A1_N&!A2_N&!B1&!B2 parts_vth3: 0.042
- o2bb2ai_2 A1_N&!A2_N&!B1&!B2 parts_vth34: 0.037
- o2bb2ai_2 A1_N&!A2_N&!B1&B2 paper: 0.737
- o2bb2ai_2 A1_N&!A2_N&!B1&B2 parts: 0.147
- o2bb2ai_2 A1_N&!A2_N&!B1&B2 paper_minimax: 0.756
- o2bb2ai_2 A1_N&!A2_N&!B1&B2 parts_joint: 0.080
- o2bb2ai_2 A1_N&!A2_N&!B1&B2 parts_vth3: 0.069
- o2bb2ai_2 A1_N&!A2_N&!B1&B2 parts_vth34: 0.029
- o2bb2ai_2 A1_N&!A2_N&B1&!B2 paper: 0.728
- o2bb2ai_2 A1_N&!A2_N&B1&!B2 parts: 0.165
- o2bb2ai_2 A1_N&!A2_N&B1&!B2 paper_minimax: 0.734
- o2bb2ai_2 A1_N&!A2_N&B1&!B2 parts_joint: 0.144
- o2bb2ai_2 A1_N&!A2_N&B1&!B2 parts_vth3: 0.079
- o2bb2ai_2 A1_N&!A2_N&B1&!B2 parts_vth34: 0.029
- o2bb2ai_2 A1_N&!A2_N&B1&B2 paper: 0.752
- o2bb2ai_2 A1_N&!A2_N&B1&B2 parts: 0.138
- o2bb2ai_2 A1_N&!A2_N&B1&B2 paper_minimax: 0.641
- o2bb2ai_2 A1_N&!A2_N&B1&B2 parts_joint: 0.056
- o2bb2ai_2 A1_N&!A2_N&B1&B2 parts_vth3: 0.105
- o2bb2ai_2 A1_N&!A2_N&B1&B2 parts_vth34: 0.029
- o2bb2ai_2 A1_N&A2_N&!B1&!B2 paper: 0.795
- o2bb2ai_2 A1_N&A2_N&!B1&!B2 parts: 0.183
- o2bb2ai_2 A1_N&A2_N&!B1&!B2 paper_minimax: 0.863
- o2bb2ai_2 A1_N&A2_N&!B1&!B2 parts_joint: 0.094
- o2bb2ai_2 A1_N&A2_N&!B1&!B2 parts_vth3: 0.178
- o2bb2ai_2 A1_N&A2_N&!B1&!B2 parts_vth34: 0.151
- o2bb2ai_2 A1_N&A2_N&!B1&B2 paper: 0.737
- o2bb2ai_2 A1_N&A2_N&!B1&B2 parts: 0.147
- o2bb2ai_2 A1_N&A2_N&!B1&B2 paper_minimax: 0.755
- o2bb2ai_2 A1_N&A2_N&!B1&B2 parts_joint: 0.082
- o2bb2ai_2 A1_N&A2_N&!B1&B2 parts_vth3: 0.069
- o2bb2ai_2 A1_N&A2_N&!B1&B2 parts_vth34: 0.030
- o2bb2ai_2 A1_N&A2_N&B1&!B2 paper: 0.737
- o2bb2ai_2 A1_N&A2_N&B1&!B2 parts: 0.147
- o2bb2ai_2 A1_N&A2_N&B1&!B2 paper_minimax: 0.755
- o2bb2ai_2 A1_N&A2_N&B1&!B2 parts_joint: 0.082
- o2bb2ai_2 A1_N&A2_N&B1&!B2 parts_vth3: 0.069
- o2bb2ai_2 A1_N&A2_N&B1&!B2 parts_vth34: 0.029
- o2bb2ai_2 A1_N&A2_N&B1&B2 paper: 0.737
- o2bb2ai_2 A1_N&A2_N&B1&B2 parts: 0.147
- o2bb2ai_2 A1_N&A2_N&B1&B2 paper_minimax: 0.755
- o2bb2ai_2 A1_N&A2_N&B1&B2 parts_joint: 0.082
- o2bb2ai_2 A1_N&A2_N&B1&B2 parts_vth3: 0.069
- o2bb2ai_2 A1_N&A2_N&B1&B2 parts_vth34: 0.029
- inv_8 !A paper: 0.314
- inv_8 !A parts: 0.038
- inv_8 !A paper_minimax: 0.288
- inv_8 !A parts_joint: 0.016
- inv_8 !A parts_vth3: 0.036
- inv_8 !A parts_vth34: 0.036
- inv_8 A paper: 0.657
- inv_8 A parts: 0.147
- inv_8 A paper_minimax: 0.612
- inv_8 A parts_joint: 0.083
- inv_8 A parts_vth3: 0.069
- inv_8 A parts_vth34: 0.020
- nand2_1 !A&!B paper: 0.246
- nand2_1 !A&!B parts: 0.230
- nand2_1 !A&!B paper_minimax: 0.238
- nand2_1 !A&!B parts_joint: 0.047
- nand2_1 !A&!B parts_vth3: 0.241
- nand2_1 !A&!B parts_vth34: 0.055
- nand2_1 !A&B paper: 0.307
- nand2_1 !A&B parts: 0.035
- nand2_1 !A&B paper_minimax: 0.348
- nand2_1 !A&B parts_joint: 0.033
- nand2_1 !A&B parts_vth3: 0.033
- nand2_1 !A&B parts_vth34: 0.033
- nand2_1 A&!B paper: 0.256
- nand2_1 A&!B parts: 0.047
- nand2_1 A&!B paper_minimax: 0.289
- nand2_1 A&!B parts_joint: 0.023
- nand2_1 A&!B parts_vth3: 0.029
- nand2_1 A&!B parts_vth34: 0.039
- nand2_1 A&B paper: 0.657
- nand2_1 A&B parts: 0.147
- nand2_1 A&B paper_minimax: 0.612
- nand2_1 A&B parts_joint: 0.092
- nand2_1 A&B parts_vth3: 0.069
- nand2_1 A&B parts_vth34: 0.020
- buf_1 !A paper: 0.752
- buf_1 !A parts: 0.157
- buf_1 !A paper_minimax: 0.632
- buf_1 !A parts_joint: 0.078
- buf_1 !A parts_vth3: 0.070
- buf_1 !A parts_vth34: 0.028
- buf_1 A paper: 0.752
- buf_1 A parts: 0.157
- buf_1 A paper_minimax: 0.632
- buf_1 A parts_joint: 0.078
- buf_1 A parts_vth3: 0.070
- buf_1 A parts_vth34: 0.028

## Timed path (timed_path): a chain of 6 xor2_1, side inputs 0, 1, 0, 1, 0, 1
Stages: xor2_1 A (B=0) -> xor2_1 A (B=1) -> xor2_1 A (B=0) -> xor2_1 A (B=1) -> xor2_1 A (B=0) -> xor2_1 A (B=1); path senses positive_unate, negative_unate, positive_unate, negative_unate, positive_unate, negative_unate.
| corner | input edge | OpenSTA ns | calculator ns | ngspice ns | STA-calc ps | STA/ngspice-1 | verdict |
|---|---|---|---|---|---|---|---|
| nom125 | rise | 0.911587 | 0.911587 | 0.899405 | 0.000207 | 0.0135 | met |
| nom125 | fall | 0.982453 | 0.982453 | 0.961718 | -0.000274 | 0.0216 | met |
| sample125 | rise | 0.970644 | 0.970644 | 0.957035 | 4.51e-06 | 0.0142 | met |
| sample125 | fall | 1.09004 | 1.09004 | 1.07123 | 0.000345 | 0.0176 | met |

## Timed path (timed_path_user): the user's path, spec.toml [user_chain]
Stages: inv_8 A -> a21oi_1 A1 (A2=1, B1=0) -> nor3_2 A (B=0, C=0) -> mux2i_1 S (A0=1, A1=0) -> xor2_1 A (B=0) -> o2bb2ai_2 A1_N (A2_N=1, B1=1, B2=0); path senses negative_unate, negative_unate, negative_unate, positive_unate, positive_unate, positive_unate.
| corner | input edge | OpenSTA ns | calculator ns | ngspice ns | STA-calc ps | STA/ngspice-1 | verdict |
|---|---|---|---|---|---|---|---|
| nom125 | rise | 0.680183 | 0.680183 | 0.65357 | 0.000301 | 0.0407 | met |
| nom125 | fall | 0.81773 | 0.81773 | 0.803066 | 0.000493 | 0.0183 | met |
| sample125 | rise | 0.712301 | 0.712301 | 0.682435 | -4.28e-05 | 0.0438 | met |
| sample125 | fall | 0.883164 | 0.883164 | 0.87923 | -4.84e-06 | 0.00447 | met |

## Timed path (timed_path_xorb): a chain of 6 xor2_1 on B, side inputs 0, 0, 0, 0, 0, 0
Stages: xor2_1 B (A=0) -> xor2_1 B (A=0) -> xor2_1 B (A=0) -> xor2_1 B (A=0) -> xor2_1 B (A=0) -> xor2_1 B (A=0); path senses positive_unate, positive_unate, positive_unate, positive_unate, positive_unate, positive_unate.
| corner | input edge | OpenSTA ns | calculator ns | ngspice ns | STA-calc ps | STA/ngspice-1 | verdict |
|---|---|---|---|---|---|---|---|
| nom125 | rise | 1.07836 | 1.07836 | 1.12228 | 5.03e-05 | -0.0391 | met |
| nom125 | fall | 0.96292 | 0.96292 | 0.901194 | -8.21e-05 | 0.0685 | met |
| sample125 | rise | 1.18344 | 1.18344 | 1.24816 | 0.000459 | -0.0519 | met |
| sample125 | fall | 1.03631 | 1.03631 | 0.970871 | 8.28e-05 | 0.0674 | met |

## Nominal |Vth| against the independent path's own reading (bisection on operating points, checks.indep_vth; bound 0.1 %)
- nominal |Vth| n_125C: the run's 0.573436 V, independent 0.573431 V: 0.0009 % met
- nominal |Vth| n_25C: the run's 0.649812 V, independent 0.649805 V: 0.0011 % met
- nominal |Vth| n_27C: the run's 0.648147 V, independent 0.648140 V: 0.0011 % met
- nominal |Vth| p_125C: the run's 0.737485 V, independent 0.737483 V: 0.0003 % met
- nominal |Vth| p_25C: the run's 0.928609 V, independent 0.928606 V: 0.0003 % met
- nominal |Vth| p_27C: the run's 0.924693 V, independent 0.924690 V: 0.0004 % met

## sta_read: passed

## yosys_map_equiv: passed
- adder4: passed; ABC used nand2_1 x12, xor2_1 x8, area 115.11
- aoi_nor: passed; ABC used a21oi_1 x4, nor3_2 x2, area 40.0384
- mixed: passed; ABC used a21oi_1 x1, inv_8 x6, mux2i_1 x3, nand2_1 x2, nor3_2 x1, o2bb2ai_2 x1, xor2_1 x3, area 161.405
- mux_oai: passed; ABC used mux2i_1 x4, o2bb2ai_2 x4, area 100.096
- parity6: passed; ABC used xor2_1 x5, area 43.792

## Planted faults
- not run with this run (tests/test_faults.py runs them)

## List of unmet figures (119 rows; the list is empty only when all is built and met)
  1. [not built] temperatures -40 C and 27 C: not built yet: ucurve characterises 125 C (and 25 C for the kit comparison) only
  2. [not built] 100-sample Monte Carlo with its histograms: not built yet
  3. [not built] CharLib comparison: not built yet
  4. [not built] table cell centres of the chain corners (chain_least125, chain_greatest125): not built: their tables hold the sign-off index without the centre refinement, and no check sets them against the independent path at their cell centres; they are judged by the timed paths (ngspice over the chain) only
  5. [not built] sky130_fd_sc_hdll twins of the cells: not built yet
  6. [not built] six-parameter fit (Tox of P and N besides Vth and L): not built: ucurve's shift axes are four (delvto and xl of P and N)
  7. [unmet figure] speed: the full job at 125 C for the eight cells on 8 cores in 15 minutes or less (a benchmark, not a timed test): measured 20.4 minutes (1226 s) by the full job `ucurve run` on a clean clone of commit 7d91197, 8 workers, nothing else running, 2026-12-18 14:49 UTC (the report of that run, docs/SPEC.md "Speed"): the grid 646 s (53,980 points, 4243 ngspice CPU-s; 21,250 of them arc points, two transients each at the reference slew and load, whose largest time step is 1.1 ps), the corners nom125 195 s and sample125 266 s (5798 points each), the surface fits 77 s; the eight cells have 34 arcs and 52 input states against the six cells' 16 and 28, and the goal was set by scaling the six cells' 8.9 minutes
  8. [outside the model domain] PMOS length shift from -3 to 0 sigma (dl_p), part of the paper's range: outside the kit's model, refused by every entry: the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report); measured by this run: sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 phighvt_model.40 at 125 C: on-current 0.0001491 A at -0.25 sigma, 0.0001492 A at 0 sigma
  9. [unmet figure] leakage surface nor3_2 A&!B&C: left out of surfaces.json: the paper_minimax model (chosen on the training points) is 0.107 ln off on the held-out grid points against the bound of 0.1 ln (the others, not chosen: paper 0.130 ln, parts 0.396 ln, parts_joint 0.169 ln, parts_vth3 0.200 ln, parts_vth34 0.116 ln); the line bounds do not exclude an equation-(1) fit of ln(P1/P0) (the paper's model, by either criterion) within the bound (largest 0.086 ln, line of dvth_p): none of the candidates fitted here reached it; parts model: its part X10.channel, a quarter or more of the state's power on that line, misses by 0.303 ln on its best quadratic (exact minimax over the five levels)
 10. [unmet figure] leakage surface a21oi_1 A1&A2&B1 between the grid's levels: left out of surfaces.json: the parts_vth34 model (chosen on the training points) is 0.217 ln off at {'dvth_p': -2.41, 'dvth_n': -0.77, 'dl_p': 1.12, 'dl_n': 2.85}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.412 ln, parts 0.189 ln, paper_minimax 0.508 ln, parts_joint 0.247 ln, parts_vth3 0.166 ln)
 11. [unmet figure] leakage surface mux2i_1 !A0&A1&S between the grid's levels: left out of surfaces.json: the parts_vth34 model (chosen on the training points) is 0.113 ln off at {'dvth_p': 2.57, 'dvth_n': -0.73, 'dl_p': 2.85, 'dl_n': -0.44}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.634 ln, parts 0.167 ln, paper_minimax 0.560 ln, parts_joint 0.095 ln, parts_vth3 0.087 ln)
 12. [unmet figure] leakage surface nor3_2 !A&!B&C between the grid's levels: left out of surfaces.json: the parts_vth34 model (chosen on the training points) is 0.114 ln off at {'dvth_p': 2.45, 'dvth_n': 2.61, 'dl_p': 2.12, 'dl_n': -2.59}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.771 ln, parts 0.160 ln, paper_minimax 0.742 ln, parts_joint 0.089 ln, parts_vth3 0.073 ln)
 13. [unmet figure] leakage surface nor3_2 !A&B&C between the grid's levels: left out of surfaces.json: the paper_minimax model (chosen on the training points) is 0.394 ln off at {'dvth_p': -2.06, 'dvth_n': 2.43, 'dl_p': 1.82, 'dl_n': -0.4}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.387 ln, parts 0.321 ln, parts_joint 0.475 ln, parts_vth3 0.161 ln, parts_vth34 0.410 ln)
 14. [unmet figure] leakage surface nor3_2 A&!B&C between the grid's levels: left out of surfaces.json: the paper_minimax model (chosen on the training points) is 0.347 ln off at {'dvth_p': -2.06, 'dvth_n': 2.43, 'dl_p': 1.82, 'dl_n': -0.4}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.322 ln, parts 0.361 ln, parts_joint 0.567 ln, parts_vth3 0.203 ln, parts_vth34 0.559 ln)
 15. [unmet figure] leakage surface nor3_2 A&B&!C between the grid's levels: left out of surfaces.json: the parts_vth34 model (chosen on the training points) is 0.392 ln off at {'dvth_p': -2.41, 'dvth_n': 0.12, 'dl_p': 0.39, 'dl_n': 1.14}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.432 ln, parts 0.233 ln, paper_minimax 0.352 ln, parts_joint 0.235 ln, parts_vth3 0.192 ln)
 16. [unmet figure] leakage surface nor3_2 A&B&C between the grid's levels: left out of surfaces.json: the paper_minimax model (chosen on the training points) is 0.242 ln off at {'dvth_p': 2.17, 'dvth_n': 1.51, 'dl_p': 2.67, 'dl_n': 1.38}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.228 ln, parts 0.485 ln, parts_joint 0.806 ln, parts_vth3 0.212 ln, parts_vth34 0.580 ln)
 17. [unmet figure] leakage surface o2bb2ai_2 A1_N&A2_N&!B1&!B2 between the grid's levels: left out of surfaces.json: the parts_vth3 model (chosen on the training points) is 0.182 ln off at {'dvth_p': 2.07, 'dvth_n': -2.03, 'dl_p': 0.14, 'dl_n': 0.44}, the worst of the 200 interior shifts, against the bound of 0.1 ln (the others, not chosen: paper 0.960 ln, parts 0.292 ln, paper_minimax 0.960 ln, parts_joint 0.101 ln, parts_vth34 0.156 ln)
 18. [unmet figure] cell surface a21oi_1 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.160 ln against the bound of 0.1 ln
 19. [unmet figure] cell surface a21oi_1 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.903 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.03, 'dvth_n': 1.29, 'dl_p': 0.3, 'dl_n': 2.67} of the 200 interior shifts)
 20. [unmet figure] cell surface buf_1 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.179 ln against the bound of 0.1 ln
 21. [unmet figure] cell surface buf_1 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.952 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.03, 'dvth_n': 1.29, 'dl_p': 0.3, 'dl_n': 2.67} of the 200 interior shifts)
 22. [unmet figure] cell surface inv_8 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.112 ln against the bound of 0.1 ln
 23. [unmet figure] cell surface inv_8 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.944 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.03, 'dvth_n': 1.29, 'dl_p': 0.3, 'dl_n': 2.67} of the 200 interior shifts)
 24. [unmet figure] cell surface mux2i_1 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.154 ln against the bound of 0.1 ln
 25. [unmet figure] cell surface mux2i_1 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.905 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.03, 'dvth_n': 1.29, 'dl_p': 0.3, 'dl_n': 2.67} of the 200 interior shifts)
 26. [unmet figure] cell surface nand2_1 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.156 ln against the bound of 0.1 ln
 27. [unmet figure] cell surface nand2_1 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.921 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.03, 'dvth_n': 1.29, 'dl_p': 0.3, 'dl_n': 2.67} of the 200 interior shifts)
 28. [unmet figure] cell surface nor3_2 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.121 ln against the bound of 0.1 ln
 29. [unmet figure] cell surface nor3_2 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.861 ln against the bound of 0.1 ln (worst at {'dvth_p': 0.69, 'dvth_n': -2.81, 'dl_p': 2.8, 'dl_n': 1.6} of the 200 interior shifts)
 30. [unmet figure] cell surface nor3_2 P_states interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.113 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.01, 'dvth_n': 1.46, 'dl_p': 2.44, 'dl_n': 0.6} of the 200 interior shifts)
 31. [unmet figure] cell surface o2bb2ai_2 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.110 ln against the bound of 0.1 ln
 32. [unmet figure] cell surface o2bb2ai_2 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.957 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.03, 'dvth_n': 1.29, 'dl_p': 0.3, 'dl_n': 2.67} of the 200 interior shifts)
 33. [unmet figure] cell surface xor2_1 P held-out: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 1.188 ln against the bound of 0.1 ln
 34. [unmet figure] cell surface xor2_1 P interior: marked excluded in surfaces.json (its cell's constant-delay points are not reported): 0.880 ln against the bound of 0.1 ln (worst at {'dvth_p': -2.03, 'dvth_n': 1.29, 'dl_p': 0.3, 'dl_n': 2.67} of the 200 interior shifts)
 35. [stationary point outside the model domain] stationary point of a21oi_1 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +57.0058 there; dvth_n = -17.547 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 36. [unmet figure] constant-delay least-leakage point of a21oi_1 (vth): not reported: confirmation missed: leak on the independent path, 3.60 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln)
 37. [unmet figure] constant-delay greatest-leakage point of a21oi_1 (vth): not reported: confirmation missed: delay on the product path, 1.03 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln)
 38. [stationary point outside the model domain] stationary point of a21oi_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +19.3831 there; dl_p = -15.899 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 15.719 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 39. [stationary point outside the model domain] stationary point of a21oi_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.3304 there; dl_n = -6.098 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 40. [unmet figure] constant-delay least-leakage point of a21oi_1 (length): not reported: confirmation missed: leak on the independent path, 3.91 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln)
 41. [unmet figure] constant-delay greatest-leakage point of a21oi_1 (length): not reported: confirmation missed: leak on the product path, 4.29 times its limit; the cell's P surface is left out (held-out: 1.160 ln; interior: 0.903 ln)
 42. [unmet figure] constant-delay greatest-leakage point of a21oi_1 (vth_states): not reported: confirmation missed: delay on the product path, 1.03 times its limit
 43. [unmet figure] constant-delay greatest-leakage point of a21oi_1 (four): not reported: confirmation missed: delay on the product path, 1.06 times its limit
 44. [stationary point outside the model domain] stationary point of buf_1 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +45.8914 there; dvth_n = -15.393 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 45. [unmet figure] constant-delay least-leakage point of buf_1 (vth): not reported: confirmation missed: leak on the independent path, 4.37 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln)
 46. [unmet figure] constant-delay greatest-leakage point of buf_1 (vth): not reported: confirmation missed: leak on the product path, 2.82 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln)
 47. [stationary point outside the model domain] stationary point of buf_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +5.3831 there; dl_p = -10.098 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 7.468 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 48. [stationary point outside the model domain] stationary point of buf_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) -1.4635 there; dl_p = 24.322 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -14.972 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 49. [unmet figure] constant-delay least-leakage point of buf_1 (length): not reported: confirmation missed: leak on the product path, 3.98 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln)
 50. [unmet figure] constant-delay greatest-leakage point of buf_1 (length): not reported: confirmation missed: leak on the product path, 4.11 times its limit; the cell's P surface is left out (held-out: 1.179 ln; interior: 0.952 ln)
 51. [stationary point outside the model domain] stationary point of inv_8 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +176.6440 there; dvth_p = 3.503 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dvth_n = -29.907 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 52. [unmet figure] constant-delay least-leakage point of inv_8 (vth): not reported: confirmation missed: leak on the independent path, 4.37 times its limit; the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln)
 53. [unmet figure] constant-delay greatest-leakage point of inv_8 (vth): not reported: the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln)
 54. [stationary point outside the model domain] stationary point of inv_8 on the length plane outside the model domain: listed, never used: ln(P1/P0) +113.7269 there; dl_p = -22.434 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 6.456 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 55. [stationary point outside the model domain] stationary point of inv_8 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.6032 there; dl_p = -0.781 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 5.206 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 56. [stationary point outside the model domain] stationary point of inv_8 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.5912 there; dl_p = -0.289 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 8.514 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 57. [stationary point outside the model domain] stationary point of inv_8 on the length plane outside the model domain: listed, never used: ln(P1/P0) -0.0393 there; dl_p = 5.373 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -6.176 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 58. [unmet figure] constant-delay least-leakage point of inv_8 (length): not reported: confirmation missed: leak on the independent path, 3.18 times its limit; the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln)
 59. [unmet figure] constant-delay greatest-leakage point of inv_8 (length): not reported: confirmation missed: leak on the product path, 4.39 times its limit; the cell's P surface is left out (held-out: 1.112 ln; interior: 0.944 ln)
 60. [stationary point outside the model domain] stationary point of mux2i_1 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +36.7682 there; dvth_n = -13.686 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 61. [unmet figure] constant-delay least-leakage point of mux2i_1 (vth): not reported: confirmation missed: leak on the product path, 3.84 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln)
 62. [unmet figure] constant-delay greatest-leakage point of mux2i_1 (vth): not reported: confirmation missed: leak on the product path, 3.63 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln)
 63. [stationary point outside the model domain] stationary point of mux2i_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +16.3240 there; dl_p = -14.996 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 21.232 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 64. [stationary point outside the model domain] stationary point of mux2i_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.2806 there; dl_n = -5.959 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 65. [unmet figure] constant-delay least-leakage point of mux2i_1 (length): not reported: confirmation missed: leak on the independent path, 3.74 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln)
 66. [unmet figure] constant-delay greatest-leakage point of mux2i_1 (length): not reported: confirmation missed: leak on the product path, 4.24 times its limit; the cell's P surface is left out (held-out: 1.154 ln; interior: 0.905 ln)
 67. [unmet figure] constant-delay greatest-leakage point of mux2i_1 (vth_states): not reported: confirmation missed: delay on the independent path, 1.11 times its limit
 68. [unmet figure] constant-delay greatest-leakage point of mux2i_1 (four): not reported: confirmation missed: delay on the product path, 1.10 times its limit
 69. [stationary point outside the model domain] stationary point of nand2_1 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +32.0034 there; dvth_n = -12.555 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 70. [unmet figure] constant-delay least-leakage point of nand2_1 (vth): not reported: confirmation missed: leak on the independent path, 4.31 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln)
 71. [unmet figure] constant-delay greatest-leakage point of nand2_1 (vth): not reported: confirmation missed: leak on the product path, 5.90 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln)
 72. [stationary point outside the model domain] stationary point of nand2_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +4.3086 there; dl_p = -8.055 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 16.729 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 73. [stationary point outside the model domain] stationary point of nand2_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.0218 there; dl_p = 4.813 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -7.176 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 74. [unmet figure] constant-delay least-leakage point of nand2_1 (length): not reported: confirmation missed: leak on the product path, 3.20 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln)
 75. [unmet figure] constant-delay greatest-leakage point of nand2_1 (length): not reported: confirmation missed: leak on the product path, 4.33 times its limit; the cell's P surface is left out (held-out: 1.156 ln; interior: 0.921 ln)
 76. [stationary point outside the model domain] stationary point of nor3_2 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +131.1630 there; dvth_n = -27.714 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 77. [unmet figure] constant-delay least-leakage point of nor3_2 (vth): not reported: confirmation missed: leak on the independent path, 2.08 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln)
 78. [unmet figure] constant-delay greatest-leakage point of nor3_2 (vth): not reported: confirmation missed: leak on the product path, 6.69 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln)
 79. [stationary point outside the model domain] stationary point of nor3_2 on the length plane outside the model domain: listed, never used: ln(P1/P0) +22.2520 there; dl_p = -17.387 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 17.640 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 80. [stationary point outside the model domain] stationary point of nor3_2 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.3655 there; dl_p = -0.121 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report))
 81. [unmet figure] constant-delay least-leakage point of nor3_2 (length): not reported: confirmation missed: leak on the product path, 3.67 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln)
 82. [unmet figure] constant-delay greatest-leakage point of nor3_2 (length): not reported: confirmation missed: leak on the independent path, 3.85 times its limit; the cell's P surface is left out (held-out: 1.121 ln; interior: 0.861 ln)
 83. [unmet figure] constant-delay least-leakage point of nor3_2 (vth_states): not reported: the cell's P_states surface is left out (interior: 0.113 ln)
 84. [unmet figure] constant-delay greatest-leakage point of nor3_2 (vth_states): not reported: the cell's P_states surface is left out (interior: 0.113 ln)
 85. [unmet figure] constant-delay least-leakage point of nor3_2 (length_states): not reported: the cell's P_states surface is left out (interior: 0.113 ln)
 86. [unmet figure] constant-delay greatest-leakage point of nor3_2 (length_states): not reported: the cell's P_states surface is left out (interior: 0.113 ln)
 87. [unmet figure] constant-delay least-leakage point of nor3_2 (four): not reported: the cell's P_states surface is left out (interior: 0.113 ln)
 88. [unmet figure] constant-delay greatest-leakage point of nor3_2 (four): not reported: the cell's P_states surface is left out (interior: 0.113 ln)
 89. [stationary point outside the model domain] stationary point of o2bb2ai_2 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +40.3460 there; dvth_n = -14.575 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 90. [unmet figure] constant-delay least-leakage point of o2bb2ai_2 (vth): not reported: confirmation missed: leak on the independent path, 4.31 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln)
 91. [unmet figure] constant-delay greatest-leakage point of o2bb2ai_2 (vth): not reported: confirmation missed: leak on the product path, 3.34 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln)
 92. [stationary point outside the model domain] stationary point of o2bb2ai_2 on the length plane outside the model domain: listed, never used: ln(P1/P0) +15.2314 there; dl_p = -14.020 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 20.093 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 93. [stationary point outside the model domain] stationary point of o2bb2ai_2 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.0133 there; dl_p = 4.530 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it); dl_n = -7.567 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 94. [unmet figure] constant-delay least-leakage point of o2bb2ai_2 (length): not reported: confirmation missed: leak on the product path, 3.89 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln)
 95. [unmet figure] constant-delay greatest-leakage point of o2bb2ai_2 (length): not reported: confirmation missed: leak on the product path, 4.02 times its limit; the cell's P surface is left out (held-out: 1.110 ln; interior: 0.957 ln)
 96. [stationary point outside the model domain] stationary point of xor2_1 on the vth plane outside the model domain: listed, never used: ln(P1/P0) +49.4218 there; dvth_n = -15.952 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
 97. [unmet figure] constant-delay least-leakage point of xor2_1 (vth): not reported: confirmation missed: leak on the product path, 4.08 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln)
 98. [unmet figure] constant-delay greatest-leakage point of xor2_1 (vth): not reported: confirmation missed: leak on the product path, 1.86 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln)
 99. [stationary point outside the model domain] stationary point of xor2_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +16.0668 there; dl_p = -15.131 sigma, below its lower limit 0 sigma (the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report)); dl_n = 12.651 sigma, above its upper limit 3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
100. [stationary point outside the model domain] stationary point of xor2_1 on the length plane outside the model domain: listed, never used: ln(P1/P0) +0.3484 there; dl_n = -6.079 sigma, below its lower limit -3 sigma (the specification's range ends at 3 sigma (Table 1 of the paper); the models are not measured beyond it)
101. [unmet figure] constant-delay least-leakage point of xor2_1 (length): not reported: confirmation missed: leak on the product path, 3.68 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln)
102. [unmet figure] constant-delay greatest-leakage point of xor2_1 (length): not reported: confirmation missed: leak on the product path, 4.43 times its limit; the cell's P surface is left out (held-out: 1.188 ln; interior: 0.880 ln)
103. [unmet figure] Lagrange solution (equations 10 and 11 and the four-axis problem): constant delay, least and greatest leakage of every cell, confirmed by ngspice: 42 of 80 points not confirmed or not reported (rows above)
104. [stated limitation] history effect of a21oi_1 A1->Y cell_rise (the table holds the DC start): history start 64.50 ps against the DC start's 68.49 ps (-3.99 ps, -5.83 %; 1.17 times the limit of 3.42 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
105. [stated limitation] history effect of mux2i_1 A0->Y[!A1&!S] rise_transition (the table holds the DC start): history start 80.56 ps against the DC start's 86.69 ps (-6.13 ps, -7.08 %; 1.42 times the limit of 4.33 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
106. [stated limitation] history effect of mux2i_1 A0->Y[A1&!S] fall_transition (the table holds the DC start): history start 34.35 ps against the DC start's 38.36 ps (-4.00 ps, -10.43 %; 2.00 times the limit of 2.00 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
107. [stated limitation] history effect of mux2i_1 A1->Y[!A0&S] rise_transition (the table holds the DC start): history start 91.74 ps against the DC start's 106.89 ps (-15.16 ps, -14.18 %; 2.84 times the limit of 5.34 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
108. [stated limitation] history effect of mux2i_1 A1->Y[A0&S] fall_transition (the table holds the DC start): history start 34.29 ps against the DC start's 38.21 ps (-3.92 ps, -10.25 %; 1.96 times the limit of 2.00 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
109. [stated limitation] history effect of mux2i_1 S->Y[!A0&A1] cell_rise (the table holds the DC start): history start 82.10 ps against the DC start's 87.50 ps (-5.40 ps, -6.17 %; 1.23 times the limit of 4.37 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
110. [stated limitation] history effect of nor3_2 A->Y cell_rise (the table holds the DC start): history start 100.98 ps against the DC start's 112.96 ps (-11.98 ps, -10.60 %; 2.12 times the limit of 5.65 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
111. [stated limitation] history effect of nor3_2 B->Y cell_rise (the table holds the DC start): history start 91.27 ps against the DC start's 97.19 ps (-5.91 ps, -6.08 %; 1.22 times the limit of 4.86 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
112. [stated limitation] history effect of o2bb2ai_2 A1_N->Y[A2_N&B1&!B2] rise_transition (the table holds the DC start): history start 35.35 ps against the DC start's 38.29 ps (-2.94 ps, -7.68 %; 1.47 times the limit of 2.00 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
113. [stated limitation] history effect of o2bb2ai_2 A2_N->Y[A1_N&B1&!B2] rise_transition (the table holds the DC start): history start 35.36 ps against the DC start's 38.30 ps (-2.94 ps, -7.69 %; 1.47 times the limit of 2.00 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
114. [stated limitation] history effect of o2bb2ai_2 B1->Y[!A1_N&A2_N&!B2] cell_fall (the table holds the DC start): history start 40.83 ps against the DC start's 42.99 ps (-2.16 ps, -5.03 %; 1.01 times the limit of 2.15 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
115. [stated limitation] history effect of o2bb2ai_2 B1->Y[A1_N&!A2_N&!B2] cell_fall (the table holds the DC start): history start 40.83 ps against the DC start's 42.99 ps (-2.16 ps, -5.03 %; 1.01 times the limit of 2.15 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
116. [stated limitation] history effect of o2bb2ai_2 B2->Y[!A1_N&!A2_N&!B1] cell_fall (the table holds the DC start): history start 30.11 ps against the DC start's 32.12 ps (-2.01 ps, -6.26 %; 1.01 times the limit of 2.00 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
117. [stated limitation] history effect of o2bb2ai_2 B2->Y[!A1_N&A2_N&!B1] cell_fall (the table holds the DC start): history start 30.54 ps against the DC start's 32.65 ps (-2.10 ps, -6.45 %; 1.05 times the limit of 2.00 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
118. [stated limitation] history effect of o2bb2ai_2 B2->Y[A1_N&!A2_N&!B1] cell_fall (the table holds the DC start): history start 30.54 ps against the DC start's 32.65 ps (-2.10 ps, -6.45 %; 1.05 times the limit of 2.00 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)
119. [stated limitation] history effect of xor2_1 B->X[A] cell_rise (the table holds the DC start): history start 72.05 ps against the DC start's 76.99 ps (-4.94 ps, -6.41 %; 1.28 times the limit of 3.85 ps) at first slew, first load (slew 0.01 ns, load 0.0005 pF) (limit 5 % or 2 ps, whichever is larger; 125 C, zero shift; the start right after the opposite edge, which a table cannot index)

# ucurve run report
Run: `ucurve run --run-dir run`, commit e569f0c, 2026-12-18 06:41 UTC; run folder run; ngspice workers 8.

## Nominal |Vth| (constant current: |Vgs| at |Id| = 1e-07 A x W/L, W/L = 7/0.15 um, |Vds| = 0.05 V, source and body at 0 V, ngspice dc sweep of Vgs in 1 mV steps)
n_125C: 0.5734 V, n_25C: 0.6498 V, n_27C: 0.6481 V, p_125C: 0.7375 V, p_25C: 0.9286 V, p_27C: 0.9247 V

## Simulation cost (a benchmark of this run, not a timed test)
8 workers (one ngspice process each, one thread); the full job.
| stage | points | wall s | points per core-second | ngspice process s | share of worker time in ngspice | ngspice CPU s | largest ngspice process MiB |
|---|---|---|---|---|---|---|---|
| nominal threshold (Vth) | 6 | 4.1 | 0.18 | 23.2 | 0.71 | 23.1 | 77 |
| extraction and discovery | 6 | 13.5 | 0.06 | 21.9 | 0.20 | 21.9 | 77 |
| model domain | 102 | 7.4 | 1.72 | 21.8 | 0.37 | 21.8 | 77 |
| corner nom125 | 2732 | 55.8 | 6.12 | 388.0 | 0.87 | 386.1 | 79 |
| corner sample125 | 2732 | 60.1 | 5.68 | 425.9 | 0.89 | 400.0 | 79 |
| corner nom25 | 812 | 24.1 | 4.21 | 157.0 | 0.81 | 156.2 | 78 |
| grid at 125 C | 27634 | 220.5 | 15.67 | 1331.9 | 0.76 | 1264.4 | 118 |
| surface fits (no ngspice) | | 35.2 | | | | | |
The job at the sign-off temperature (every stage above but the 25 C corner of the kit comparison): 396.5 s.
Pipeline wall time 420.6 s (stages above 420.6 s); sign-off checks 138.3 s (independent decks, OpenSTA, Yosys); the Python process's peak memory 980 MiB.

## Model domain (ucurve.domain; the specification's domain must lie inside the measured one)
Run: `ucurve run --run-dir run`, commit e569f0c, 2026-12-18 06:41 UTC. On-current at |Vgs| = |Vds| = 1.8 V, off-current at Vgs = 0, |Vds| = 1.8 V; each axis swept alone, the others at 0.

| axis | specification (sigma) | measured (sigma) | lower edge | upper edge | verdict |
|---|---|---|---|---|---|
| dvth_p | -3 .. 3 | -3 .. 3 | the sweep's end | the sweep's end | met |
| dvth_n | -3 .. 3 | -3 .. 3 | the sweep's end | the sweep's end | met |
| dl_p | 0 .. 3 | 0 .. 3 | sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 phighvt_model.40 at 125 C: on-current 0.0001491 A at -0.25 sigma, 0.0001492 A at 0 sigma | the sweep's end | met |
| dl_n | -3 .. 3 | -3 .. 3 | the sweep's end | the sweep's end | met |

| device | W um | bin | T C | sweep | current | -3σ | -2σ | -1σ | 0σ | 1σ | 2σ | 3σ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | threshold | on (uA) | 217.6 | 196.1 | 173.2 | 149.2 | 124.7 | 100.5 | 77.45 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | threshold | off (pA) | 4.437e+04 | 5521 | 480.5 | 49.41 | 18.49 | 16.41 | 16.28 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | length | on (uA) | 41.68 | 120.5 | 144.9 | 149.2 | 146.2 | 141 | 135.4 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 125 | length | off (pA) | 3918 | 357 | 99.11 | 49.41 | 33.27 | 26.27 | 22.7 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | threshold | on (uA) | 355.6 | 322.7 | 290.3 | 258.5 | 227.5 | 197.5 | 168.7 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | threshold | off (pA) | 4874 | 862.9 | 156.9 | 35.28 | 14.63 | 11.17 | 10.6 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | length | on (uA) | 293.6 | 278.3 | 267 | 258.5 | 253.6 | 249.2 | 245 |
| nfet_01v8 | 0.65 | nshort_model.40 | 125 | length | off (pA) | 48.32 | 43.44 | 39.01 | 35.28 | 35.28 | 34.62 | 33.54 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | threshold | on (uA) | 169.8 | 153.3 | 135.5 | 117 | 97.99 | 79.2 | 61.24 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | threshold | off (pA) | 3.86e+04 | 5114 | 453.5 | 38.04 | 7.808 | 5.762 | 5.629 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | length | on (uA) | 92.58 | 110.9 | 116.8 | 117 | 114.6 | 111.2 | 107.4 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 125 | length | off (pA) | 743.5 | 188.5 | 73.88 | 38.04 | 23.49 | 16.46 | 12.62 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | threshold | on (uA) | 278.8 | 252.5 | 226.5 | 201.2 | 176.5 | 152.8 | 130 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | threshold | off (pA) | 3624 | 623.9 | 111.6 | 26.1 | 12.04 | 9.756 | 9.389 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | length | on (uA) | 228.8 | 216 | 207.3 | 201.2 | 198.2 | 195.5 | 192.9 |
| nfet_01v8 | 0.52 | nshort_model.48 | 125 | length | off (pA) | 26.69 | 26.99 | 26.69 | 26.1 | 27.93 | 29.11 | 29.71 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | threshold | on (uA) | 215.6 | 189.6 | 162 | 133.7 | 105.7 | 79.1 | 55.17 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | threshold | off (pA) | 220.6 | 9.917 | 3.477 | 3.304 | 3.3 | 3.3 | 3.3 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | length | on (uA) | 84.99 | 124.3 | 133.7 | 133.7 | 130.9 | 127.5 | 124.3 |
| pfet_01v8_hvt | 1 | phighvt_model.40 | 25 | length | off (pA) | 6.039 | 3.959 | 3.597 | 3.304 | 3.037 | 2.788 | 2.555 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | threshold | on (uA) | 403.8 | 367.6 | 331.7 | 296.2 | 261.2 | 227 | 193.8 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | threshold | off (pA) | 136.7 | 14.67 | 3.014 | 1.914 | 1.811 | 1.802 | 1.801 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | length | on (uA) | 336.8 | 318.7 | 305.7 | 296.2 | 290.8 | 286.1 | 281.7 |
| nfet_01v8 | 0.65 | nshort_model.40 | 25 | length | off (pA) | 1.986 | 1.96 | 1.935 | 1.914 | 1.915 | 1.911 | 1.905 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | threshold | on (uA) | 169.8 | 149.6 | 128.1 | 105.9 | 83.94 | 63.04 | 44.19 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | threshold | off (pA) | 247 | 11.03 | 3.467 | 3.262 | 3.256 | 3.256 | 3.256 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | length | on (uA) | 103.6 | 108.5 | 108.2 | 105.9 | 103 | 99.88 | 96.88 |
| pfet_01v8_hvt | 0.79 | phighvt_model.40 | 25 | length | off (pA) | 3.993 | 3.615 | 3.422 | 3.262 | 3.117 | 2.983 | 2.857 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | threshold | on (uA) | 316.3 | 287.1 | 258.2 | 229.8 | 201.8 | 174.6 | 148.4 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | threshold | off (pA) | 89.61 | 9.851 | 2.529 | 1.866 | 1.806 | 1.801 | 1.801 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | length | on (uA) | 262.8 | 247.2 | 236.8 | 229.8 | 226.4 | 223.6 | 221 |
| nfet_01v8 | 0.52 | nshort_model.48 | 25 | length | off (pA) | 1.854 | 1.861 | 1.864 | 1.866 | 1.88 | 1.891 | 1.898 |
(The table shows the whole sigma levels; the check judges every level of the sweep, 0.25 sigma apart, in domain.json.)

## Delay surfaces (equation (1); adjusted R^2 on the grid, the paper's: 0.995)
Each response (Td1-Td0, the paper's, and ln(Td1/Td0)) is fitted on every grid point by least squares and by minimax; the candidate used is chosen on the grid points alone by five-fold cross-validation (CV: worst error over the limit of 5 % or 2 ps); the unseen shifts judge the chosen one and choose nothing.

| cell | arc entry | adj R^2 Td1-Td0 | adj R^2 ln | CV Td1-Td0 | CV ln | CV Td1-Td0 minimax | CV ln minimax | used | unseen shifts worst | worst/limit | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | A->X[!B] cell_rise | 0.9945 | 0.9989 | 1.12 | 0.44 | 0.84 | 0.43 | ln_ratio_minimax | 3.72 ps (2.0 %) | 0.40 | written |
| xor2_1 | A->X[!B] cell_fall | 0.9953 | 0.9994 | 1.66 | 0.34 | 0.93 | 0.30 | ln_ratio_minimax | 3.05 ps (1.6 %) | 0.32 | written |
| xor2_1 | A->X[!B] rise_transition | 0.9943 | 0.9995 | 1.17 | 0.29 | 0.81 | 0.22 | ln_ratio_minimax | 1.84 ps (1.2 %) | 0.24 | written |
| xor2_1 | A->X[!B] fall_transition | 0.9924 | 0.9932 | 0.96 | 1.00 | 0.82 | 0.70 | ln_ratio_minimax | 1.41 ps (3.2 %) | 0.57 | written |
| xor2_1 | A->X[B] cell_rise | 0.9951 | 0.9996 | 1.44 | 0.29 | 0.88 | 0.22 | ln_ratio_minimax | 2.47 ps (1.2 %) | 0.23 | written |
| xor2_1 | A->X[B] cell_fall | 0.9992 | 0.9999 | 0.64 | 0.17 | 0.39 | 0.14 | ln_ratio_minimax | 0.67 ps (0.7 %) | 0.14 | written |
| xor2_1 | A->X[B] rise_transition | 0.9941 | 0.9996 | 1.70 | 0.29 | 1.05 | 0.22 | ln_ratio_minimax | 2.20 ps (1.2 %) | 0.23 | written |
| xor2_1 | A->X[B] fall_transition | 0.9989 | 0.9999 | 0.50 | 0.20 | 0.36 | 0.12 | ln_ratio_minimax | 0.50 ps (0.6 %) | 0.11 | written |
| xor2_1 | B->X[!A] cell_rise | 0.9945 | 0.9992 | 1.35 | 0.39 | 1.03 | 0.35 | ln_ratio_minimax | 3.13 ps (1.6 %) | 0.31 | written |
| xor2_1 | B->X[!A] cell_fall | 0.9944 | 0.9992 | 1.83 | 0.39 | 1.02 | 0.38 | ln_ratio_minimax | 2.97 ps (1.7 %) | 0.35 | written |
| xor2_1 | B->X[!A] rise_transition | 0.9941 | 0.9996 | 1.69 | 0.29 | 1.05 | 0.22 | ln_ratio_minimax | 2.28 ps (1.2 %) | 0.24 | written |
| xor2_1 | B->X[!A] fall_transition | 0.9923 | 0.9932 | 0.95 | 0.99 | 0.81 | 0.70 | ln_ratio_minimax | 1.39 ps (3.1 %) | 0.59 | written |
| xor2_1 | B->X[A] cell_rise | 0.9954 | 0.9996 | 1.21 | 0.29 | 0.81 | 0.20 | ln_ratio_minimax | 2.26 ps (1.2 %) | 0.24 | written |
| xor2_1 | B->X[A] cell_fall | 0.9990 | 0.9999 | 0.63 | 0.17 | 0.41 | 0.16 | ln_ratio_minimax | 0.74 ps (0.8 %) | 0.16 | written |
| xor2_1 | B->X[A] rise_transition | 0.9943 | 0.9995 | 1.17 | 0.28 | 0.79 | 0.20 | ln_ratio_minimax | 1.79 ps (1.1 %) | 0.23 | written |
| xor2_1 | B->X[A] fall_transition | 0.9991 | 0.9997 | 0.53 | 0.36 | 0.36 | 0.20 | ln_ratio_minimax | 0.89 ps (1.1 %) | 0.21 | written |
| a21oi_1 | A1->Y cell_rise | 0.9954 | 0.9996 | 1.22 | 0.29 | 0.82 | 0.21 | ln_ratio_minimax | 2.10 ps (1.2 %) | 0.24 | written |
| a21oi_1 | A1->Y cell_fall | 0.9990 | 0.9999 | 0.70 | 0.23 | 0.43 | 0.19 | ln_ratio_minimax | 0.78 ps (0.9 %) | 0.17 | written |
| a21oi_1 | A1->Y rise_transition | 0.9943 | 0.9995 | 1.16 | 0.28 | 0.79 | 0.20 | ln_ratio_minimax | 1.60 ps (1.2 %) | 0.23 | written |
| a21oi_1 | A1->Y fall_transition | 0.9990 | 0.9996 | 0.56 | 0.38 | 0.38 | 0.22 | ln_ratio_minimax | 0.92 ps (1.2 %) | 0.23 | written |
| a21oi_1 | A2->Y cell_rise | 0.9951 | 0.9996 | 1.44 | 0.30 | 0.89 | 0.22 | ln_ratio_minimax | 2.50 ps (1.2 %) | 0.25 | written |
| a21oi_1 | A2->Y cell_fall | 0.9991 | 0.9999 | 0.68 | 0.22 | 0.41 | 0.16 | ln_ratio_minimax | 0.68 ps (0.7 %) | 0.14 | written |
| a21oi_1 | A2->Y rise_transition | 0.9940 | 0.9995 | 1.77 | 0.29 | 1.07 | 0.22 | ln_ratio_minimax | 2.04 ps (1.2 %) | 0.23 | written |
| a21oi_1 | A2->Y fall_transition | 0.9987 | 0.9999 | 0.51 | 0.22 | 0.37 | 0.13 | ln_ratio_minimax | 0.50 ps (0.6 %) | 0.13 | written |
| a21oi_1 | B1->Y[!A1&!A2] cell_rise | 0.9952 | 0.9996 | 1.19 | 0.32 | 0.78 | 0.26 | ln_ratio_minimax | 1.36 ps (1.2 %) | 0.25 | written |
| a21oi_1 | B1->Y[!A1&!A2] cell_fall | 0.9996 | 0.9991 | 0.24 | 0.45 | 0.17 | 0.31 | difference_minimax | 0.56 ps (1.1 %) | 0.23 | written |
| a21oi_1 | B1->Y[!A1&!A2] rise_transition | 0.9950 | 0.9998 | 1.14 | 0.22 | 0.77 | 0.17 | ln_ratio_minimax | 0.95 ps (0.9 %) | 0.19 | written |
| a21oi_1 | B1->Y[!A1&!A2] fall_transition | 0.9866 | 0.9901 | 0.41 | 0.33 | 0.28 | 0.24 | ln_ratio_minimax | 0.74 ps (2.9 %) | 0.37 | written |
| a21oi_1 | B1->Y[!A1&A2] cell_rise | 0.9948 | 0.9996 | 1.37 | 0.31 | 0.87 | 0.25 | ln_ratio_minimax | 1.69 ps (1.3 %) | 0.25 | written |
| a21oi_1 | B1->Y[!A1&A2] cell_fall | 0.9996 | 0.9991 | 0.25 | 0.46 | 0.18 | 0.31 | difference_minimax | 0.58 ps (1.1 %) | 0.23 | written |
| a21oi_1 | B1->Y[!A1&A2] rise_transition | 0.9950 | 0.9998 | 1.07 | 0.23 | 0.78 | 0.16 | ln_ratio_minimax | 1.38 ps (1.0 %) | 0.20 | written |
| a21oi_1 | B1->Y[!A1&A2] fall_transition | 0.9870 | 0.9906 | 0.41 | 0.34 | 0.29 | 0.24 | ln_ratio_minimax | 0.71 ps (2.8 %) | 0.36 | written |
| a21oi_1 | B1->Y[A1&!A2] cell_rise | 0.9946 | 0.9997 | 1.61 | 0.28 | 0.99 | 0.23 | ln_ratio_minimax | 2.03 ps (1.2 %) | 0.25 | written |
| a21oi_1 | B1->Y[A1&!A2] cell_fall | 0.9996 | 0.9993 | 0.23 | 0.38 | 0.16 | 0.25 | difference_minimax | 0.53 ps (1.1 %) | 0.21 | written |
| a21oi_1 | B1->Y[A1&!A2] rise_transition | 0.9941 | 0.9995 | 1.75 | 0.30 | 1.05 | 0.22 | ln_ratio_minimax | 2.10 ps (1.2 %) | 0.24 | written |
| a21oi_1 | B1->Y[A1&!A2] fall_transition | 0.9970 | 0.9984 | 0.21 | 0.16 | 0.15 | 0.12 | ln_ratio_minimax | 0.24 ps (0.7 %) | 0.12 | written |
| nor3_2 | A->Y cell_rise | 0.9951 | 0.9996 | 1.23 | 0.28 | 0.82 | 0.20 | ln_ratio_minimax | 2.74 ps (1.2 %) | 0.23 | written |
| nor3_2 | A->Y cell_fall | 0.9978 | 0.9978 | 0.63 | 0.80 | 0.46 | 0.50 | difference_minimax | 0.95 ps (2.7 %) | 0.41 | written |
| nor3_2 | A->Y rise_transition | 0.9941 | 0.9993 | 1.05 | 0.30 | 0.72 | 0.21 | ln_ratio_minimax | 2.32 ps (1.3 %) | 0.26 | written |
| nor3_2 | A->Y fall_transition | 0.9892 | 0.9957 | 0.85 | 0.53 | 0.65 | 0.40 | ln_ratio_minimax | 0.75 ps (2.5 %) | 0.38 | written |
| nor3_2 | B->Y cell_rise | 0.9949 | 0.9996 | 1.36 | 0.27 | 0.89 | 0.20 | ln_ratio_minimax | 2.38 ps (1.1 %) | 0.23 | written |
| nor3_2 | B->Y cell_fall | 0.9988 | 0.9984 | 0.39 | 0.64 | 0.32 | 0.42 | difference_minimax | 0.75 ps (1.7 %) | 0.28 | written |
| nor3_2 | B->Y rise_transition | 0.9942 | 0.9993 | 1.04 | 0.29 | 0.72 | 0.21 | ln_ratio_minimax | 2.28 ps (1.3 %) | 0.26 | written |
| nor3_2 | B->Y fall_transition | 0.9873 | 0.9930 | 0.58 | 0.43 | 0.47 | 0.32 | ln_ratio_minimax | 0.66 ps (2.4 %) | 0.33 | written |
| nor3_2 | C->Y cell_rise | 0.9941 | 0.9997 | 1.62 | 0.32 | 1.03 | 0.27 | ln_ratio_minimax | 1.84 ps (1.3 %) | 0.25 | written |
| nor3_2 | C->Y cell_fall | 0.9999 | 0.9990 | 0.13 | 0.56 | 0.10 | 0.31 | difference_minimax | 0.34 ps (0.8 %) | 0.15 | written |
| nor3_2 | C->Y rise_transition | 0.9950 | 0.9997 | 1.01 | 0.25 | 0.75 | 0.18 | ln_ratio_minimax | 1.99 ps (1.1 %) | 0.23 | written |
| nor3_2 | C->Y fall_transition | 0.9673 | 0.9700 | 0.33 | 0.29 | 0.25 | 0.23 | ln_ratio_minimax | 0.46 ps (2.0 %) | 0.23 | written |
| inv_8 | A->Y cell_rise | 0.9982 | 0.9989 | 0.64 | 0.45 | 0.44 | 0.37 | ln_ratio_minimax | 0.91 ps (1.7 %) | 0.34 | written |
| inv_8 | A->Y cell_fall | 0.9999 | 0.9972 | 0.15 | 1.19 | 0.11 | 0.51 | difference_minimax | 0.22 ps (1.5 %) | 0.11 | written |
| inv_8 | A->Y rise_transition | 0.9575 | 0.9659 | 1.10 | 1.23 | 0.90 | 0.77 | ln_ratio_minimax | 1.77 ps (6.6 %) | 0.89 | written |
| inv_8 | A->Y fall_transition | 0.9642 | 0.9638 | 0.22 | 0.22 | 0.11 | 0.11 | difference_minimax | 0.26 ps (1.5 %) | 0.13 | written |
| nand2_1 | A->Y cell_rise | 0.9958 | 0.9995 | 0.98 | 0.30 | 0.67 | 0.24 | ln_ratio_minimax | 1.08 ps (1.2 %) | 0.24 | written |
| nand2_1 | A->Y cell_fall | 0.9992 | 0.9997 | 0.42 | 0.26 | 0.29 | 0.21 | ln_ratio_minimax | 0.66 ps (1.3 %) | 0.25 | written |
| nand2_1 | A->Y rise_transition | 0.9947 | 0.9997 | 1.17 | 0.28 | 0.79 | 0.22 | ln_ratio_minimax | 0.62 ps (1.5 %) | 0.29 | written |
| nand2_1 | A->Y fall_transition | 0.9984 | 0.9997 | 0.42 | 0.19 | 0.30 | 0.13 | ln_ratio_minimax | 0.53 ps (0.9 %) | 0.18 | written |
| nand2_1 | B->Y cell_rise | 0.9956 | 0.9995 | 1.16 | 0.30 | 0.82 | 0.25 | ln_ratio_minimax | 1.23 ps (1.2 %) | 0.23 | written |
| nand2_1 | B->Y cell_fall | 0.9994 | 0.9998 | 0.40 | 0.21 | 0.27 | 0.17 | ln_ratio_minimax | 0.55 ps (0.8 %) | 0.17 | written |
| nand2_1 | B->Y rise_transition | 0.9950 | 0.9998 | 1.52 | 0.23 | 0.94 | 0.18 | ln_ratio_minimax | 0.60 ps (1.1 %) | 0.22 | written |
| nand2_1 | B->Y fall_transition | 0.9988 | 0.9998 | 0.36 | 0.15 | 0.26 | 0.11 | ln_ratio_minimax | 0.36 ps (0.7 %) | 0.15 | written |
| buf_1 | A->X cell_rise | 0.9963 | 0.9987 | 0.84 | 0.50 | 0.67 | 0.45 | ln_ratio_minimax | 2.09 ps (2.0 %) | 0.41 | written |
| buf_1 | A->X cell_fall | 0.9964 | 0.9991 | 1.04 | 0.32 | 0.69 | 0.35 | ln_ratio | 1.68 ps (1.5 %) | 0.30 | written |
| buf_1 | A->X rise_transition | 0.9949 | 0.9995 | 1.06 | 0.33 | 0.77 | 0.29 | ln_ratio_minimax | 0.96 ps (1.3 %) | 0.27 | written |
| buf_1 | A->X fall_transition | 0.9977 | 0.9973 | 0.65 | 0.85 | 0.54 | 0.55 | difference_minimax | 1.24 ps (4.3 %) | 0.62 | written |
A grid line bound is the least worst error that any quadratic reaches on the five grid levels of one axis through nominal (the other axes at 0); every equation-(1) fit restricted to that line is such a quadratic, so the largest bound is a lower bound of the worst grid error of any fit.

## Leakage surfaces (equation (1) of ln(P1/P0) per state; the paper's adjusted R^2: 0.968)
Each model (the paper's quadratic of ln(P1/P0), and the parts model) is fitted on the 500 training points: the paper's by least squares and by minimax, the parts model by least squares part by part and jointly (every part refined so that the sum fits the total); the candidate is chosen on them alone (CV: worst |ln(model/ngspice)| over four folds of the training points); the chosen one is judged once on the 125 held-out points (bound 0.1 ln). The other candidates' held-out figures are shown and choose nothing. R^2 of the parts model is that of ln(sum of parts / nominal) on the training points; its adjusted R^2 counts every part's coefficients (n/a where they are as many as the points).

| cell | state | adj R^2 paper | R^2 parts | adj R^2 parts | CV paper | CV parts | CV paper minimax | CV parts joint | chosen | held-out worst (chosen) | held-out worst (others, not chosen) | grid line bound, paper's model | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | !A&!B | 0.9654 | 0.9998 | n/a | 1.304 | 0.112 | 0.836 | 0.040 | parts_joint100 | 0.001 ln | paper 1.216, parts 0.109, paper_minimax 0.814, parts_joint 0.013 | 0.186 ln (dvth_p) | used |
| xor2_1 | !A&B | 0.9614 | 0.9998 | n/a | 1.297 | 0.108 | 0.881 | 0.015 | parts_joint100 | 0.000 ln | paper 1.210, parts 0.106, paper_minimax 0.775, parts_joint 0.003 | 0.195 ln (dvth_p) | used |
| xor2_1 | A&!B | 0.9603 | 0.9997 | n/a | 1.308 | 0.149 | 0.858 | 0.040 | parts_joint100 | 0.000 ln | paper 1.214, parts 0.146, paper_minimax 0.778, parts_joint 0.026 | 0.208 ln (dvth_p) | used |
| xor2_1 | A&B | 0.9963 | 0.9998 | n/a | 0.304 | 0.114 | 0.233 | 0.002 | parts_joint100 | 0.000 ln | paper 0.303, parts 0.111, paper_minimax 0.233, parts_joint 0.001 | 0.224 ln (dvth_p) | used |
| a21oi_1 | !A1&!A2&!B1 | 0.9978 | 0.9998 | 0.9988 | 0.235 | 0.068 | 0.145 | 0.005 | parts_joint100 | 0.000 ln | paper 0.231, parts 0.067, paper_minimax 0.145, parts_joint 0.003 | 0.104 ln (dvth_n) | used |
| a21oi_1 | !A1&!A2&B1 | 0.9958 | 0.9998 | 0.9987 | 0.485 | 0.115 | 0.294 | 0.010 | parts_joint100 | 0.003 ln | paper 0.470, parts 0.112, paper_minimax 0.294, parts_joint 0.009 | 0.291 ln (dvth_p) | used |
| a21oi_1 | !A1&A2&!B1 | 0.9952 | 1.0000 | 0.9998 | 0.324 | 0.036 | 0.237 | 0.039 | parts | 0.035 ln | paper 0.320, paper_minimax 0.237, parts_joint 0.001, parts_joint100 0.000 | 0.196 ln (dvth_n) | used |
| a21oi_1 | !A1&A2&B1 | 0.9958 | 0.9998 | 0.9987 | 0.485 | 0.117 | 0.294 | 0.010 | parts_joint100 | 0.003 ln | paper 0.470, parts 0.113, paper_minimax 0.294, parts_joint 0.009 | 0.291 ln (dvth_p) | used |
| a21oi_1 | A1&!A2&!B1 | 0.9971 | 1.0000 | 0.9997 | 0.277 | 0.036 | 0.169 | 0.040 | parts_joint100 | 0.000 ln | paper 0.274, parts 0.036, paper_minimax 0.169, parts_joint 0.000 | 0.120 ln (dvth_n) | used |
| a21oi_1 | A1&!A2&B1 | 0.9958 | 0.9998 | 0.9987 | 0.485 | 0.116 | 0.294 | 0.010 | parts_joint100 | 0.003 ln | paper 0.470, parts 0.113, paper_minimax 0.294, parts_joint 0.009 | 0.291 ln (dvth_p) | used |
| a21oi_1 | A1&A2&!B1 | 0.9962 | 0.9996 | 0.9974 | 0.390 | 0.161 | 0.264 | 0.001 | parts_joint100 | 0.000 ln | paper 0.377, parts 0.157, paper_minimax 0.263, parts_joint 0.001 | 0.262 ln (dvth_p) | used |
| a21oi_1 | A1&A2&B1 | 0.9965 | 0.9992 | 0.9947 | 0.321 | 0.200 | 0.221 | 0.000 | parts_joint100 | 0.000 ln | paper 0.322, parts 0.198, paper_minimax 0.221, parts_joint 0.000 | 0.130 ln (dvth_p) | used |
| nor3_2 | !A&!B&!C | 0.9951 | 1.0000 | n/a | 0.325 | 0.035 | 0.239 | 0.032 | parts_joint100 | 0.000 ln | paper 0.320, parts 0.035, paper_minimax 0.239, parts_joint 0.037 | 0.197 ln (dvth_n) | used |
| nor3_2 | !A&!B&C | 0.9926 | 0.9998 | n/a | 0.669 | 0.119 | 0.417 | 0.003 | parts_joint100 | 0.000 ln | paper 0.654, parts 0.116, paper_minimax 0.417, parts_joint 0.002 | 0.417 ln (dvth_p) | used |
| nor3_2 | !A&B&!C | 0.9961 | 0.9996 | n/a | 0.345 | 0.144 | 0.246 | 0.002 | parts_joint100 | 0.000 ln | paper 0.333, parts 0.140, paper_minimax 0.246, parts_joint 0.002 | 0.245 ln (dvth_p) | used |
| nor3_2 | !A&B&C | 0.9994 | 0.9975 | n/a | 0.126 | 0.355 | 0.102 | 0.195 | parts_joint100 | 0.000 ln | paper 0.117, parts 0.350, paper_minimax 0.102, parts_joint 0.001 | 0.052 ln (dvth_p) | used |
| nor3_2 | A&!B&!C | 0.9943 | 0.9996 | n/a | 0.392 | 0.116 | 0.266 | 0.000 | parts_joint100 | 0.000 ln | paper 0.395, parts 0.113, paper_minimax 0.266, parts_joint 0.000 | 0.181 ln (dvth_p) | used |
| nor3_2 | A&!B&C | 0.9996 | 0.9972 | n/a | 0.129 | 0.396 | 0.084 | 0.070 | parts_joint100 | 0.000 ln | paper 0.116, parts 0.389, paper_minimax 0.083, parts_joint 0.001 | 0.040 ln (dvth_p) | used |
| nor3_2 | A&B&!C | 0.9904 | 0.9977 | n/a | 0.394 | 0.260 | 0.308 | 0.000 | parts_joint100 | 0.000 ln | paper 0.396, parts 0.255, paper_minimax 0.308, parts_joint 0.000 | 0.189 ln (dvth_p) | used |
| nor3_2 | A&B&C | 0.9990 | 0.9944 | n/a | 0.141 | 0.512 | 0.110 | 0.028 | parts_joint100 | 0.000 ln | paper 0.139, parts 0.506, paper_minimax 0.110, parts_joint 0.005 | 0.072 ln (dvth_p) | used |
| inv_8 | !A | 0.9951 | 1.0000 | n/a | 0.325 | 0.035 | 0.239 | 0.038 | parts_joint100 | 0.000 ln | paper 0.320, parts 0.035, paper_minimax 0.239, parts_joint 0.040 | 0.197 ln (dvth_n) | used |
| inv_8 | A | 0.9926 | 0.9998 | n/a | 0.668 | 0.118 | 0.416 | 0.004 | parts_joint100 | 0.000 ln | paper 0.653, parts 0.115, paper_minimax 0.416, parts_joint 0.004 | 0.416 ln (dvth_p) | used |
| nand2_1 | !A&!B | 0.9910 | 0.9951 | 0.9888 | 0.281 | 0.252 | 0.206 | 0.005 | parts_joint100 | 0.001 ln | paper 0.281, parts 0.250, paper_minimax 0.206, parts_joint 0.005 | 0.171 ln (dvth_n) | used |
| nand2_1 | !A&B | 0.9970 | 1.0000 | 0.9999 | 0.280 | 0.035 | 0.172 | 0.036 | parts | 0.035 ln | paper 0.277, paper_minimax 0.172, parts_joint 0.034, parts_joint100 0.034 | 0.122 ln (dvth_n) | used |
| nand2_1 | A&!B | 0.9988 | 0.9999 | 0.9999 | 0.168 | 0.037 | 0.106 | 0.032 | parts_joint100 | 0.000 ln | paper 0.166, parts 0.037, paper_minimax 0.106, parts_joint 0.035 | 0.071 ln (dvth_n) | used |
| nand2_1 | A&B | 0.9926 | 0.9998 | 0.9996 | 0.668 | 0.119 | 0.416 | 0.005 | parts_joint100 | 0.000 ln | paper 0.653, parts 0.115, paper_minimax 0.416, parts_joint 0.003 | 0.416 ln (dvth_p) | used |
| buf_1 | !A | 0.9683 | 0.9998 | 0.9995 | 1.196 | 0.127 | 0.766 | 0.043 | parts_joint100 | 0.039 ln | paper 1.173, parts 0.124, paper_minimax 0.748, parts_joint 0.039 | 0.201 ln (dvth_p) | used |
| buf_1 | A | 0.9683 | 0.9998 | 0.9995 | 1.196 | 0.127 | 0.766 | 0.043 | parts_joint100 | 0.039 ln | paper 1.173, parts 0.125, paper_minimax 0.748, parts_joint 0.039 | 0.201 ln (dvth_p) | used |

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
| arc entry | points | worst | worst rel | worst error / its point's limit, at | verdict |
|---|---|---|---|---|---|
| xor2_1 A[!B] cell_rise | 20 | 1.44 ps | 0.52 % | 0.10 at xor2_1 A[!B] cell_rise at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 A[!B] cell_fall | 20 | 1.49 ps | 0.47 % | 0.09 at xor2_1 A[!B] cell_fall at slew 0.3945 ns load 0.01924 pF | met |
| xor2_1 A[!B] rise_transition | 20 | 0.17 ps | 0.14 % | 0.03 at xor2_1 A[!B] rise_transition at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 A[!B] fall_transition | 20 | 0.48 ps | 0.82 % | 0.15 at xor2_1 A[!B] fall_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 A[B] cell_rise | 20 | 4.47 ps | 0.49 % | 0.10 at xor2_1 A[B] cell_rise at slew 1.343 ns load 0.02089 pF | met |
| xor2_1 A[B] cell_fall | 20 | 5.08 ps | 0.92 % | 0.18 at xor2_1 A[B] cell_fall at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 A[B] rise_transition | 20 | 4.50 ps | 0.59 % | 0.12 at xor2_1 A[B] rise_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 A[B] fall_transition | 20 | 2.13 ps | 0.61 % | 0.12 at xor2_1 A[B] fall_transition at slew 0.3945 ns load 0.01924 pF | met |
| xor2_1 B[!A] cell_rise | 20 | 1.82 ps | 0.47 % | 0.09 at xor2_1 B[!A] cell_rise at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 B[!A] cell_fall | 20 | 1.96 ps | 0.60 % | 0.12 at xor2_1 B[!A] cell_fall at slew 0.3945 ns load 0.01924 pF | met |
| xor2_1 B[!A] rise_transition | 20 | 0.41 ps | 0.36 % | 0.07 at xor2_1 B[!A] rise_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 B[!A] fall_transition | 20 | 0.73 ps | 1.10 % | 0.20 at xor2_1 B[!A] fall_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 B[A] cell_rise | 20 | 4.87 ps | 0.71 % | 0.14 at xor2_1 B[A] cell_rise at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 B[A] cell_fall | 20 | 7.45 ps | 1.12 % | 0.22 at xor2_1 B[A] cell_fall at slew 0.7786 ns load 0.02826 pF | met |
| xor2_1 B[A] rise_transition | 20 | 4.74 ps | 0.76 % | 0.15 at xor2_1 B[A] rise_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 B[A] fall_transition | 20 | 3.55 ps | 0.69 % | 0.14 at xor2_1 B[A] fall_transition at slew 0.3945 ns load 0.01924 pF | met |
| a21oi_1 A1 cell_rise | 20 | 5.12 ps | 0.79 % | 0.16 at a21oi_1 A1 cell_rise at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 A1 cell_fall | 20 | 7.27 ps | 1.16 % | 0.23 at a21oi_1 A1 cell_fall at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 A1 rise_transition | 20 | 4.71 ps | 0.93 % | 0.19 at a21oi_1 A1 rise_transition at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 A1 fall_transition | 20 | 3.71 ps | 0.65 % | 0.13 at a21oi_1 A1 fall_transition at slew 1.3 ns load 0.03918 pF | met |
| a21oi_1 A2 cell_rise | 20 | 4.70 ps | 0.52 % | 0.10 at a21oi_1 A2 cell_rise at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 A2 cell_fall | 20 | 5.08 ps | 0.95 % | 0.19 at a21oi_1 A2 cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 A2 rise_transition | 20 | 4.45 ps | 0.68 % | 0.14 at a21oi_1 A2 rise_transition at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 A2 fall_transition | 20 | 1.74 ps | 0.54 % | 0.11 at a21oi_1 A2 fall_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[!A1&!A2] cell_rise | 20 | 8.89 ps | 0.99 % | 0.20 at a21oi_1 B1[!A1&!A2] cell_rise at slew 1.3 ns load 0.03918 pF | met |
| a21oi_1 B1[!A1&!A2] cell_fall | 20 | 6.28 ps | 1.67 % | 0.33 at a21oi_1 B1[!A1&!A2] cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 B1[!A1&!A2] rise_transition | 20 | 4.82 ps | 1.70 % | 0.34 at a21oi_1 B1[!A1&!A2] rise_transition at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 B1[!A1&!A2] fall_transition | 20 | 3.72 ps | 1.22 % | 0.22 at a21oi_1 B1[!A1&!A2] fall_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[!A1&A2] cell_rise | 20 | 6.87 ps | 0.81 % | 0.16 at a21oi_1 B1[!A1&A2] cell_rise at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 B1[!A1&A2] cell_fall | 20 | 6.36 ps | 1.81 % | 0.36 at a21oi_1 B1[!A1&A2] cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 B1[!A1&A2] rise_transition | 20 | 5.53 ps | 0.87 % | 0.17 at a21oi_1 B1[!A1&A2] rise_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[!A1&A2] fall_transition | 20 | 3.67 ps | 1.29 % | 0.22 at a21oi_1 B1[!A1&A2] fall_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[A1&!A2] cell_rise | 20 | 6.02 ps | 0.85 % | 0.17 at a21oi_1 B1[A1&!A2] cell_rise at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 B1[A1&!A2] cell_fall | 20 | 6.36 ps | 1.70 % | 0.34 at a21oi_1 B1[A1&!A2] cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 B1[A1&!A2] rise_transition | 20 | 5.48 ps | 0.83 % | 0.17 at a21oi_1 B1[A1&!A2] rise_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[A1&!A2] fall_transition | 20 | 3.50 ps | 0.95 % | 0.19 at a21oi_1 B1[A1&!A2] fall_transition at slew 0.3945 ns load 0.01873 pF | met |
| nor3_2 A cell_rise | 20 | 3.69 ps | 0.42 % | 0.08 at nor3_2 A cell_rise at slew 1.3 ns load 0.04764 pF | met |
| nor3_2 A cell_fall | 20 | 4.73 ps | 1.40 % | 0.28 at nor3_2 A cell_fall at slew 0.3945 ns load 0.02206 pF | met |
| nor3_2 A rise_transition | 20 | 3.13 ps | 0.81 % | 0.16 at nor3_2 A rise_transition at slew 0.1582 ns load 0.0014 pF | met |
| nor3_2 A fall_transition | 20 | 2.85 ps | 1.12 % | 0.22 at nor3_2 A fall_transition at slew 0.3945 ns load 0.02206 pF | met |
| nor3_2 B cell_rise | 20 | 5.02 ps | 0.66 % | 0.13 at nor3_2 B cell_rise at slew 0.1582 ns load 0.0014 pF | met |
| nor3_2 B cell_fall | 20 | 4.95 ps | 1.44 % | 0.29 at nor3_2 B cell_fall at slew 0.3945 ns load 0.02206 pF | met |
| nor3_2 B rise_transition | 20 | 4.24 ps | 0.51 % | 0.10 at nor3_2 B rise_transition at slew 1.3 ns load 0.04764 pF | met |
| nor3_2 B fall_transition | 20 | 2.94 ps | 1.13 % | 0.23 at nor3_2 B fall_transition at slew 0.3945 ns load 0.02206 pF | met |
| nor3_2 C cell_rise | 20 | 7.09 ps | 0.73 % | 0.15 at nor3_2 C cell_rise at slew 0.1582 ns load 0.0014 pF | met |
| nor3_2 C cell_fall | 20 | 5.32 ps | 2.19 % | 0.44 at nor3_2 C cell_fall at slew 0.9692 ns load 0.003483 pF | met |
| nor3_2 C rise_transition | 20 | 4.82 ps | 0.74 % | 0.15 at nor3_2 C rise_transition at slew 0.3945 ns load 0.02206 pF | met |
| nor3_2 C fall_transition | 20 | 2.94 ps | 1.28 % | 0.25 at nor3_2 C fall_transition at slew 0.3945 ns load 0.02206 pF | met |
| inv_8 A cell_rise | 20 | 19.75 ps | 2.29 % | 0.46 at inv_8 A cell_rise at slew 1.3 ns load 0.4134 pF | met |
| inv_8 A cell_fall | 20 | 16.15 ps | 3.67 % | 0.59 at inv_8 A cell_fall at slew 0.3945 ns load 0.1353 pF | met |
| inv_8 A rise_transition | 20 | 7.89 ps | 1.75 % | 0.35 at inv_8 A rise_transition at slew 0.2583 ns load 0.1283 pF | met |
| inv_8 A fall_transition | 20 | 9.17 ps | 1.91 % | 0.38 at inv_8 A fall_transition at slew 0.3945 ns load 0.1353 pF | met |
| nand2_1 A cell_rise | 20 | 8.36 ps | 1.11 % | 0.22 at nand2_1 A cell_rise at slew 1.343 ns load 0.03763 pF | met |
| nand2_1 A cell_fall | 20 | 11.69 ps | 1.36 % | 0.27 at nand2_1 A cell_fall at slew 0.9692 ns load 0.004375 pF | met |
| nand2_1 A rise_transition | 20 | 10.04 ps | 1.27 % | 0.25 at nand2_1 A rise_transition at slew 0.3945 ns load 0.0342 pF | met |
| nand2_1 A fall_transition | 20 | 7.59 ps | 1.27 % | 0.25 at nand2_1 A fall_transition at slew 0.3945 ns load 0.0342 pF | met |
| nand2_1 B cell_rise | 20 | 7.98 ps | 1.04 % | 0.21 at nand2_1 B cell_rise at slew 1.343 ns load 0.03763 pF | met |
| nand2_1 B cell_fall | 20 | 6.99 ps | 1.42 % | 0.28 at nand2_1 B cell_fall at slew 0.9692 ns load 0.004375 pF | met |
| nand2_1 B rise_transition | 20 | 9.82 ps | 1.20 % | 0.24 at nand2_1 B rise_transition at slew 0.3945 ns load 0.0342 pF | met |
| nand2_1 B fall_transition | 20 | 6.40 ps | 0.81 % | 0.16 at nand2_1 B fall_transition at slew 0.3945 ns load 0.0342 pF | met |
| buf_1 A cell_rise | 20 | 1.27 ps | 0.73 % | 0.15 at buf_1 A cell_rise at slew 0.9692 ns load 0.003973 pF | met |
| buf_1 A cell_fall | 20 | 1.39 ps | 0.70 % | 0.14 at buf_1 A cell_fall at slew 0.1582 ns load 0.001504 pF | met |
| buf_1 A rise_transition | 20 | 0.21 ps | 0.26 % | 0.05 at buf_1 A rise_transition at slew 1.177 ns load 0.002584 pF | met |
| buf_1 A fall_transition | 20 | 0.61 ps | 1.09 % | 0.22 at buf_1 A fall_transition at slew 0.01893 ns load 0.004438 pF | met |

## leakage_power_nom125: against the independent operating point / charge (bound 1 %)
- xor2_1 leakage_power !A&!B: 0.000 % met
- xor2_1 leakage_power !A&B: 0.000 % met
- xor2_1 leakage_power A&!B: 0.000 % met
- xor2_1 leakage_power A&B: 0.000 % met
- a21oi_1 leakage_power !A1&!A2&!B1: 0.000 % met
- a21oi_1 leakage_power !A1&!A2&B1: 0.000 % met
- a21oi_1 leakage_power !A1&A2&!B1: 0.000 % met
- a21oi_1 leakage_power !A1&A2&B1: 0.000 % met
- a21oi_1 leakage_power A1&!A2&!B1: 0.000 % met
- a21oi_1 leakage_power A1&!A2&B1: 0.000 % met
- a21oi_1 leakage_power A1&A2&!B1: 0.000 % met
- a21oi_1 leakage_power A1&A2&B1: 0.000 % met
- nor3_2 leakage_power !A&!B&!C: 0.000 % met
- nor3_2 leakage_power !A&!B&C: 0.000 % met
- nor3_2 leakage_power !A&B&!C: 0.000 % met
- nor3_2 leakage_power !A&B&C: 0.000 % met
- nor3_2 leakage_power A&!B&!C: 0.000 % met
- nor3_2 leakage_power A&!B&C: 0.000 % met
- nor3_2 leakage_power A&B&!C: 0.000 % met
- nor3_2 leakage_power A&B&C: 0.000 % met
- inv_8 leakage_power !A: 0.000 % met
- inv_8 leakage_power A: 0.000 % met
- nand2_1 leakage_power !A&!B: 0.000 % met
- nand2_1 leakage_power !A&B: 0.000 % met
- nand2_1 leakage_power A&!B: 0.000 % met
- nand2_1 leakage_power A&B: 0.000 % met
- buf_1 leakage_power !A: 0.000 % met
- buf_1 leakage_power A: 0.000 % met

## capacitance_nom125: against the independent operating point / charge (bound 1 %)
- xor2_1 A rise_capacitance: 0.019 % met
- xor2_1 A fall_capacitance: 0.003 % met
- xor2_1 B rise_capacitance: 0.070 % met
- xor2_1 B fall_capacitance: 0.002 % met
- a21oi_1 A1 rise_capacitance: 0.064 % met
- a21oi_1 A1 fall_capacitance: 0.005 % met
- a21oi_1 A2 rise_capacitance: 0.066 % met
- a21oi_1 A2 fall_capacitance: 0.071 % met
- a21oi_1 B1 rise_capacitance: 0.001 % met
- a21oi_1 B1 fall_capacitance: 0.003 % met
- nor3_2 A rise_capacitance: 0.045 % met
- nor3_2 A fall_capacitance: 0.003 % met
- nor3_2 B rise_capacitance: 0.029 % met
- nor3_2 B fall_capacitance: 0.006 % met
- nor3_2 C rise_capacitance: 0.001 % met
- nor3_2 C fall_capacitance: 0.004 % met
- inv_8 A rise_capacitance: 0.011 % met
- inv_8 A fall_capacitance: 0.001 % met
- nand2_1 A rise_capacitance: 0.001 % met
- nand2_1 A fall_capacitance: 0.001 % met
- nand2_1 B rise_capacitance: 0.011 % met
- nand2_1 B fall_capacitance: 0.090 % met
- buf_1 A rise_capacitance: 0.009 % met
- buf_1 A fall_capacitance: 0.006 % met

## unseen_liberty_sample125: worst error per arc and entry type (bound 5 % or 2 ps, whichever is larger, at each point)
| arc entry | points | worst | worst rel | worst error / its point's limit, at | verdict |
|---|---|---|---|---|---|
| xor2_1 A[!B] cell_rise | 20 | 1.49 ps | 0.73 % | 0.15 at xor2_1 A[!B] cell_rise at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 A[!B] cell_fall | 20 | 1.45 ps | 0.41 % | 0.08 at xor2_1 A[!B] cell_fall at slew 0.3945 ns load 0.01924 pF | met |
| xor2_1 A[!B] rise_transition | 20 | 0.09 ps | 0.07 % | 0.01 at xor2_1 A[!B] rise_transition at slew 1.177 ns load 0.0022 pF | met |
| xor2_1 A[!B] fall_transition | 20 | 0.60 ps | 0.75 % | 0.15 at xor2_1 A[!B] fall_transition at slew 0.06371 ns load 0.01094 pF | met |
| xor2_1 A[B] cell_rise | 20 | 3.37 ps | 0.36 % | 0.07 at xor2_1 A[B] cell_rise at slew 1.343 ns load 0.02089 pF | met |
| xor2_1 A[B] cell_fall | 20 | 5.83 ps | 2.20 % | 0.44 at xor2_1 A[B] cell_fall at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 A[B] rise_transition | 20 | 4.32 ps | 0.69 % | 0.14 at xor2_1 A[B] rise_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 A[B] fall_transition | 20 | 1.72 ps | 0.48 % | 0.10 at xor2_1 A[B] fall_transition at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 B[!A] cell_rise | 20 | 1.63 ps | 0.68 % | 0.14 at xor2_1 B[!A] cell_rise at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 B[!A] cell_fall | 20 | 2.05 ps | 0.57 % | 0.11 at xor2_1 B[!A] cell_fall at slew 0.3945 ns load 0.01924 pF | met |
| xor2_1 B[!A] rise_transition | 20 | 1.14 ps | 0.40 % | 0.08 at xor2_1 B[!A] rise_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 B[!A] fall_transition | 20 | 0.50 ps | 0.63 % | 0.13 at xor2_1 B[!A] fall_transition at slew 0.06371 ns load 0.01094 pF | met |
| xor2_1 B[A] cell_rise | 20 | 3.59 ps | 0.40 % | 0.08 at xor2_1 B[A] cell_rise at slew 1.343 ns load 0.02089 pF | met |
| xor2_1 B[A] cell_fall | 20 | 7.38 ps | 1.98 % | 0.40 at xor2_1 B[A] cell_fall at slew 0.9692 ns load 0.003244 pF | met |
| xor2_1 B[A] rise_transition | 20 | 4.49 ps | 0.71 % | 0.14 at xor2_1 B[A] rise_transition at slew 0.1582 ns load 0.001348 pF | met |
| xor2_1 B[A] fall_transition | 20 | 3.99 ps | 0.71 % | 0.14 at xor2_1 B[A] fall_transition at slew 1.3 ns load 0.04046 pF | met |
| a21oi_1 A1 cell_rise | 20 | 3.59 ps | 0.41 % | 0.08 at a21oi_1 A1 cell_rise at slew 1.343 ns load 0.02033 pF | met |
| a21oi_1 A1 cell_fall | 20 | 7.23 ps | 2.19 % | 0.44 at a21oi_1 A1 cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 A1 rise_transition | 20 | 4.44 ps | 0.71 % | 0.14 at a21oi_1 A1 rise_transition at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 A1 fall_transition | 20 | 3.95 ps | 0.75 % | 0.14 at a21oi_1 A1 fall_transition at slew 1.3 ns load 0.03918 pF | met |
| a21oi_1 A2 cell_rise | 20 | 3.35 ps | 0.37 % | 0.07 at a21oi_1 A2 cell_rise at slew 1.343 ns load 0.02033 pF | met |
| a21oi_1 A2 cell_fall | 20 | 5.79 ps | 2.45 % | 0.49 at a21oi_1 A2 cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 A2 rise_transition | 20 | 4.26 ps | 0.74 % | 0.15 at a21oi_1 A2 rise_transition at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 A2 fall_transition | 20 | 1.78 ps | 0.51 % | 0.10 at a21oi_1 A2 fall_transition at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 B1[!A1&!A2] cell_rise | 20 | 5.51 ps | 0.76 % | 0.15 at a21oi_1 B1[!A1&!A2] cell_rise at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 B1[!A1&!A2] cell_fall | 20 | 6.23 ps | 19.85 % | 0.75 at a21oi_1 B1[!A1&!A2] cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 B1[!A1&!A2] rise_transition | 20 | 6.04 ps | 0.90 % | 0.18 at a21oi_1 B1[!A1&!A2] rise_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[!A1&!A2] fall_transition | 20 | 3.71 ps | 1.25 % | 0.25 at a21oi_1 B1[!A1&!A2] fall_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[!A1&A2] cell_rise | 20 | 6.08 ps | 0.81 % | 0.16 at a21oi_1 B1[!A1&A2] cell_rise at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 B1[!A1&A2] cell_fall | 20 | 6.30 ps | 16.16 % | 0.79 at a21oi_1 B1[!A1&A2] cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 B1[!A1&A2] rise_transition | 20 | 7.09 ps | 0.70 % | 0.14 at a21oi_1 B1[!A1&A2] rise_transition at slew 1.3 ns load 0.03918 pF | met |
| a21oi_1 B1[!A1&A2] fall_transition | 20 | 3.65 ps | 1.24 % | 0.25 at a21oi_1 B1[!A1&A2] fall_transition at slew 0.3945 ns load 0.01873 pF | met |
| a21oi_1 B1[A1&!A2] cell_rise | 20 | 5.83 ps | 0.60 % | 0.12 at a21oi_1 B1[A1&!A2] cell_rise at slew 1.343 ns load 0.02033 pF | met |
| a21oi_1 B1[A1&!A2] cell_fall | 20 | 6.27 ps | 140.26 % | 0.72 at a21oi_1 B1[A1&!A2] cell_fall at slew 0.9692 ns load 0.003199 pF | met |
| a21oi_1 B1[A1&!A2] rise_transition | 20 | 6.90 ps | 0.74 % | 0.15 at a21oi_1 B1[A1&!A2] rise_transition at slew 0.1582 ns load 0.001337 pF | met |
| a21oi_1 B1[A1&!A2] fall_transition | 20 | 3.47 ps | 1.14 % | 0.23 at a21oi_1 B1[A1&!A2] fall_transition at slew 0.3945 ns load 0.01873 pF | met |
| nor3_2 A cell_rise | 20 | 1.99 ps | 0.24 % | 0.05 at nor3_2 A cell_rise at slew 1.343 ns load 0.02403 pF | met |
| nor3_2 A cell_fall | 20 | 4.77 ps | 6.73 % | 0.66 at nor3_2 A cell_fall at slew 0.9692 ns load 0.003483 pF | met |
| nor3_2 A rise_transition | 20 | 3.05 ps | 0.32 % | 0.06 at nor3_2 A rise_transition at slew 1.3 ns load 0.04764 pF | met |
| nor3_2 A fall_transition | 20 | 2.85 ps | 1.22 % | 0.24 at nor3_2 A fall_transition at slew 0.3945 ns load 0.02206 pF | met |
| nor3_2 B cell_rise | 20 | 2.86 ps | 0.33 % | 0.07 at nor3_2 B cell_rise at slew 1.343 ns load 0.02403 pF | met |
| nor3_2 B cell_fall | 20 | 4.96 ps | 186.09 % | 0.64 at nor3_2 B cell_fall at slew 0.9692 ns load 0.003483 pF | met |
| nor3_2 B rise_transition | 20 | 4.37 ps | 1.00 % | 0.20 at nor3_2 B rise_transition at slew 0.1582 ns load 0.0014 pF | met |
| nor3_2 B fall_transition | 20 | 2.94 ps | 1.24 % | 0.25 at nor3_2 B fall_transition at slew 0.3945 ns load 0.02206 pF | met |
| nor3_2 C cell_rise | 20 | 5.01 ps | 0.56 % | 0.11 at nor3_2 C cell_rise at slew 1.343 ns load 0.02403 pF | met |
| nor3_2 C cell_fall | 20 | 5.30 ps | 3.35 % | 0.67 at nor3_2 C cell_fall at slew 1.343 ns load 0.02403 pF | met |
| nor3_2 C rise_transition | 20 | 6.15 ps | 0.63 % | 0.13 at nor3_2 C rise_transition at slew 1.3 ns load 0.04764 pF | met |
| nor3_2 C fall_transition | 20 | 2.89 ps | 1.29 % | 0.26 at nor3_2 C fall_transition at slew 0.3945 ns load 0.02206 pF | met |
| inv_8 A cell_rise | 20 | 13.94 ps | 1.35 % | 0.27 at inv_8 A cell_rise at slew 1.3 ns load 0.4134 pF | met |
| inv_8 A cell_fall | 20 | 15.92 ps | 4.02 % | 0.80 at inv_8 A cell_fall at slew 1.343 ns load 0.1536 pF | met |
| inv_8 A rise_transition | 20 | 13.49 ps | 2.05 % | 0.41 at inv_8 A rise_transition at slew 0.3945 ns load 0.1353 pF | met |
| inv_8 A fall_transition | 20 | 9.14 ps | 2.04 % | 0.41 at inv_8 A fall_transition at slew 0.3945 ns load 0.1353 pF | met |
| nand2_1 A cell_rise | 20 | 8.64 ps | 0.93 % | 0.19 at nand2_1 A cell_rise at slew 1.343 ns load 0.03763 pF | met |
| nand2_1 A cell_fall | 20 | 13.81 ps | 8.30 % | 0.73 at nand2_1 A cell_fall at slew 0.9692 ns load 0.004375 pF | met |
| nand2_1 A rise_transition | 20 | 10.69 ps | 1.32 % | 0.26 at nand2_1 A rise_transition at slew 0.1582 ns load 0.001585 pF | met |
| nand2_1 A fall_transition | 20 | 6.61 ps | 1.17 % | 0.23 at nand2_1 A fall_transition at slew 0.3945 ns load 0.0342 pF | met |
| nand2_1 B cell_rise | 20 | 8.28 ps | 0.88 % | 0.18 at nand2_1 B cell_rise at slew 1.343 ns load 0.03763 pF | met |
| nand2_1 B cell_fall | 20 | 8.13 ps | 22.42 % | 0.82 at nand2_1 B cell_fall at slew 0.9692 ns load 0.004375 pF | met |
| nand2_1 B rise_transition | 20 | 10.46 ps | 1.04 % | 0.21 at nand2_1 B rise_transition at slew 1.3 ns load 0.08039 pF | met |
| nand2_1 B fall_transition | 20 | 4.63 ps | 0.98 % | 0.20 at nand2_1 B fall_transition at slew 0.3945 ns load 0.0342 pF | met |
| buf_1 A cell_rise | 20 | 1.20 ps | 1.27 % | 0.25 at buf_1 A cell_rise at slew 0.9692 ns load 0.003973 pF | met |
| buf_1 A cell_fall | 20 | 1.46 ps | 0.66 % | 0.13 at buf_1 A cell_fall at slew 0.1582 ns load 0.001504 pF | met |
| buf_1 A rise_transition | 20 | 0.16 ps | 0.15 % | 0.03 at buf_1 A rise_transition at slew 0.01893 ns load 0.004438 pF | met |
| buf_1 A fall_transition | 20 | 0.83 ps | 1.89 % | 0.38 at buf_1 A fall_transition at slew 0.01893 ns load 0.004438 pF | met |

## leakage_power_sample125: against the independent operating point / charge (bound 1 %)
- xor2_1 leakage_power !A&!B: 0.000 % met
- xor2_1 leakage_power !A&B: 0.000 % met
- xor2_1 leakage_power A&!B: 0.000 % met
- xor2_1 leakage_power A&B: 0.000 % met
- a21oi_1 leakage_power !A1&!A2&!B1: 0.000 % met
- a21oi_1 leakage_power !A1&!A2&B1: 0.001 % met
- a21oi_1 leakage_power !A1&A2&!B1: 0.000 % met
- a21oi_1 leakage_power !A1&A2&B1: 0.000 % met
- a21oi_1 leakage_power A1&!A2&!B1: 0.000 % met
- a21oi_1 leakage_power A1&!A2&B1: 0.000 % met
- a21oi_1 leakage_power A1&A2&!B1: 0.000 % met
- a21oi_1 leakage_power A1&A2&B1: 0.001 % met
- nor3_2 leakage_power !A&!B&!C: 0.000 % met
- nor3_2 leakage_power !A&!B&C: 0.000 % met
- nor3_2 leakage_power !A&B&!C: 0.000 % met
- nor3_2 leakage_power !A&B&C: 0.001 % met
- nor3_2 leakage_power A&!B&!C: 0.000 % met
- nor3_2 leakage_power A&!B&C: 0.001 % met
- nor3_2 leakage_power A&B&!C: 0.000 % met
- nor3_2 leakage_power A&B&C: 0.001 % met
- inv_8 leakage_power !A: 0.000 % met
- inv_8 leakage_power A: 0.000 % met
- nand2_1 leakage_power !A&!B: 0.000 % met
- nand2_1 leakage_power !A&B: 0.000 % met
- nand2_1 leakage_power A&!B: 0.000 % met
- nand2_1 leakage_power A&B: 0.000 % met
- buf_1 leakage_power !A: 0.000 % met
- buf_1 leakage_power A: 0.000 % met

## capacitance_sample125: against the independent operating point / charge (bound 1 %)
- xor2_1 A rise_capacitance: 0.032 % met
- xor2_1 A fall_capacitance: 0.005 % met
- xor2_1 B rise_capacitance: 0.081 % met
- xor2_1 B fall_capacitance: 0.003 % met
- a21oi_1 A1 rise_capacitance: 0.068 % met
- a21oi_1 A1 fall_capacitance: 0.005 % met
- a21oi_1 A2 rise_capacitance: 0.063 % met
- a21oi_1 A2 fall_capacitance: 0.082 % met
- a21oi_1 B1 rise_capacitance: 0.005 % met
- a21oi_1 B1 fall_capacitance: 0.001 % met
- nor3_2 A rise_capacitance: 0.049 % met
- nor3_2 A fall_capacitance: 0.025 % met
- nor3_2 B rise_capacitance: 0.030 % met
- nor3_2 B fall_capacitance: 0.035 % met
- nor3_2 C rise_capacitance: 0.004 % met
- nor3_2 C fall_capacitance: 0.031 % met
- inv_8 A rise_capacitance: 0.006 % met
- inv_8 A fall_capacitance: 0.004 % met
- nand2_1 A rise_capacitance: 0.002 % met
- nand2_1 A fall_capacitance: 0.008 % met
- nand2_1 B rise_capacitance: 0.002 % met
- nand2_1 B fall_capacitance: 0.099 % met
- buf_1 A rise_capacitance: 0.002 % met
- buf_1 A fall_capacitance: 0.002 % met

## unseen_surfaces: worst error per arc and entry type (bound 5 % or 2 ps, whichever is larger, at each point)
| arc entry | points | worst | worst rel | worst error / its point's limit, at | verdict |
|---|---|---|---|---|---|
| xor2_1 A->X[!B] cell_rise | 20 | 3.72 ps | 2.00 % | 0.40 at xor2_1 A->X[!B] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | met |
| xor2_1 A->X[!B] cell_fall | 20 | 3.05 ps | 1.58 % | 0.32 at xor2_1 A->X[!B] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| xor2_1 A->X[!B] rise_transition | 20 | 1.84 ps | 1.18 % | 0.24 at xor2_1 A->X[!B] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| xor2_1 A->X[!B] fall_transition | 20 | 1.41 ps | 3.17 % | 0.57 at xor2_1 A->X[!B] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | met |
| xor2_1 A->X[B] cell_rise | 20 | 2.47 ps | 1.16 % | 0.23 at xor2_1 A->X[B] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | met |
| xor2_1 A->X[B] cell_fall | 20 | 0.67 ps | 0.69 % | 0.14 at xor2_1 A->X[B] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| xor2_1 A->X[B] rise_transition | 20 | 2.20 ps | 1.16 % | 0.23 at xor2_1 A->X[B] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | met |
| xor2_1 A->X[B] fall_transition | 20 | 0.50 ps | 0.55 % | 0.11 at xor2_1 A->X[B] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | met |
| xor2_1 B->X[!A] cell_rise | 20 | 3.13 ps | 1.57 % | 0.31 at xor2_1 B->X[!A] cell_rise at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | met |
| xor2_1 B->X[!A] cell_fall | 20 | 2.97 ps | 1.74 % | 0.35 at xor2_1 B->X[!A] cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| xor2_1 B->X[!A] rise_transition | 20 | 2.28 ps | 1.19 % | 0.24 at xor2_1 B->X[!A] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| xor2_1 B->X[!A] fall_transition | 20 | 1.39 ps | 3.06 % | 0.59 at xor2_1 B->X[!A] fall_transition at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | met |
| xor2_1 B->X[A] cell_rise | 20 | 2.26 ps | 1.19 % | 0.24 at xor2_1 B->X[A] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| xor2_1 B->X[A] cell_fall | 20 | 0.74 ps | 0.80 % | 0.16 at xor2_1 B->X[A] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| xor2_1 B->X[A] rise_transition | 20 | 1.79 ps | 1.14 % | 0.23 at xor2_1 B->X[A] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| xor2_1 B->X[A] fall_transition | 20 | 0.89 ps | 1.05 % | 0.21 at xor2_1 B->X[A] fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | met |
| a21oi_1 A1->Y cell_rise | 20 | 2.10 ps | 1.20 % | 0.24 at a21oi_1 A1->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| a21oi_1 A1->Y cell_fall | 20 | 0.78 ps | 0.87 % | 0.17 at a21oi_1 A1->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| a21oi_1 A1->Y rise_transition | 20 | 1.60 ps | 1.15 % | 0.23 at a21oi_1 A1->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | met |
| a21oi_1 A1->Y fall_transition | 20 | 0.92 ps | 1.17 % | 0.23 at a21oi_1 A1->Y fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | met |
| a21oi_1 A2->Y cell_rise | 20 | 2.50 ps | 1.23 % | 0.25 at a21oi_1 A2->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | met |
| a21oi_1 A2->Y cell_fall | 20 | 0.68 ps | 0.72 % | 0.14 at a21oi_1 A2->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| a21oi_1 A2->Y rise_transition | 20 | 2.04 ps | 1.17 % | 0.23 at a21oi_1 A2->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | met |
| a21oi_1 A2->Y fall_transition | 20 | 0.50 ps | 0.63 % | 0.13 at a21oi_1 A2->Y fall_transition at {'dvth_p': -0.29, 'dvth_n': 1.46, 'dl_p': 0.87, 'dl_n': -0.58} | met |
| a21oi_1 B1->Y[!A1&!A2] cell_rise | 20 | 1.36 ps | 1.25 % | 0.25 at a21oi_1 B1->Y[!A1&!A2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| a21oi_1 B1->Y[!A1&!A2] cell_fall | 20 | 0.56 ps | 1.13 % | 0.23 at a21oi_1 B1->Y[!A1&!A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| a21oi_1 B1->Y[!A1&!A2] rise_transition | 20 | 0.95 ps | 0.94 % | 0.19 at a21oi_1 B1->Y[!A1&!A2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| a21oi_1 B1->Y[!A1&!A2] fall_transition | 20 | 0.74 ps | 2.90 % | 0.37 at a21oi_1 B1->Y[!A1&!A2] fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | met |
| a21oi_1 B1->Y[!A1&A2] cell_rise | 20 | 1.69 ps | 1.25 % | 0.25 at a21oi_1 B1->Y[!A1&A2] cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| a21oi_1 B1->Y[!A1&A2] cell_fall | 20 | 0.58 ps | 1.15 % | 0.23 at a21oi_1 B1->Y[!A1&A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| a21oi_1 B1->Y[!A1&A2] rise_transition | 20 | 1.38 ps | 0.99 % | 0.20 at a21oi_1 B1->Y[!A1&A2] rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| a21oi_1 B1->Y[!A1&A2] fall_transition | 20 | 0.71 ps | 2.81 % | 0.36 at a21oi_1 B1->Y[!A1&A2] fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | met |
| a21oi_1 B1->Y[A1&!A2] cell_rise | 20 | 2.03 ps | 1.24 % | 0.25 at a21oi_1 B1->Y[A1&!A2] cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | met |
| a21oi_1 B1->Y[A1&!A2] cell_fall | 20 | 0.53 ps | 1.05 % | 0.21 at a21oi_1 B1->Y[A1&!A2] cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| a21oi_1 B1->Y[A1&!A2] rise_transition | 20 | 2.10 ps | 1.20 % | 0.24 at a21oi_1 B1->Y[A1&!A2] rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | met |
| a21oi_1 B1->Y[A1&!A2] fall_transition | 20 | 0.24 ps | 0.72 % | 0.12 at a21oi_1 B1->Y[A1&!A2] fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | met |
| nor3_2 A->Y cell_rise | 20 | 2.74 ps | 1.16 % | 0.23 at nor3_2 A->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | met |
| nor3_2 A->Y cell_fall | 20 | 0.95 ps | 2.67 % | 0.41 at nor3_2 A->Y cell_fall at {'dvth_p': -2.49, 'dvth_n': -2.74, 'dl_p': 1.02, 'dl_n': -0.15} | met |
| nor3_2 A->Y rise_transition | 20 | 2.32 ps | 1.32 % | 0.26 at nor3_2 A->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| nor3_2 A->Y fall_transition | 20 | 0.75 ps | 2.46 % | 0.38 at nor3_2 A->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | met |
| nor3_2 B->Y cell_rise | 20 | 2.38 ps | 1.15 % | 0.23 at nor3_2 B->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | met |
| nor3_2 B->Y cell_fall | 20 | 0.75 ps | 1.66 % | 0.28 at nor3_2 B->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| nor3_2 B->Y rise_transition | 20 | 2.28 ps | 1.29 % | 0.26 at nor3_2 B->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| nor3_2 B->Y fall_transition | 20 | 0.66 ps | 2.39 % | 0.33 at nor3_2 B->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | met |
| nor3_2 C->Y cell_rise | 20 | 1.84 ps | 1.27 % | 0.25 at nor3_2 C->Y cell_rise at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | met |
| nor3_2 C->Y cell_fall | 20 | 0.34 ps | 0.75 % | 0.15 at nor3_2 C->Y cell_fall at {'dvth_p': -1.34, 'dvth_n': 1.63, 'dl_p': 0.99, 'dl_n': 1.2} | met |
| nor3_2 C->Y rise_transition | 20 | 1.99 ps | 1.15 % | 0.23 at nor3_2 C->Y rise_transition at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| nor3_2 C->Y fall_transition | 20 | 0.46 ps | 2.01 % | 0.23 at nor3_2 C->Y fall_transition at {'dvth_p': 1.15, 'dvth_n': 1.52, 'dl_p': 1.97, 'dl_n': -2.01} | met |
| inv_8 A->Y cell_rise | 20 | 0.91 ps | 1.71 % | 0.34 at inv_8 A->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| inv_8 A->Y cell_fall | 20 | 0.22 ps | 1.45 % | 0.11 at inv_8 A->Y cell_fall at {'dvth_p': -2.17, 'dvth_n': -0.49, 'dl_p': 0.62, 'dl_n': 1.63} | met |
| inv_8 A->Y rise_transition | 20 | 1.77 ps | 6.57 % | 0.89 at inv_8 A->Y rise_transition at {'dvth_p': 1.55, 'dvth_n': 1.12, 'dl_p': 2.57, 'dl_n': -1.91} | met |
| inv_8 A->Y fall_transition | 20 | 0.26 ps | 1.50 % | 0.13 at inv_8 A->Y fall_transition at {'dvth_p': 0.75, 'dvth_n': 2.15, 'dl_p': 0.11, 'dl_n': -1.88} | met |
| nand2_1 A->Y cell_rise | 20 | 1.08 ps | 1.18 % | 0.24 at nand2_1 A->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| nand2_1 A->Y cell_fall | 20 | 0.66 ps | 1.25 % | 0.25 at nand2_1 A->Y cell_fall at {'dvth_p': 1.53, 'dvth_n': -2.23, 'dl_p': 1.87, 'dl_n': -0.55} | met |
| nand2_1 A->Y rise_transition | 20 | 0.62 ps | 1.46 % | 0.29 at nand2_1 A->Y rise_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | met |
| nand2_1 A->Y fall_transition | 20 | 0.53 ps | 0.88 % | 0.18 at nand2_1 A->Y fall_transition at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | met |
| nand2_1 B->Y cell_rise | 20 | 1.23 ps | 1.16 % | 0.23 at nand2_1 B->Y cell_rise at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| nand2_1 B->Y cell_fall | 20 | 0.55 ps | 0.83 % | 0.17 at nand2_1 B->Y cell_fall at {'dvth_p': -0.11, 'dvth_n': -1.31, 'dl_p': 2.52, 'dl_n': -1.37} | met |
| nand2_1 B->Y rise_transition | 20 | 0.60 ps | 1.10 % | 0.22 at nand2_1 B->Y rise_transition at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | met |
| nand2_1 B->Y fall_transition | 20 | 0.36 ps | 0.75 % | 0.15 at nand2_1 B->Y fall_transition at {'dvth_p': -0.48, 'dvth_n': -1.93, 'dl_p': 1.2, 'dl_n': 2.6} | met |
| buf_1 A->X cell_rise | 20 | 2.09 ps | 2.03 % | 0.41 at buf_1 A->X cell_rise at {'dvth_p': -2.63, 'dvth_n': -0.82, 'dl_p': 2.43, 'dl_n': -2.68} | met |
| buf_1 A->X cell_fall | 20 | 1.68 ps | 1.50 % | 0.30 at buf_1 A->X cell_fall at {'dvth_p': 1.77, 'dvth_n': -2.77, 'dl_p': 2.58, 'dl_n': 1.14} | met |
| buf_1 A->X rise_transition | 20 | 0.96 ps | 1.33 % | 0.27 at buf_1 A->X rise_transition at {'dvth_p': -1.64, 'dvth_n': 2.68, 'dl_p': 1.61, 'dl_n': -0.68} | met |
| buf_1 A->X fall_transition | 20 | 1.24 ps | 4.27 % | 0.62 at buf_1 A->X fall_transition at {'dvth_p': -0.79, 'dvth_n': -1.63, 'dl_p': 2.59, 'dl_n': 0.17} | met |

## Leakage surfaces at the 20 unseen shifts (a score, not a gate): worst |ln(model/ngspice)| of every candidate
- xor2_1 !A&!B paper: 0.869
- xor2_1 !A&!B parts: 0.145
- xor2_1 !A&!B paper_minimax: 0.654
- xor2_1 !A&!B parts_joint: 0.088
- xor2_1 !A&!B parts_joint100: 0.076
- xor2_1 !A&B paper: 0.870
- xor2_1 !A&B parts: 0.145
- xor2_1 !A&B paper_minimax: 0.645
- xor2_1 !A&B parts_joint: 0.087
- xor2_1 !A&B parts_joint100: 0.092
- xor2_1 A&!B paper: 0.880
- xor2_1 A&!B parts: 0.181
- xor2_1 A&!B paper_minimax: 0.679
- xor2_1 A&!B parts_joint: 0.084
- xor2_1 A&!B parts_joint100: 0.103
- xor2_1 A&B paper: 0.482
- xor2_1 A&B parts: 0.180
- xor2_1 A&B paper_minimax: 0.428
- xor2_1 A&B parts_joint: 0.066
- xor2_1 A&B parts_joint100: 0.086
- a21oi_1 !A1&!A2&!B1 paper: 0.268
- a21oi_1 !A1&!A2&!B1 parts: 0.062
- a21oi_1 !A1&!A2&!B1 paper_minimax: 0.304
- a21oi_1 !A1&!A2&!B1 parts_joint: 0.193
- a21oi_1 !A1&!A2&!B1 parts_joint100: 0.169
- a21oi_1 !A1&!A2&B1 paper: 0.532
- a21oi_1 !A1&!A2&B1 parts: 0.148
- a21oi_1 !A1&!A2&B1 paper_minimax: 0.488
- a21oi_1 !A1&!A2&B1 parts_joint: 0.078
- a21oi_1 !A1&!A2&B1 parts_joint100: 0.101
- a21oi_1 !A1&A2&!B1 paper: 0.318
- a21oi_1 !A1&A2&!B1 parts: 0.037
- a21oi_1 !A1&A2&!B1 paper_minimax: 0.326
- a21oi_1 !A1&A2&!B1 parts_joint: 0.036
- a21oi_1 !A1&A2&!B1 parts_joint100: 0.036
- a21oi_1 !A1&A2&B1 paper: 0.533
- a21oi_1 !A1&A2&B1 parts: 0.148
- a21oi_1 !A1&A2&B1 paper_minimax: 0.488
- a21oi_1 !A1&A2&B1 parts_joint: 0.078
- a21oi_1 !A1&A2&B1 parts_joint100: 0.102
- a21oi_1 A1&!A2&!B1 paper: 0.296
- a21oi_1 A1&!A2&!B1 parts: 0.033
- a21oi_1 A1&!A2&!B1 paper_minimax: 0.325
- a21oi_1 A1&!A2&!B1 parts_joint: 0.033
- a21oi_1 A1&!A2&!B1 parts_joint100: 0.032
- a21oi_1 A1&!A2&B1 paper: 0.533
- a21oi_1 A1&!A2&B1 parts: 0.148
- a21oi_1 A1&!A2&B1 paper_minimax: 0.488
- a21oi_1 A1&!A2&B1 parts_joint: 0.078
- a21oi_1 A1&!A2&B1 parts_joint100: 0.102
- a21oi_1 A1&A2&!B1 paper: 0.512
- a21oi_1 A1&A2&!B1 parts: 0.192
- a21oi_1 A1&A2&!B1 paper_minimax: 0.451
- a21oi_1 A1&A2&!B1 parts_joint: 0.090
- a21oi_1 A1&A2&!B1 parts_joint100: 0.089
- a21oi_1 A1&A2&B1 paper: 0.418
- a21oi_1 A1&A2&B1 parts: 0.110
- a21oi_1 A1&A2&B1 paper_minimax: 0.463
- a21oi_1 A1&A2&B1 parts_joint: 0.244
- a21oi_1 A1&A2&B1 parts_joint100: 0.325
- nor3_2 !A&!B&!C paper: 0.318
- nor3_2 !A&!B&!C parts: 0.037
- nor3_2 !A&!B&!C paper_minimax: 0.325
- nor3_2 !A&!B&!C parts_joint: 0.025
- nor3_2 !A&!B&!C parts_joint100: 0.036
- nor3_2 !A&!B&C paper: 0.622
- nor3_2 !A&!B&C parts: 0.149
- nor3_2 !A&!B&C paper_minimax: 0.500
- nor3_2 !A&!B&C parts_joint: 0.097
- nor3_2 !A&!B&C parts_joint100: 0.072
- nor3_2 !A&B&!C paper: 0.498
- nor3_2 !A&B&!C parts: 0.182
- nor3_2 !A&B&!C paper_minimax: 0.440
- nor3_2 !A&B&!C parts_joint: 0.072
- nor3_2 !A&B&!C parts_joint100: 0.076
- nor3_2 !A&B&C paper: 0.360
- nor3_2 !A&B&C parts: 0.231
- nor3_2 !A&B&C paper_minimax: 0.359
- nor3_2 !A&B&C parts_joint: 0.385
- nor3_2 !A&B&C parts_joint100: 0.365
- nor3_2 A&!B&!C paper: 0.466
- nor3_2 A&!B&!C parts: 0.180
- nor3_2 A&!B&!C paper_minimax: 0.547
- nor3_2 A&!B&!C parts_joint: 0.092
- nor3_2 A&!B&!C parts_joint100: 0.094
- nor3_2 A&!B&C paper: 0.307
- nor3_2 A&!B&C parts: 0.291
- nor3_2 A&!B&C paper_minimax: 0.314
- nor3_2 A&!B&C parts_joint: 0.640
- nor3_2 A&!B&C parts_joint100: 0.640
- nor3_2 A&B&!C paper: 0.446
- nor3_2 A&B&!C parts: 0.193
- nor3_2 A&B&!C paper_minimax: 0.350
- nor3_2 A&B&!C parts_joint: 0.197
- nor3_2 A&B&!C parts_joint100: 0.195
- nor3_2 A&B&C paper: 0.270
- nor3_2 A&B&C parts: 0.410
- nor3_2 A&B&C paper_minimax: 0.237
- nor3_2 A&B&C parts_joint: 0.879
- nor3_2 A&B&C parts_joint100: 0.856
- inv_8 !A paper: 0.318
- inv_8 !A parts: 0.037
- inv_8 !A paper_minimax: 0.325
- inv_8 !A parts_joint: 0.028
- inv_8 !A parts_joint100: 0.035
- inv_8 A paper: 0.621
- inv_8 A parts: 0.147
- inv_8 A paper_minimax: 0.500
- inv_8 A parts_joint: 0.092
- inv_8 A parts_joint100: 0.095
- nand2_1 !A&!B paper: 0.253
- nand2_1 !A&!B parts: 0.217
- nand2_1 !A&!B paper_minimax: 0.244
- nand2_1 !A&!B parts_joint: 0.045
- nand2_1 !A&!B parts_joint100: 0.151
- nand2_1 !A&B paper: 0.298
- nand2_1 !A&B parts: 0.034
- nand2_1 !A&B paper_minimax: 0.328
- nand2_1 !A&B parts_joint: 0.033
- nand2_1 !A&B parts_joint100: 0.033
- nand2_1 A&!B paper: 0.224
- nand2_1 A&!B parts: 0.045
- nand2_1 A&!B paper_minimax: 0.251
- nand2_1 A&!B parts_joint: 0.027
- nand2_1 A&!B parts_joint100: 0.059
- nand2_1 A&B paper: 0.621
- nand2_1 A&B parts: 0.147
- nand2_1 A&B paper_minimax: 0.500
- nand2_1 A&B parts_joint: 0.094
- nand2_1 A&B parts_joint100: 0.070
- buf_1 !A paper: 0.751
- buf_1 !A parts: 0.157
- buf_1 !A paper_minimax: 0.624
- buf_1 !A parts_joint: 0.084
- buf_1 !A parts_joint100: 0.259
- buf_1 A paper: 0.751
- buf_1 A parts: 0.157
- buf_1 A paper_minimax: 0.624
- buf_1 A parts_joint: 0.084
- buf_1 A parts_joint100: 0.259

## Timed path: six xor2_1, side inputs alternately low and high
| corner | input edge | OpenSTA ns | calculator ns | ngspice ns | STA-calc ps | STA/ngspice-1 | verdict |
|---|---|---|---|---|---|---|---|
| nom125 | rise | 0.911587 | 0.911587 | 0.899405 | 0.000207 | 0.0135 | met |
| nom125 | fall | 0.982453 | 0.982453 | 0.951417 | -0.000274 | 0.0326 | met |
| sample125 | rise | 0.970644 | 0.970644 | 0.957036 | 4.51e-06 | 0.0142 | met |
| sample125 | fall | 1.09004 | 1.09004 | 1.05727 | 0.000345 | 0.031 | met |

## Nominal |Vth| against an independent operating point (|Id| at the reported |Vgs| against the criterion, bound 1 %)
- nominal |Vth| n_125C = 0.5734 V: 0.008 % met
- nominal |Vth| n_25C = 0.6498 V: 0.013 % met
- nominal |Vth| n_27C = 0.6481 V: 0.014 % met
- nominal |Vth| p_125C = 0.7375 V: 0.002 % met
- nominal |Vth| p_25C = 0.9286 V: 0.004 % met
- nominal |Vth| p_27C = 0.9247 V: 0.004 % met

## sta_read: passed

## yosys_map_equiv: passed
- adder4: passed; ABC used nand2_1 x12, xor2_1 x8, area 115.11
- aoi_nor: passed; ABC used a21oi_1 x4, nor3_2 x2, area 40.0384
- mixed: passed; ABC used a21oi_1 x1, inv_8 x4, nand2_1 x14, nor3_2 x1, xor2_1 x3, area 138.883
- parity6: passed; ABC used xor2_1 x5, area 43.792

## Planted faults
- not run with this run (tests/test_faults.py runs them)

## List of unmet figures (9 rows; the list is empty only when all is built and met)
  1. [not built] cells mux2i_1, o2bb2ai_2: not built: xor2_1, a21oi_1, nor3_2 and inv_8 of the six cells are built (with nand2_1 and buf_1 for mapping); mux2i_1 and o2bb2ai_2 come in the next issue
  2. [not built] temperatures -40 C and 27 C: not built: this issue characterises 125 C (and 25 C for the kit comparison) only
  3. [not built] the six-cell chain: not built: the timed path is a chain of six xor2_1; the chain through the six cells needs mux2i_1 and o2bb2ai_2 (next issue)
  4. [not built] Lagrange solution (equations 10 and 11): constant delay, least leakage: not built: comes in a later issue on top of the surfaces
  5. [not built] 100-sample Monte Carlo with its histograms: not built: comes in a later issue
  6. [not built] CharLib comparison: not built: comes in a later issue
  7. [not built] sky130_fd_sc_hdll twins of the cells: not built: comes in a later issue
  8. [not built] six-parameter fit (Tox of P and N besides Vth and L): not built: the shift axes of this issue are four (delvto and xl of P and N)
  9. [outside the model domain] PMOS length shift from -3 to 0 sigma (dl_p), part of the paper's range: outside the kit's model, refused by every entry: the kit has no pfet_01v8_hvt bin below the drawn L = 0.15 um: a shorter device extrapolates the 0.15-0.18 um bin, whose on-current then falls as the device gets shorter (see the model-domain table of the run's report); measured by this run: sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 phighvt_model.40 at 125 C: on-current 0.0001491 A at -0.25 sigma, 0.0001492 A at 0 sigma

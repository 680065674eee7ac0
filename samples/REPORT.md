# ucurve run report
Run: `pytest (tests/conftest.py main_run)`, commit 670b85a, 2026-12-17 21:16 UTC; run folder ci_run; ngspice workers 2.

## Nominal |Vth| (constant current: |Vgs| at |Id| = 1e-07 A x W/L, W/L = 7/0.15 um, |Vds| = 0.05 V, source and body at 0 V, ngspice dc sweep of Vgs in 1 mV steps)
n_125C: 0.5734 V, n_25C: 0.6498 V, n_27C: 0.6481 V, p_125C: 0.7375 V, p_25C: 0.9286 V, p_27C: 0.9247 V

## Simulation cost
| stage | points | wall s | ngspice process s | points per core-second | share of worker time in ngspice |
|---|---|---|---|---|---|
| corner nom125 | 1364 | 225.6 | 440.3 | 3.10 | 0.98 |
| corner sample125 | 1364 | 261.6 | 498.5 | 2.74 | 0.95 |
| corner nom25 | 404 | 93.3 | 183.4 | 2.20 | 0.98 |
| grid xor2_1 | 5000 | 657.3 (all cells together) | 785.6 | 6.36 | |
| grid inv_8 | 1875 | 657.3 (all cells together) | 265.9 | 7.05 | |
| grid nand2_1 | 3750 | 657.3 (all cells together) | 166.7 | 22.49 | |
| grid buf_1 | 1875 | 657.3 (all cells together) | 90.0 | 20.82 | |
Grid wall time (all cells): 728.5 s; ngspice process time 1308.3 s on 2 workers = 0.90 of the workers' wall time.

## Surfaces (adjusted R^2; the paper's: delay 0.995, leakage 0.968)
| cell | response | adj R^2 (delay change) | adj R^2 (ln ratio) | worst on grid | status |
|---|---|---|---|---|---|
| xor2_1 | A->X[!B] cell_rise | 0.9440 | 0.9576 | 37.38 ps | left out: unseen shifts worst 57.89 ps (38.1 %) |
| xor2_1 | A->X[!B] cell_fall | 0.9438 | 0.9557 | 49.29 ps | left out: unseen shifts worst 63.46 ps (38.0 %) |
| xor2_1 | A->X[!B] rise_transition | 0.9413 | 0.9566 | 39.03 ps | left out: unseen shifts worst 65.13 ps (47.8 %) |
| xor2_1 | A->X[!B] fall_transition | 0.9471 | 0.9483 | 6.95 ps | left out: unseen shifts worst 11.74 ps (26.3 %) |
| xor2_1 | A->X[B] cell_rise | 0.9406 | 0.9551 | 59.28 ps | left out: unseen shifts worst 94.79 ps (55.8 %) |
| xor2_1 | A->X[B] cell_fall | 0.9988 | 0.9993 | 2.12 ps | written |
| xor2_1 | A->X[B] rise_transition | 0.9415 | 0.9563 | 49.44 ps | left out: unseen shifts worst 79.07 ps (49.5 %) |
| xor2_1 | A->X[B] fall_transition | 0.9986 | 0.9995 | 1.70 ps | written |
| xor2_1 | B->X[!A] cell_rise | 0.9437 | 0.9578 | 45.43 ps | left out: unseen shifts worst 68.25 ps (41.3 %) |
| xor2_1 | B->X[!A] cell_fall | 0.9468 | 0.9608 | 42.66 ps | left out: unseen shifts worst 49.46 ps (32.0 %) |
| xor2_1 | B->X[!A] rise_transition | 0.9413 | 0.9572 | 49.39 ps | left out: unseen shifts worst 78.05 ps (48.9 %) |
| xor2_1 | B->X[!A] fall_transition | 0.9475 | 0.9490 | 6.89 ps | left out: unseen shifts worst 11.63 ps (25.9 %) |
| xor2_1 | B->X[A] cell_rise | 0.9404 | 0.9545 | 49.88 ps | left out: unseen shifts worst 81.43 ps (54.2 %) |
| xor2_1 | B->X[A] cell_fall | 0.9986 | 0.9993 | 2.07 ps | written |
| xor2_1 | B->X[A] rise_transition | 0.9414 | 0.9553 | 39.13 ps | left out: unseen shifts worst 66.42 ps (48.7 %) |
| xor2_1 | B->X[A] fall_transition | 0.9987 | 0.9993 | 1.88 ps | written |
| inv_8 | A->Y cell_rise | 0.9470 | 0.9524 | 10.54 ps | left out: unseen shifts worst 16.48 ps (44.4 %) |
| inv_8 | A->Y cell_fall | 0.9998 | 0.9971 | 0.70 ps | written |
| inv_8 | A->Y rise_transition | 0.9173 | 0.9360 | 11.70 ps | left out: unseen shifts worst 16.88 ps (57.9 %) |
| inv_8 | A->Y fall_transition | 0.9572 | 0.9572 | 0.44 ps | written |
| nand2_1 | A->Y cell_rise | 0.9361 | 0.9531 | 28.14 ps | left out: unseen shifts worst 43.54 ps (53.8 %) |
| nand2_1 | A->Y cell_fall | 0.9992 | 0.9997 | 1.01 ps | written |
| nand2_1 | A->Y rise_transition | 0.9331 | 0.9523 | 32.18 ps | left out: unseen shifts worst 52.23 ps (69.9 %) |
| nand2_1 | A->Y fall_transition | 0.9984 | 0.9997 | 0.93 ps | written |
| nand2_1 | B->Y cell_rise | 0.9358 | 0.9537 | 34.71 ps | left out: unseen shifts worst 52.97 ps (58.6 %) |
| nand2_1 | B->Y cell_fall | 0.9994 | 0.9998 | 1.01 ps | written |
| nand2_1 | B->Y rise_transition | 0.9337 | 0.9532 | 40.52 ps | left out: unseen shifts worst 61.54 ps (72.7 %) |
| nand2_1 | B->Y fall_transition | 0.9988 | 0.9998 | 0.89 ps | written |
| buf_1 | A->X cell_rise | 0.9913 | 0.9947 | 5.14 ps | written |
| buf_1 | A->X cell_fall | 0.9928 | 0.9964 | 6.86 ps | written |
| buf_1 | A->X rise_transition | 0.9885 | 0.9945 | 4.61 ps | left out: unseen shifts worst 5.75 ps (7.6 %) |
| buf_1 | A->X fall_transition | 0.9968 | 0.9962 | 1.80 ps | written |

| cell | state | paper's quadratic adj R^2 | held-out worst (paper) | held-out worst (parts) | model used |
|---|---|---|---|---|---|
| xor2_1 | !A&!B | 0.9595 | 1.651 ln | 0.579 ln | none (unmet) |
| xor2_1 | !A&B | 0.9570 | 1.644 ln | 0.596 ln | none (unmet) |
| xor2_1 | A&!B | 0.9609 | 1.485 ln | 0.593 ln | none (unmet) |
| xor2_1 | A&B | 0.9796 | 1.189 ln | 0.576 ln | none (unmet) |
| inv_8 | !A | 0.9951 | 0.320 ln | 0.035 ln | parts |
| inv_8 | A | 0.9697 | 1.269 ln | 0.567 ln | none (unmet) |
| nand2_1 | !A&!B | 0.9910 | 0.281 ln | 0.250 ln | none (unmet) |
| nand2_1 | !A&B | 0.9970 | 0.277 ln | 0.035 ln | parts |
| nand2_1 | A&!B | 0.9988 | 0.166 ln | 0.037 ln | parts |
| nand2_1 | A&B | 0.9696 | 1.270 ln | 0.592 ln | none (unmet) |
| buf_1 | !A | 0.9678 | 1.378 ln | 0.346 ln | none (unmet) |
| buf_1 | A | 0.9678 | 1.378 ln | 0.343 ln | none (unmet) |

## Kit median (25 C, tt, 1.80 V, against sky130_fd_sc_hd__tt_025C_1v80)
| cell table | median | max | entries | bound | verdict |
|---|---|---|---|---|---|
| xor2_1 cell_rise | 9.6 % | 17.4 % | 196 | 20 % (rising-output tables) | met |
| xor2_1 cell_fall | 7.3 % | 27.4 % | 196 | 10 % (general) | met |
| xor2_1 rise_transition | 11.6 % | 12.8 % | 196 | 20 % (rising-output tables) | met |
| xor2_1 fall_transition | 5.1 % | 13.0 % | 196 | 10 % (general) | met |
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

## unseen_liberty_nom125: worst error per arc and entry type (bound 5 % or 2 ps)
| arc entry | points | worst | worst rel | verdict |
|---|---|---|---|---|
| xor2_1 A[!B] cell_rise | 20 | 1.44 ps | 0.52 % | met |
| xor2_1 A[!B] cell_fall | 20 | 1.49 ps | 0.47 % | met |
| xor2_1 A[!B] rise_transition | 20 | 0.17 ps | 0.14 % | met |
| xor2_1 A[!B] fall_transition | 20 | 0.48 ps | 0.82 % | met |
| xor2_1 A[B] cell_rise | 20 | 4.47 ps | 0.49 % | met |
| xor2_1 A[B] cell_fall | 20 | 5.08 ps | 0.92 % | met |
| xor2_1 A[B] rise_transition | 20 | 4.50 ps | 0.59 % | met |
| xor2_1 A[B] fall_transition | 20 | 2.13 ps | 0.61 % | met |
| xor2_1 B[!A] cell_rise | 20 | 1.82 ps | 0.47 % | met |
| xor2_1 B[!A] cell_fall | 20 | 1.96 ps | 0.60 % | met |
| xor2_1 B[!A] rise_transition | 20 | 0.41 ps | 0.36 % | met |
| xor2_1 B[!A] fall_transition | 20 | 0.73 ps | 1.10 % | met |
| xor2_1 B[A] cell_rise | 20 | 4.87 ps | 0.71 % | met |
| xor2_1 B[A] cell_fall | 20 | 7.45 ps | 1.12 % | met |
| xor2_1 B[A] rise_transition | 20 | 4.74 ps | 0.76 % | met |
| xor2_1 B[A] fall_transition | 20 | 3.55 ps | 0.69 % | met |
| inv_8 A cell_rise | 20 | 19.75 ps | 2.29 % | met |
| inv_8 A cell_fall | 20 | 16.15 ps | 3.67 % | met |
| inv_8 A rise_transition | 20 | 7.89 ps | 1.75 % | met |
| inv_8 A fall_transition | 20 | 9.17 ps | 1.91 % | met |
| nand2_1 A cell_rise | 20 | 8.36 ps | 1.11 % | met |
| nand2_1 A cell_fall | 20 | 11.69 ps | 1.36 % | met |
| nand2_1 A rise_transition | 20 | 10.04 ps | 1.27 % | met |
| nand2_1 A fall_transition | 20 | 7.59 ps | 1.27 % | met |
| nand2_1 B cell_rise | 20 | 7.98 ps | 1.04 % | met |
| nand2_1 B cell_fall | 20 | 6.99 ps | 1.42 % | met |
| nand2_1 B rise_transition | 20 | 9.82 ps | 1.20 % | met |
| nand2_1 B fall_transition | 20 | 6.40 ps | 0.81 % | met |
| buf_1 A cell_rise | 20 | 1.27 ps | 0.73 % | met |
| buf_1 A cell_fall | 20 | 1.39 ps | 0.70 % | met |
| buf_1 A rise_transition | 20 | 0.21 ps | 0.26 % | met |
| buf_1 A fall_transition | 20 | 0.61 ps | 1.09 % | met |

## leakage_power_nom125: against the independent operating point / charge (bound 1 %)
- xor2_1 leakage_power !A&!B: 0.000 % met
- xor2_1 leakage_power !A&B: 0.000 % met
- xor2_1 leakage_power A&!B: 0.000 % met
- xor2_1 leakage_power A&B: 0.000 % met
- inv_8 leakage_power !A: 0.000 % met
- inv_8 leakage_power A: 0.000 % met
- nand2_1 leakage_power !A&!B: 0.000 % met
- nand2_1 leakage_power !A&B: 0.000 % met
- nand2_1 leakage_power A&!B: 0.000 % met
- nand2_1 leakage_power A&B: 0.000 % met
- buf_1 leakage_power !A: 0.000 % met
- buf_1 leakage_power A: 0.000 % met

## capacitance_nom125: against the independent operating point / charge (bound 1 %)
- xor2_1 A rise_capacitance: 0.000 % met
- xor2_1 A fall_capacitance: 0.400 % met
- xor2_1 B rise_capacitance: 0.009 % met
- xor2_1 B fall_capacitance: 0.240 % met
- inv_8 A rise_capacitance: 0.011 % met
- inv_8 A fall_capacitance: 0.001 % met
- nand2_1 A rise_capacitance: 0.001 % met
- nand2_1 A fall_capacitance: 0.001 % met
- nand2_1 B rise_capacitance: 0.011 % met
- nand2_1 B fall_capacitance: 0.015 % met
- buf_1 A rise_capacitance: 0.010 % met
- buf_1 A fall_capacitance: 0.006 % met

## unseen_liberty_sample125: worst error per arc and entry type (bound 5 % or 2 ps)
| arc entry | points | worst | worst rel | verdict |
|---|---|---|---|---|
| xor2_1 A[!B] cell_rise | 20 | 1.49 ps | 0.73 % | met |
| xor2_1 A[!B] cell_fall | 20 | 1.45 ps | 0.41 % | met |
| xor2_1 A[!B] rise_transition | 20 | 0.09 ps | 0.07 % | met |
| xor2_1 A[!B] fall_transition | 20 | 0.60 ps | 0.75 % | met |
| xor2_1 A[B] cell_rise | 20 | 3.37 ps | 0.36 % | met |
| xor2_1 A[B] cell_fall | 20 | 5.83 ps | 2.20 % | met |
| xor2_1 A[B] rise_transition | 20 | 4.32 ps | 0.69 % | met |
| xor2_1 A[B] fall_transition | 20 | 1.72 ps | 0.48 % | met |
| xor2_1 B[!A] cell_rise | 20 | 1.63 ps | 0.68 % | met |
| xor2_1 B[!A] cell_fall | 20 | 2.05 ps | 0.57 % | met |
| xor2_1 B[!A] rise_transition | 20 | 1.14 ps | 0.40 % | met |
| xor2_1 B[!A] fall_transition | 20 | 0.50 ps | 0.63 % | met |
| xor2_1 B[A] cell_rise | 20 | 3.59 ps | 0.40 % | met |
| xor2_1 B[A] cell_fall | 20 | 7.38 ps | 1.98 % | met |
| xor2_1 B[A] rise_transition | 20 | 4.49 ps | 0.71 % | met |
| xor2_1 B[A] fall_transition | 20 | 3.99 ps | 0.71 % | met |
| inv_8 A cell_rise | 20 | 13.94 ps | 1.35 % | met |
| inv_8 A cell_fall | 20 | 15.92 ps | 4.02 % | met |
| inv_8 A rise_transition | 20 | 13.49 ps | 2.05 % | met |
| inv_8 A fall_transition | 20 | 9.14 ps | 2.04 % | met |
| nand2_1 A cell_rise | 20 | 8.64 ps | 0.93 % | met |
| nand2_1 A cell_fall | 20 | 13.81 ps | 8.30 % | met |
| nand2_1 A rise_transition | 20 | 10.69 ps | 1.32 % | met |
| nand2_1 A fall_transition | 20 | 6.61 ps | 1.17 % | met |
| nand2_1 B cell_rise | 20 | 8.28 ps | 0.88 % | met |
| nand2_1 B cell_fall | 20 | 8.13 ps | 22.42 % | met |
| nand2_1 B rise_transition | 20 | 10.46 ps | 1.04 % | met |
| nand2_1 B fall_transition | 20 | 4.63 ps | 0.98 % | met |
| buf_1 A cell_rise | 20 | 1.20 ps | 1.27 % | met |
| buf_1 A cell_fall | 20 | 1.46 ps | 0.66 % | met |
| buf_1 A rise_transition | 20 | 0.16 ps | 0.15 % | met |
| buf_1 A fall_transition | 20 | 0.83 ps | 1.89 % | met |

## leakage_power_sample125: against the independent operating point / charge (bound 1 %)
- xor2_1 leakage_power !A&!B: 0.000 % met
- xor2_1 leakage_power !A&B: 0.000 % met
- xor2_1 leakage_power A&!B: 0.000 % met
- xor2_1 leakage_power A&B: 0.000 % met
- inv_8 leakage_power !A: 0.000 % met
- inv_8 leakage_power A: 0.000 % met
- nand2_1 leakage_power !A&!B: 0.000 % met
- nand2_1 leakage_power !A&B: 0.000 % met
- nand2_1 leakage_power A&!B: 0.000 % met
- nand2_1 leakage_power A&B: 0.000 % met
- buf_1 leakage_power !A: 0.000 % met
- buf_1 leakage_power A: 0.000 % met

## capacitance_sample125: against the independent operating point / charge (bound 1 %)
- xor2_1 A rise_capacitance: 0.013 % met
- xor2_1 A fall_capacitance: 0.433 % met
- xor2_1 B rise_capacitance: 0.019 % met
- xor2_1 B fall_capacitance: 0.207 % met
- inv_8 A rise_capacitance: 0.005 % met
- inv_8 A fall_capacitance: 0.004 % met
- nand2_1 A rise_capacitance: 0.001 % met
- nand2_1 A fall_capacitance: 0.007 % met
- nand2_1 B rise_capacitance: 0.002 % met
- nand2_1 B fall_capacitance: 0.023 % met
- buf_1 A rise_capacitance: 0.003 % met
- buf_1 A fall_capacitance: 0.001 % met

## unseen_surfaces: worst error per arc and entry type (bound 5 % or 2 ps)
| arc entry | points | worst | worst rel | verdict |
|---|---|---|---|---|
| xor2_1 A->X[!B] cell_rise | 20 | 57.89 ps | 38.08 % | MISSED |
| xor2_1 A->X[!B] cell_fall | 20 | 63.46 ps | 38.01 % | MISSED |
| xor2_1 A->X[!B] rise_transition | 20 | 65.13 ps | 47.82 % | MISSED |
| xor2_1 A->X[!B] fall_transition | 20 | 11.74 ps | 26.30 % | MISSED |
| xor2_1 A->X[B] cell_rise | 20 | 94.79 ps | 55.75 % | MISSED |
| xor2_1 A->X[B] cell_fall | 20 | 2.47 ps | 4.52 % | met |
| xor2_1 A->X[B] rise_transition | 20 | 79.07 ps | 49.52 % | MISSED |
| xor2_1 A->X[B] fall_transition | 20 | 1.65 ps | 3.56 % | met |
| xor2_1 B->X[!A] cell_rise | 20 | 68.25 ps | 41.33 % | MISSED |
| xor2_1 B->X[!A] cell_fall | 20 | 49.46 ps | 32.05 % | MISSED |
| xor2_1 B->X[!A] rise_transition | 20 | 78.05 ps | 48.92 % | MISSED |
| xor2_1 B->X[!A] fall_transition | 20 | 11.63 ps | 25.87 % | MISSED |
| xor2_1 B->X[A] cell_rise | 20 | 81.43 ps | 54.17 % | MISSED |
| xor2_1 B->X[A] cell_fall | 20 | 2.40 ps | 4.56 % | met |
| xor2_1 B->X[A] rise_transition | 20 | 66.42 ps | 48.72 % | MISSED |
| xor2_1 B->X[A] fall_transition | 20 | 1.53 ps | 3.25 % | met |
| inv_8 A->Y cell_rise | 20 | 16.48 ps | 44.35 % | MISSED |
| inv_8 A->Y cell_fall | 20 | 0.21 ps | 1.62 % | met |
| inv_8 A->Y rise_transition | 20 | 16.88 ps | 57.88 % | MISSED |
| inv_8 A->Y fall_transition | 20 | 0.24 ps | 1.41 % | met |
| nand2_1 A->Y cell_rise | 20 | 43.54 ps | 53.81 % | MISSED |
| nand2_1 A->Y cell_fall | 20 | 1.04 ps | 2.04 % | met |
| nand2_1 A->Y rise_transition | 20 | 52.23 ps | 69.95 % | MISSED |
| nand2_1 A->Y fall_transition | 20 | 1.10 ps | 2.62 % | met |
| nand2_1 B->Y cell_rise | 20 | 52.97 ps | 58.62 % | MISSED |
| nand2_1 B->Y cell_fall | 20 | 0.95 ps | 1.94 % | met |
| nand2_1 B->Y rise_transition | 20 | 61.54 ps | 72.68 % | MISSED |
| nand2_1 B->Y fall_transition | 20 | 1.00 ps | 2.46 % | met |
| buf_1 A->X cell_rise | 20 | 4.39 ps | 4.33 % | met |
| buf_1 A->X cell_fall | 20 | 3.52 ps | 3.12 % | met |
| buf_1 A->X rise_transition | 20 | 5.75 ps | 7.65 % | MISSED |
| buf_1 A->X fall_transition | 20 | 1.03 ps | 3.33 % | met |

## Leakage surfaces at the 20 interior shifts (a score, not a gate): worst |ln(model/ngspice)|
- xor2_1 !A&!B parts: 0.272
- xor2_1 !A&!B paper: 0.851
- xor2_1 !A&B parts: 0.269
- xor2_1 !A&B paper: 0.822
- xor2_1 A&!B parts: 0.260
- xor2_1 A&!B paper: 0.784
- xor2_1 A&B parts: 0.252
- xor2_1 A&B paper: 0.546
- inv_8 !A parts: 0.037
- inv_8 !A paper: 0.334
- inv_8 A parts: 0.275
- inv_8 A paper: 0.823
- nand2_1 !A&!B parts: 0.244
- nand2_1 !A&!B paper: 0.253
- nand2_1 !A&B parts: 0.034
- nand2_1 !A&B paper: 0.298
- nand2_1 A&!B parts: 0.045
- nand2_1 A&!B paper: 0.224
- nand2_1 A&B parts: 0.275
- nand2_1 A&B paper: 0.823
- buf_1 !A parts: 0.219
- buf_1 !A paper: 0.817
- buf_1 A parts: 0.218
- buf_1 A paper: 0.817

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
- adder4: passed
- mixed: passed
- parity6: passed

## Planted faults
- rise_fall_swap: caught by unseen_liberty_nom125 on xor2_1 A[!B] cell_rise
- load_unit_ff: caught by unseen_liberty_nom125 on xor2_1 A[!B] cell_rise
- timing_sense_flip: caught by unseen_liberty_nom125 on xor2_1 B[!A] cell_rise
- x5_length_doubled: caught by unseen_liberty_nom125 on xor2_1 A[!B] cell_rise
- vth_pn_swap: caught by unseen_surfaces on xor2_1 A->X[B] cell_fall

## List of unmet figures (36 rows; the list is empty only when all is built and met)
  1. [not built] cells a21oi_1, nor3_2, mux2i_1, o2bb2ai_2: not built: this issue builds xor2_1 (with inv_8, nand2_1, buf_1 for mapping); the other four of the six cells come in a later issue
  2. [not built] temperatures -40 C and 27 C: not built: this issue characterises 125 C (and 25 C for the kit comparison) only
  3. [not built] the six-cell chain: not built: the timed path of this issue is a chain of six xor2_1; the chain through the six cells needs them
  4. [not built] Lagrange solution (equations 10 and 11): constant delay, least leakage: not built: comes in a later issue on top of the surfaces
  5. [not built] 100-sample Monte Carlo with its histograms: not built: comes in a later issue
  6. [not built] CharLib comparison: not built: comes in a later issue
  7. [not built] sky130_fd_sc_hdll twins of the cells: not built: comes in a later issue
  8. [not built] six-parameter fit (Tox of P and N besides Vth and L): not built: the shift axes of this issue are four (delvto and xl of P and N)
  9. [unmet figure] delay surface buf_1 A->X rise_transition: left out of surfaces.json: worst error at the unseen shifts 5.75 ps (7.6 %) against the bound of 5 % or 2 ps
 10. [unmet figure] delay surface inv_8 A->Y cell_rise: left out of surfaces.json: worst error at the unseen shifts 16.48 ps (44.4 %) against the bound of 5 % or 2 ps
 11. [unmet figure] delay surface inv_8 A->Y rise_transition: left out of surfaces.json: worst error at the unseen shifts 16.88 ps (57.9 %) against the bound of 5 % or 2 ps
 12. [unmet figure] delay surface nand2_1 A->Y cell_rise: left out of surfaces.json: worst error at the unseen shifts 43.54 ps (53.8 %) against the bound of 5 % or 2 ps
 13. [unmet figure] delay surface nand2_1 A->Y rise_transition: left out of surfaces.json: worst error at the unseen shifts 52.23 ps (69.9 %) against the bound of 5 % or 2 ps
 14. [unmet figure] delay surface nand2_1 B->Y cell_rise: left out of surfaces.json: worst error at the unseen shifts 52.97 ps (58.6 %) against the bound of 5 % or 2 ps
 15. [unmet figure] delay surface nand2_1 B->Y rise_transition: left out of surfaces.json: worst error at the unseen shifts 61.54 ps (72.7 %) against the bound of 5 % or 2 ps
 16. [unmet figure] delay surface xor2_1 A->X[!B] cell_fall: left out of surfaces.json: worst error at the unseen shifts 63.46 ps (38.0 %) against the bound of 5 % or 2 ps
 17. [unmet figure] delay surface xor2_1 A->X[!B] cell_rise: left out of surfaces.json: worst error at the unseen shifts 57.89 ps (38.1 %) against the bound of 5 % or 2 ps
 18. [unmet figure] delay surface xor2_1 A->X[!B] fall_transition: left out of surfaces.json: worst error at the unseen shifts 11.74 ps (26.3 %) against the bound of 5 % or 2 ps
 19. [unmet figure] delay surface xor2_1 A->X[!B] rise_transition: left out of surfaces.json: worst error at the unseen shifts 65.13 ps (47.8 %) against the bound of 5 % or 2 ps
 20. [unmet figure] delay surface xor2_1 A->X[B] cell_rise: left out of surfaces.json: worst error at the unseen shifts 94.79 ps (55.8 %) against the bound of 5 % or 2 ps
 21. [unmet figure] delay surface xor2_1 A->X[B] rise_transition: left out of surfaces.json: worst error at the unseen shifts 79.07 ps (49.5 %) against the bound of 5 % or 2 ps
 22. [unmet figure] delay surface xor2_1 B->X[!A] cell_fall: left out of surfaces.json: worst error at the unseen shifts 49.46 ps (32.0 %) against the bound of 5 % or 2 ps
 23. [unmet figure] delay surface xor2_1 B->X[!A] cell_rise: left out of surfaces.json: worst error at the unseen shifts 68.25 ps (41.3 %) against the bound of 5 % or 2 ps
 24. [unmet figure] delay surface xor2_1 B->X[!A] fall_transition: left out of surfaces.json: worst error at the unseen shifts 11.63 ps (25.9 %) against the bound of 5 % or 2 ps
 25. [unmet figure] delay surface xor2_1 B->X[!A] rise_transition: left out of surfaces.json: worst error at the unseen shifts 78.05 ps (48.9 %) against the bound of 5 % or 2 ps
 26. [unmet figure] delay surface xor2_1 B->X[A] cell_rise: left out of surfaces.json: worst error at the unseen shifts 81.43 ps (54.2 %) against the bound of 5 % or 2 ps
 27. [unmet figure] delay surface xor2_1 B->X[A] rise_transition: left out of surfaces.json: worst error at the unseen shifts 66.42 ps (48.7 %) against the bound of 5 % or 2 ps
 28. [unmet figure] leakage surface buf_1 !A: no model within 0.1 ln on the held-out grid points: parts 0.346 ln, paper's quadratic 1.378 ln
 29. [unmet figure] leakage surface buf_1 A: no model within 0.1 ln on the held-out grid points: parts 0.343 ln, paper's quadratic 1.378 ln
 30. [unmet figure] leakage surface inv_8 A: no model within 0.1 ln on the held-out grid points: parts 0.567 ln, paper's quadratic 1.269 ln
 31. [unmet figure] leakage surface nand2_1 !A&!B: no model within 0.1 ln on the held-out grid points: parts 0.250 ln, paper's quadratic 0.281 ln
 32. [unmet figure] leakage surface nand2_1 A&B: no model within 0.1 ln on the held-out grid points: parts 0.592 ln, paper's quadratic 1.270 ln
 33. [unmet figure] leakage surface xor2_1 !A&!B: no model within 0.1 ln on the held-out grid points: parts 0.579 ln, paper's quadratic 1.651 ln
 34. [unmet figure] leakage surface xor2_1 !A&B: no model within 0.1 ln on the held-out grid points: parts 0.596 ln, paper's quadratic 1.644 ln
 35. [unmet figure] leakage surface xor2_1 A&!B: no model within 0.1 ln on the held-out grid points: parts 0.593 ln, paper's quadratic 1.485 ln
 36. [unmet figure] leakage surface xor2_1 A&B: no model within 0.1 ln on the held-out grid points: parts 0.576 ln, paper's quadratic 1.189 ln

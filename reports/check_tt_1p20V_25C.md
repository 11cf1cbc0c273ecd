# inputleaksheet check, corner tt_1p20V_25C

Written by `inputleaksheet check` on 2026-12-20 04:17 UTC; generated, do not edit. Made from build/results/tt_1p20V_25C (sg13g2_dfrbp_1, sg13g2_dlhq_1; bank decks 3198e0915b93, f0efe1590a2c) and the Liberty files in build/lib/tt_1p20V_25C.

| check | result | figures |
|---|---|---|
| op-vs-tran | PASS | 18 states, bound 5% or 1 pA (1 pA x VDD on power) |
| pin-sum | PASS | 48 pin-states, bound 5% or 1 pA |
| gate-model | PASS | 516 transistor-states, bound 5% or 1 pA |
| replay | PASS | 102 written figures of 18 `when` strings, bound 5% or 1 pA (1 pA x VDD on power) |
| kit-leakage | PASS | median error 6.8% over 18 matched states, bound 40% |
| kit-capacitance | PASS | median error 22.0% over 5 pins, bound 25% |

## op-vs-tran: PASS

18 states, bound 5% or 1 pA (1 pA x VDD on power)

| cell | state | P .op (pW) | P tail (pW) | error | I(VDD) .op (pA) | I(VDD) tail (pA) | hold (us) | |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 454.29 | 454.29 | +0.000465% | 378.58 | 378.58 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 481.89 | 481.89 | +7.96e-06% | 373.96 | 373.96 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 610.58 | 610.58 | -8.93e-06% | 480.86 | 480.86 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 453.32 | 453.32 | +0.000441% | 377.77 | 377.76 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 592.90 | 592.90 | +1.5e-05% | 456.23 | 456.23 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 586.11 | 586.11 | +2.14e-05% | 450.22 | 450.22 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 453.53 | 453.53 | -1.5e-05% | 356.75 | 356.75 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 486.23 | 486.23 | +1.49e-05% | 356.38 | 356.38 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 594.25 | 594.25 | +2.26e-06% | 445.71 | 445.71 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 452.56 | 452.56 | +2.39e-06% | 355.93 | 355.93 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 561.54 | 561.54 | +2.34e-05% | 409.24 | 409.24 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 604.76 | 604.76 | +3.27e-06% | 444.57 | 444.57 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 332.49 | 332.49 | +2.06e-05% | 277.07 | 277.07 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 317.37 | 317.37 | -8.15e-06% | 264.48 | 264.48 | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 360.53 | 360.53 | -1.29e-05% | 279.5 | 279.5 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 394.97 | 394.97 | +2.56e-06% | 314.79 | 314.79 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 328.67 | 328.67 | -6.19e-05% | 259.54 | 259.54 | 320 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 347.26 | 347.26 | -3.82e-05% | 254.09 | 254.09 | 320 | pass |

## pin-sum: PASS

48 pin-states, bound 5% or 1 pA

| cell | pin | terminals on its net | worst state | I_pin (pA) | sum (pA) | difference (A) | share of the bound |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -18.456 | -18.456 | 0 | 0 |
| sg13g2_dfrbp_1 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -6.0493 | -6.0493 | 0 | 0 |
| sg13g2_dfrbp_1 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -16.752 | -16.752 | 0 | 0 |
| sg13g2_dlhq_1 | D | XN2.g, XP2.g | `!D&!GATE&!Q` | -13.437 | -13.437 | 0 | 0 |
| sg13g2_dlhq_1 | GATE | XN0.g, XP0.g | `!D&!GATE&!Q` | -13.637 | -13.637 | 0 | 0 |

## gate-model: PASS

516 transistor-states, bound 5% or 1 pA

| cell | transistor-states | worst | zero-volt (pA) | PSP x type (pA) | error | share of the bound | largest gate current (pA) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 408 | XP3 `!CLK&D&RESET_B&!Q&Q_N` | 0.9644 | 0.96434 | 0.00579% | 5.59e-05 | XN2 `CLK&!D&RESET_B&Q&!Q_N`: 20.231 vs 20.231 |
| sg13g2_dlhq_1 | 108 | XP7 `D&GATE&Q` | 0.96445 | 0.96434 | 0.0116% | 0.000112 | XN0 `!D&GATE&!Q`: 20.231 vs 20.231 |

## replay: PASS

102 written figures of 18 `when` strings, bound 5% or 1 pA (1 pA x VDD on power)

| cell | written when | leakage_power (pW) | replay P (pW) | figures | worst figure: error | hold (us) | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 454.3 | 454.3 | 6 | leakage_power: 0.000528%, 0.000106 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 481.9 | 481.9 | 6 | gate_leakage (RESET_B): 0.00042%, 8.4e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 610.6 | 610.6 | 6 | gate_leakage (RESET_B): 0.000308%, 6.15e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 453.3 | 453.3 | 6 | gate_leakage (RESET_B): 0.000704%, 0.00012 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 592.9 | 592.9 | 6 | gate_leakage (RESET_B): 0.000257%, 5.14e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 586.1 | 586.1 | 6 | gate_leakage (RESET_B): 0.000158%, 3.16e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 453.5 | 453.5 | 6 | gate_leakage (RESET_B): 0.00025%, 4.19e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 486.2 | 486.2 | 6 | gate_leakage (RESET_B): 0.000433%, 8.66e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 594.2 | 594.2 | 6 | gate_leakage (RESET_B): 0.000222%, 4.43e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 452.6 | 452.6 | 6 | gate_leakage (RESET_B): 0.000168%, 2.85e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 561.5 | 561.5 | 6 | gate_leakage (RESET_B): 0.000323%, 6.46e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 604.8 | 604.8 | 6 | gate_leakage (RESET_B): 0.000112%, 2.23e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 332.5 | 332.5 | 5 | gate_leakage (D): 0.000195%, 2.62e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 317.4 | 317.4 | 5 | pg_current (VDD): 0.000144%, 2.87e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 360.5 | 360.5 | 5 | gate_leakage (GATE): 0.000342%, 6.85e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 395 | 395 | 5 | leakage_power: 9.03e-05%, 1.81e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 328.7 | 328.7 | 5 | pg_current (VSS): 0.000169%, 3.38e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 347.3 | 347.3 | 5 | gate_leakage (GATE): 0.000342%, 6.85e-05 of the bound | 320 | pass |

Gate currents written with the sign Liberty does not expect of a gate_leakage (input_low_value above 0 A, input_high_value below 0 A), as measured: none

## kit-leakage: PASS

median error 6.8% over 18 matched states, bound 40%

| cell and state | ours (pW) | kit (pW) | error | over the bound |
|---|---|---|---|---|
| sg13g2_dfrbp_1 !CLK&!D&!RESET_B&!Q&Q_N | 454.29 | 488.10 | -6.9% |  |
| sg13g2_dfrbp_1 !CLK&!D&RESET_B&!Q&Q_N | 481.89 | 517.59 | -6.9% |  |
| sg13g2_dfrbp_1 !CLK&!D&RESET_B&Q&!Q_N | 610.58 | 652.12 | -6.4% |  |
| sg13g2_dfrbp_1 !CLK&D&!RESET_B&!Q&Q_N | 453.32 | 490.23 | -7.5% |  |
| sg13g2_dfrbp_1 !CLK&D&RESET_B&!Q&Q_N | 592.90 | 637.23 | -7.0% |  |
| sg13g2_dfrbp_1 !CLK&D&RESET_B&Q&!Q_N | 586.11 | 630.51 | -7.0% |  |
| sg13g2_dfrbp_1 CLK&!D&!RESET_B&!Q&Q_N | 453.53 | 486.75 | -6.8% |  |
| sg13g2_dfrbp_1 CLK&!D&RESET_B&!Q&Q_N | 486.23 | 522.00 | -6.9% |  |
| sg13g2_dfrbp_1 CLK&!D&RESET_B&Q&!Q_N | 594.25 | 638.58 | -6.9% |  |
| sg13g2_dfrbp_1 CLK&D&!RESET_B&!Q&Q_N | 452.56 | 488.88 | -7.4% |  |
| sg13g2_dfrbp_1 CLK&D&RESET_B&!Q&Q_N | 561.53 | 603.05 | -6.9% |  |
| sg13g2_dfrbp_1 CLK&D&RESET_B&Q&!Q_N | 604.76 | 649.09 | -6.8% |  |
| sg13g2_dlhq_1 !D&!GATE&!Q | 332.49 | 353.77 | -6.0% |  |
| sg13g2_dlhq_1 !D&!GATE&Q | 317.37 | 339.70 | -6.6% |  |
| sg13g2_dlhq_1 !D&GATE&!Q | 360.53 | 381.84 | -5.6% |  |
| sg13g2_dlhq_1 D&!GATE&!Q | 394.97 | 417.21 | -5.3% |  |
| sg13g2_dlhq_1 D&!GATE&Q | 328.67 | 350.03 | -6.1% |  |
| sg13g2_dlhq_1 D&GATE&Q | 347.26 | 368.67 | -5.8% |  |

Unmatched, counted and not compared: 0

Histogram of per-state error:
       0% .. 5   % |  0
       5% .. 10  % | ################## 18
      10% .. 20  % |  0
      20% .. 40  % |  0
      40% .. 80  % |  0
      80% ..      |  0

Plot: build/reports/kit_leakage_tt_1p20V_25C.png

## kit-capacitance: PASS

median error 22.0% over 5 pins, bound 25%

| pin | ours (fF) | kit (fF) | error |
|---|---|---|---|
| sg13g2_dfrbp_1 CLK | 3.738 | 2.796 | +33.7% |
| sg13g2_dfrbp_1 D | 1.472 | 1.550 | -5.0% |
| sg13g2_dfrbp_1 RESET_B | 4.021 | 5.133 | -21.7% |
| sg13g2_dlhq_1 D | 2.786 | 2.283 | +22.0% |
| sg13g2_dlhq_1 GATE | 3.212 | 2.283 | +40.7% |

## PSP gate current as read from the model files of mos_tt

Each parameter as the card writes it (expressions unevaluated); swigate = 1 turns PSP's gate current on.

| parameter | sg13_lv_nmos (sg13g2_lv_nmos_psp) | sg13_lv_pmos (sg13g2_lv_pmos_psp) |
|---|---|---|
| type | `+1` | `-1` |
| swigate | `1.0` | `1.0` |
| toxo | `2.2404e-09*sg13g2_lv_nmos_toxo` | `1.9704e-09*sg13g2_lv_pmos_toxo` |
| toxovo | `2.2404e-09*sg13g2_lv_nmos_toxovo` | `1.9704e-09*sg13g2_lv_pmos_toxovo` |
| toxovdo | `2e-09` | `2e-09` |
| gcoo | `10.0` | `0.01231` |
| iginvlw | `121290.0 *(1+2.4761e-07 /l)*(1+-2.1167e-08 /w)` | `4880.4 *(1+-5.803e-09 /l)*(1+5.1659e-08 /w)` |
| igovw | `3026.8` | `1327.0` |
| igovdw | `0.0` | `0.0` |
| stigo | `2.9949` | `2.3506` |
| gc2o | `0.8413` | `0.54762` |
| gc3o | `-0.4698` | `-0.29543` |
| chibo | `3.1` | `3.1` |
| card at | `sg13g2_moslv_parm.lib line 61` | `sg13g2_moslv_parm.lib line 342` |

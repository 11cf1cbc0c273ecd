# inputleaksheet check, corner tt_1p20V_25C

Written by `inputleaksheet check` on 2026-12-20 02:59 UTC; generated, do not edit. Made from build/results/tt_1p20V_25C (sg13g2_dfrbp_1, sg13g2_dlhq_1; bank decks 0b55ba391685, 89c9b4aed967) and the Liberty files in build/lib/tt_1p20V_25C.

| check | result | figures |
|---|---|---|
| op-vs-tran | PASS | 18 states, bound 5% or 1 pA (1 pA x VDD on power) |
| kit-leakage | PASS | median error 6.8% over 18 matched states, bound 40% |
| kit-capacitance | PASS | median error 22.0% over 5 pins, bound 25% |

## op-vs-tran: PASS

18 states, bound 5% or 1 pA (1 pA x VDD on power)

| cell | state | P .op (pW) | P tail (pW) | error | I(VDD) .op (pA) | I(VDD) tail (pA) | hold (us) | |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 454.29 | 454.29 | +0.000472% | 378.58 | 378.58 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 481.89 | 481.89 | -1.93e-05% | 373.96 | 373.96 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 610.58 | 610.58 | -4.34e-05% | 480.86 | 480.86 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 453.32 | 453.32 | +0.000456% | 377.77 | 377.76 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 592.90 | 592.90 | +1.41e-05% | 456.23 | 456.23 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 586.10 | 586.11 | -5.2e-05% | 450.22 | 450.22 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 453.53 | 453.53 | +5.16e-06% | 356.75 | 356.75 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 486.23 | 486.23 | +3.69e-05% | 356.38 | 356.38 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 594.25 | 594.25 | -1.02e-05% | 445.71 | 445.71 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 452.56 | 452.56 | +9.27e-06% | 355.93 | 355.93 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 561.54 | 561.54 | +2.41e-05% | 409.24 | 409.24 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 604.76 | 604.76 | -3.62e-06% | 444.57 | 444.57 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 332.49 | 332.49 | +3.66e-05% | 277.07 | 277.07 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 317.37 | 317.37 | -4.08e-06% | 264.48 | 264.48 | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 360.53 | 360.53 | +3.41e-06% | 279.5 | 279.5 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 394.97 | 394.97 | +1.75e-05% | 314.79 | 314.79 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 328.67 | 328.67 | -4.48e-05% | 259.54 | 259.54 | 320 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 347.26 | 347.26 | +2.65e-06% | 254.09 | 254.09 | 320 | pass |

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

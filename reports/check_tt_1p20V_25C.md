# inputleaksheet check, corner tt_1p20V_25C

Written by `inputleaksheet check` on 2026-12-20 00:01 UTC; generated, do not edit. Made from build/results/tt_1p20V_25C (sg13g2_dfrbp_1, sg13g2_dlhq_1; bank decks d5a1f124c69f, f36f4d54c773) and the Liberty files in build/lib/tt_1p20V_25C.

| check | result | figures |
|---|---|---|
| op-vs-tran | PASS | 18 states, bound 5% or 1 pA (1 pA x VDD on power) |
| kit-leakage | PASS | median error 6.8% over 18 matched states, bound 40% |
| kit-capacitance | PASS | median error 22.0% over 5 pins, bound 25% |

## op-vs-tran: PASS

18 states, bound 5% or 1 pA (1 pA x VDD on power)

| cell | state | P .op (pW) | P tail (pW) | error | I(VDD) .op (pA) | I(VDD) tail (pA) | hold (us) | |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 454.29 | 461.93 | -1.65% | 378.58 | 384.94 | 5 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 481.89 | 480.09 | +0.37% | 373.96 | 372.46 | 5 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 610.58 | 616.36 | -0.94% | 480.86 | 485.68 | 5 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 453.32 | 458.13 | -1.05% | 377.77 | 382.42 | 5 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 592.90 | 595.07 | -0.36% | 456.23 | 458.04 | 5 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 586.11 | 581.16 | +0.85% | 450.22 | 446.10 | 5 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 453.53 | 460.47 | -1.51% | 356.75 | 362.53 | 10 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 486.23 | 489.71 | -0.71% | 356.38 | 359.28 | 5 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 594.25 | 598.82 | -0.76% | 445.71 | 449.51 | 5 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 452.56 | 458.04 | -1.20% | 355.93 | 360.61 | 10 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 561.54 | 565.01 | -0.61% | 409.24 | 412.14 | 5 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 604.76 | 609.33 | -0.75% | 444.57 | 448.38 | 5 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 332.49 | 319.99 | +3.91% | 277.07 | 266.65 | 5 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 317.37 | 318.87 | -0.47% | 264.48 | 265.73 | 5 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 360.53 | 360.53 | +0.00% | 279.50 | 279.50 | 5 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 394.97 | 395.19 | -0.05% | 314.79 | 314.97 | 5 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 328.67 | 326.31 | +0.72% | 259.54 | 257.57 | 5 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 347.26 | 347.26 | +0.00% | 254.09 | 254.09 | 5 | pass |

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

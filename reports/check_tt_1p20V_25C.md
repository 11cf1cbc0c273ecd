# inputleaksheet check, corner tt_1p20V_25C

Written by `inputleaksheet check --lib build/lib` on 2026-12-20 21:00 UTC; generated, do not edit. Made from build/results/tt_1p20V_25C (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1; bank decks 1f040db7d5eb, 3001c661b213, 3198e0915b93, 5ec07fc5c28f, 7779cd737418, d5caedfd2b7e, e9268b816920, e9e8149acf37, f0efe1590a2c, f1dc30e90123) and the Liberty files in build/lib/tt_1p20V_25C.

| check | result | figures |
|---|---|---|
| op-vs-tran | PASS | 132 states, bound 5% or 1 pA (1 pA x VDD on power) |
| pin-sum | PASS | 630 pin-states, bound 5% or 1 pA |
| gate-model | PASS | 5348 transistor-states, bound 5% or 1 pA |
| replay | PASS | 1026 written figures of 132 `when` strings, bound 5% or 1 pA (1 pA x VDD on power) |
| kit-leakage | PASS | median error 6.6% over 72 matched states, bound 40% |
| kit-capacitance | PASS | median error 12.0% over 20 pins against the typical tables, bound 25% |
| unseen-points | PASS | 420 figures at 210 unseen points of 35 tables, bound 5% or 2 ps; worst 0.79 of the bound (sg13g2_sdfbbp_1 SET_B rise to Q_N rise, first load interval, last slew interval (1.885 ns, 0.0038 pF) transition); 48 widths at unseen slews of 16 pulse-width tables; worst 0.56 of the bound (sg13g2_dllrq_1 GATE_N low pulse, first interval (0.03775 ns)) |
| timed-path | PASS | arrival at q_lat: OpenSTA 599.15 ps, ngspice 602.45 ps, error -0.55%, bound 10% |

## op-vs-tran: PASS

132 states, bound 5% or 1 pA (1 pA x VDD on power)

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
| sg13g2_dfrbp_2 | `!CLK&!D&!RESET_B&!Q&Q_N` | 568.78 | 568.78 | +0.000368% | 473.98 | 473.98 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&!Q&Q_N` | 596.38 | 596.38 | -4.01e-05% | 469.37 | 469.37 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&Q&!Q_N` | 721.88 | 721.88 | -4.34e-05% | 573.61 | 573.61 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&!RESET_B&!Q&Q_N` | 567.81 | 567.81 | +0.000334% | 473.17 | 473.17 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&!Q&Q_N` | 707.39 | 707.39 | -2.13e-05% | 551.64 | 551.64 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&Q&!Q_N` | 697.40 | 697.40 | -3.89e-05% | 542.97 | 542.97 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&!RESET_B&!Q&Q_N` | 568.02 | 568.02 | -3.99e-05% | 452.15 | 452.15 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&!Q&Q_N` | 600.72 | 600.72 | -1.62e-05% | 451.79 | 451.79 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&Q&!Q_N` | 705.54 | 705.54 | -5.72e-06% | 538.45 | 538.45 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&!RESET_B&!Q&Q_N` | 567.04 | 567.04 | -4.71e-05% | 451.34 | 451.34 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&!Q&Q_N` | 676.02 | 676.02 | -2.65e-07% | 504.65 | 504.65 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&Q&!Q_N` | 716.06 | 716.06 | +1.48e-05% | 537.32 | 537.32 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&!RESET_B&!Q` | 413.63 | 413.63 | +0.000568% | 344.7 | 344.69 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&!Q` | 441.23 | 441.23 | +1.84e-05% | 340.08 | 340.08 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&Q` | 531.05 | 531.05 | +1.05e-05% | 414.59 | 414.59 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&!RESET_B&!Q` | 412.66 | 412.66 | +0.000544% | 343.88 | 343.88 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&!Q` | 552.25 | 552.25 | +4.94e-06% | 422.35 | 422.35 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&Q` | 506.58 | 506.58 | -4.2e-07% | 383.95 | 383.95 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&!RESET_B&!Q` | 412.87 | 412.87 | -1.02e-05% | 322.86 | 322.86 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&!Q` | 445.57 | 445.57 | +2.88e-05% | 322.5 | 322.5 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&Q` | 514.72 | 514.72 | -8.32e-06% | 379.43 | 379.43 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&!RESET_B&!Q` | 411.90 | 411.90 | -5.36e-06% | 322.05 | 322.05 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&!Q` | 520.88 | 520.88 | +2.07e-05% | 375.36 | 375.36 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&Q` | 525.23 | 525.23 | +1.03e-06% | 378.3 | 378.3 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 332.49 | 332.49 | +2.06e-05% | 277.07 | 277.07 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 317.37 | 317.37 | -8.15e-06% | 264.48 | 264.48 | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 360.53 | 360.53 | -1.29e-05% | 279.5 | 279.5 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 394.97 | 394.97 | +2.56e-06% | 314.79 | 314.79 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 328.67 | 328.67 | -6.19e-05% | 259.54 | 259.54 | 320 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 347.26 | 347.26 | -3.82e-05% | 254.09 | 254.09 | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&!RESET_B&!Q` | 353.74 | 353.74 | +5.23e-05% | 294.78 | 294.78 | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&RESET_B&!Q` | 373.97 | 373.97 | +4.92e-06% | 291.41 | 291.41 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&!RESET_B&!Q` | 329.88 | 329.88 | +1.27e-05% | 253.95 | 253.95 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&!Q` | 350.11 | 350.11 | -2.18e-05% | 250.58 | 250.58 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&Q` | 379.81 | 379.81 | -5.38e-05% | 274.47 | 274.47 | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&!RESET_B&!Q` | 350.72 | 350.72 | -1.7e-05% | 277.91 | 277.91 | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&RESET_B&Q` | 414.28 | 414.28 | -2.55e-05% | 309.79 | 309.79 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&!RESET_B&!Q` | 396.54 | 396.54 | -1.5e-05% | 295.15 | 295.15 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&!Q` | 416.77 | 416.77 | -3.56e-05% | 291.78 | 291.78 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&Q` | 397.87 | 397.87 | -5.77e-05% | 275.17 | 275.17 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 584.74 | 584.74 | -5.87e-06% | 487.28 | 487.28 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 670.71 | 670.71 | -3.18e-05% | 523.48 | 523.48 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 598.10 | 598.10 | -3.07e-05% | 488.67 | 488.67 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 684.07 | 684.07 | -3.89e-05% | 524.87 | 524.87 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 591.37 | 591.37 | -5.2e-05% | 483.6 | 483.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 677.34 | 677.34 | -2.6e-05% | 519.8 | 519.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 648.15 | 648.15 | -1.02e-05% | 511.23 | 511.23 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 749.88 | 749.88 | -1.29e-05% | 560.56 | 560.56 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 632.98 | 632.98 | +1.26e-05% | 517.74 | 517.74 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 757.92 | 757.92 | -5.43e-05% | 586.41 | 586.41 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 783.02 | 783.02 | -4.11e-05% | 608.19 | 608.19 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 646.34 | 646.34 | -2.75e-05% | 519.13 | 519.13 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 771.28 | 771.28 | -4.5e-05% | 587.8 | 587.81 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 796.38 | 796.38 | -4.44e-05% | 609.58 | 609.58 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 639.61 | 639.61 | +1.11e-05% | 514.06 | 514.06 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 764.55 | 764.55 | -5.03e-05% | 582.73 | 582.73 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 789.65 | 789.65 | -2.45e-05% | 604.5 | 604.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 687.18 | 687.18 | +1.9e-05% | 534.01 | 534.01 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 764.92 | 764.92 | -2.85e-05% | 564.06 | 564.06 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 748.46 | 748.46 | -1.83e-06% | 551.21 | 551.21 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 656.49 | 656.49 | -2.98e-05% | 537.33 | 537.33 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 758.23 | 758.23 | -3.14e-05% | 586.67 | 586.67 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 592.57 | 592.57 | -2.82e-05% | 484.06 | 484.06 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 678.54 | 678.54 | -2.48e-05% | 520.26 | 520.26 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 630.98 | 630.98 | +5.18e-06% | 506.86 | 506.86 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 732.72 | 732.72 | -3.65e-05% | 556.19 | 556.19 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 639.58 | 639.58 | -7.03e-06% | 494.69 | 494.69 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 741.31 | 741.31 | -4.55e-05% | 544.02 | 544.02 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 695.52 | 695.52 | -5.74e-06% | 560.11 | 560.11 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 773.26 | 773.26 | -5.02e-05% | 590.17 | 590.17 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 756.80 | 756.80 | -1.44e-05% | 577.31 | 577.31 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 640.81 | 640.81 | -8.74e-06% | 514.51 | 514.51 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 765.75 | 765.75 | -5.29e-05% | 583.19 | 583.19 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 790.85 | 790.85 | -1.48e-05% | 604.96 | 604.96 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 670.01 | 670.01 | +1.26e-05% | 529.64 | 529.64 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 747.75 | 747.75 | -3.62e-05% | 559.69 | 559.69 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 731.29 | 731.29 | +5.42e-06% | 546.84 | 546.84 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 678.61 | 678.61 | -9.04e-06% | 517.47 | 517.47 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 756.34 | 756.34 | -5.27e-05% | 547.52 | 547.52 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 739.89 | 739.89 | -3.31e-06% | 534.67 | 534.67 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 672.74 | 672.74 | -3.19e-06% | 539.42 | 539.42 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 684.23 | 684.23 | -1.59e-05% | 513.55 | 513.55 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 686.11 | 686.11 | -1.73e-05% | 540.81 | 540.81 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 697.59 | 697.59 | -1.59e-05% | 514.94 | 514.94 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 679.37 | 679.37 | -1.31e-05% | 535.74 | 535.74 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 690.85 | 690.85 | -2.93e-05% | 509.87 | 509.87 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 679.46 | 679.46 | -3.16e-05% | 516.13 | 516.13 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 777.46 | 777.46 | +7.9e-06% | 562.35 | 562.35 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 711.77 | 711.77 | -7.06e-06% | 562.2 | 562.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 771.44 | 771.44 | -2.39e-05% | 576.48 | 576.48 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 773.05 | 773.05 | -2.24e-06% | 579.4 | 579.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 725.14 | 725.14 | -3.82e-06% | 563.59 | 563.59 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 784.80 | 784.80 | -4.73e-05% | 577.87 | 577.88 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 786.42 | 786.42 | -1.2e-05% | 580.79 | 580.79 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 718.40 | 718.40 | +1.57e-05% | 558.52 | 558.52 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 778.06 | 778.06 | -4.42e-05% | 572.8 | 572.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 779.68 | 779.68 | -1.24e-05% | 575.72 | 575.72 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 718.49 | 718.49 | +4.77e-06% | 538.91 | 538.91 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 864.67 | 864.67 | -7.39e-06% | 625.28 | 625.28 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 779.77 | 779.77 | +5.79e-06% | 556.11 | 556.11 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 687.80 | 687.80 | -3.95e-05% | 542.23 | 542.23 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 785.80 | 785.80 | +5.33e-06% | 588.45 | 588.45 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 680.57 | 680.57 | -2.7e-05% | 536.2 | 536.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 692.05 | 692.05 | -3.79e-05% | 510.33 | 510.33 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 662.29 | 662.29 | -2.19e-05% | 511.76 | 511.76 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 760.29 | 760.29 | -2.53e-06% | 557.98 | 557.98 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 670.89 | 670.89 | -4.36e-05% | 499.58 | 499.58 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 768.88 | 768.88 | +1.19e-05% | 545.81 | 545.81 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 726.83 | 726.83 | -1.67e-06% | 565.01 | 565.01 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 873.01 | 873.01 | -2.2e-05% | 651.38 | 651.38 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 788.11 | 788.11 | -8.79e-06% | 582.21 | 582.21 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 719.60 | 719.60 | -1.25e-06% | 558.98 | 558.98 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 779.26 | 779.26 | -3.96e-05% | 573.26 | 573.26 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 780.88 | 780.88 | -8.18e-06% | 576.18 | 576.18 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 701.32 | 701.32 | -1.88e-06% | 534.54 | 534.54 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 847.50 | 847.50 | -2.35e-05% | 620.91 | 620.91 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 762.60 | 762.60 | +3.25e-06% | 551.74 | 551.74 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 709.92 | 709.92 | -9.36e-06% | 522.36 | 522.36 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 856.09 | 856.09 | -2.52e-05% | 608.74 | 608.74 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 771.20 | 771.20 | -1.78e-05% | 539.56 | 539.56 | 320 | pass |

## pin-sum: PASS

630 pin-states, bound 5% or 1 pA

| cell | pin | terminals on its net | worst state | I_pin (pA) | sum (pA) | difference (A) | share of the bound |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -18.456 | -18.456 | 0 | 0 |
| sg13g2_dfrbp_1 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -6.0493 | -6.0493 | 0 | 0 |
| sg13g2_dfrbp_1 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -16.752 | -16.752 | 0 | 0 |
| sg13g2_dfrbp_2 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -18.456 | -18.456 | 0 | 0 |
| sg13g2_dfrbp_2 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -6.0493 | -6.0493 | 0 | 0 |
| sg13g2_dfrbp_2 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `CLK&!D&!RESET_B&!Q&Q_N` | -16.752 | -16.752 | 3.23e-27 | 3.23e-15 |
| sg13g2_dfrbpq_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q` | -18.456 | -18.456 | 0 | 0 |
| sg13g2_dfrbpq_1 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q` | -6.0493 | -6.0493 | 0 | 0 |
| sg13g2_dfrbpq_1 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `CLK&D&!RESET_B&!Q` | -17.003 | -17.003 | -3.23e-27 | 3.23e-15 |
| sg13g2_dlhq_1 | D | XN2.g, XP2.g | `!D&!GATE&!Q` | -13.437 | -13.437 | 0 | 0 |
| sg13g2_dlhq_1 | GATE | XN0.g, XP0.g | `!D&!GATE&!Q` | -13.637 | -13.637 | 0 | 0 |
| sg13g2_dllrq_1 | D | XN2.g, XP2.g | `!D&!GATE_N&!RESET_B&!Q` | -13.437 | -13.437 | 0 | 0 |
| sg13g2_dllrq_1 | GATE_N | XN0.g, XP0.g | `!D&!GATE_N&!RESET_B&!Q` | -13.637 | -13.637 | 0 | 0 |
| sg13g2_dllrq_1 | RESET_B | XN8.g, XP8.g | `!D&!GATE_N&!RESET_B&!Q` | -15.589 | -15.589 | 0 | 0 |
| sg13g2_sdfbbp_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -18.456 | -18.456 | 0 | 0 |
| sg13g2_sdfbbp_1 | D | XN6.g, XP7.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -9.8522 | -9.8522 | 0 | 0 |
| sg13g2_sdfbbp_1 | RESET_B | XN1.g, XP1.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -9.8522 | -9.8522 | 0 | 0 |
| sg13g2_sdfbbp_1 | SCD | XN5.g, XP4.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -9.3873 | -9.3873 | 0 | 0 |
| sg13g2_sdfbbp_1 | SCE | XN0.g, XN4.g, XP0.g, XP6.g | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -19.239 | -19.239 | 3.23e-27 | 3.23e-15 |
| sg13g2_sdfbbp_1 | SET_B | XN10.g, XN19.g, XP11.g, XP20.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -29.207 | -29.207 | -6.46e-27 | 4.43e-15 |

## gate-model: PASS

5348 transistor-states, bound 5% or 1 pA

| cell | transistor-states | worst | zero-volt (pA) | PSP x type (pA) | error | share of the bound | largest gate current (pA) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 408 | XP3 `!CLK&D&RESET_B&!Q&Q_N` | 0.9644 | 0.96434 | 0.00579% | 5.59e-05 | XN2 `CLK&!D&RESET_B&Q&!Q_N`: 20.231 vs 20.231 |
| sg13g2_dfrbp_2 | 408 | XP14 `!CLK&!D&RESET_B&Q&!Q_N` | 1.9288 | 1.9287 | 0.00604% | 0.000117 | XN16 `!CLK&D&!RESET_B&!Q&Q_N`: 41.013 vs 41.013 |
| sg13g2_dfrbpq_1 | 384 | XP3 `!CLK&D&RESET_B&Q` | 0.96445 | 0.96434 | 0.0115% | 0.000111 | XN2 `CLK&!D&RESET_B&Q`: 20.231 vs 20.231 |
| sg13g2_dlhq_1 | 108 | XP7 `D&GATE&Q` | 0.96445 | 0.96434 | 0.0116% | 0.000112 | XN0 `!D&GATE&!Q`: 20.231 vs 20.231 |
| sg13g2_dllrq_1 | 200 | XP3 `!D&GATE_N&RESET_B&!Q` | 0.018041 | 0.018081 | 0.219% | 3.96e-05 | XN8 `!D&!GATE_N&RESET_B&!Q`: 20.231 vs 20.231 |
| sg13g2_sdfbbp_1 | 3840 | XP21 `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 0.9644 | 0.96434 | 0.00585% | 5.64e-05 | XN19 `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`: 20.231 vs 20.231 |

## replay: PASS

1026 written figures of 132 `when` strings, bound 5% or 1 pA (1 pA x VDD on power)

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
| sg13g2_dfrbp_2 | `!CLK&!D&!RESET_B&!Q&Q_N` | 568.8 | 568.8 | 6 | gate_leakage (RESET_B): 0.000563%, 9.43e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&!Q&Q_N` | 596.4 | 596.4 | 6 | gate_leakage (RESET_B): 0.00042%, 8.4e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&Q&!Q_N` | 721.9 | 721.9 | 6 | gate_leakage (RESET_B): 0.000314%, 6.28e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&!RESET_B&!Q&Q_N` | 567.8 | 567.8 | 6 | gate_leakage (RESET_B): 0.000717%, 0.000122 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&!Q&Q_N` | 707.4 | 707.4 | 6 | gate_leakage (RESET_B): 0.000263%, 5.26e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&Q&!Q_N` | 697.4 | 697.4 | 6 | gate_leakage (RESET_B): 0.000155%, 3.09e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&!RESET_B&!Q&Q_N` | 568 | 568 | 6 | gate_leakage (RESET_B): 0.00025%, 4.19e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&!Q&Q_N` | 600.7 | 600.7 | 6 | gate_leakage (RESET_B): 0.000423%, 8.46e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&Q&!Q_N` | 705.5 | 705.5 | 6 | gate_leakage (RESET_B): 0.000219%, 4.39e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&!RESET_B&!Q&Q_N` | 567 | 567 | 6 | gate_leakage (RESET_B): 0.000168%, 2.85e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&!Q&Q_N` | 676 | 676 | 6 | gate_leakage (RESET_B): 0.000328%, 6.56e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&Q&!Q_N` | 716.1 | 716.1 | 6 | gate_leakage (RESET_B): 0.000113%, 2.27e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&!RESET_B&!Q` | 413.6 | 413.6 | 6 | pg_current (VSS): 0.000699%, 0.00014 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&!Q` | 441.2 | 441.2 | 6 | gate_leakage (RESET_B): 0.000423%, 8.46e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&Q` | 531.1 | 531.1 | 6 | gate_leakage (RESET_B): 0.000308%, 6.15e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&!RESET_B&!Q` | 412.7 | 412.7 | 6 | pg_current (VSS): 0.00066%, 0.000132 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&!Q` | 552.2 | 552.2 | 6 | gate_leakage (RESET_B): 0.000263%, 5.25e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&Q` | 506.6 | 506.6 | 6 | gate_leakage (RESET_B): 0.000155%, 3.09e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&!RESET_B&!Q` | 412.9 | 412.9 | 6 | gate_leakage (RESET_B): 0.00025%, 4.19e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&!Q` | 445.6 | 445.6 | 6 | gate_leakage (RESET_B): 0.000423%, 8.46e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&Q` | 514.7 | 514.7 | 6 | gate_leakage (RESET_B): 0.000216%, 4.32e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&!RESET_B&!Q` | 411.9 | 411.9 | 6 | gate_leakage (RESET_B): 0.000168%, 2.85e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&!Q` | 520.9 | 520.9 | 6 | gate_leakage (RESET_B): 0.000323%, 6.46e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&Q` | 525.2 | 525.2 | 6 | gate_leakage (CLK): 0.000113%, 2.25e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 332.5 | 332.5 | 5 | gate_leakage (D): 0.000195%, 2.62e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 317.4 | 317.4 | 5 | pg_current (VDD): 0.000144%, 2.87e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 360.5 | 360.5 | 5 | gate_leakage (GATE): 0.000342%, 6.85e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 395 | 395 | 5 | leakage_power: 9.03e-05%, 1.81e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 328.7 | 328.7 | 5 | pg_current (VSS): 0.000169%, 3.38e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 347.3 | 347.3 | 5 | gate_leakage (GATE): 0.000342%, 6.85e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&!RESET_B&!Q` | 353.7 | 353.7 | 6 | gate_leakage (RESET_B): 0.00026%, 4.05e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&RESET_B&!Q` | 374 | 374 | 6 | gate_leakage (RESET_B): 0.000384%, 7.68e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&!RESET_B&!Q` | 329.9 | 329.9 | 6 | gate_leakage (GATE_N): 0.000301%, 6.02e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&!Q` | 350.1 | 350.1 | 6 | gate_leakage (RESET_B): 0.000383%, 7.65e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&Q` | 379.8 | 379.8 | 6 | gate_leakage (RESET_B): 0.000588%, 0.000118 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&!RESET_B&!Q` | 350.7 | 350.7 | 6 | pg_current (VSS): 0.000147%, 2.94e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&RESET_B&Q` | 414.3 | 414.3 | 6 | gate_leakage (RESET_B): 0.000588%, 0.000118 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&!RESET_B&!Q` | 396.5 | 396.5 | 6 | gate_leakage (GATE_N): 0.000308%, 6.16e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&!Q` | 416.8 | 416.8 | 6 | gate_leakage (RESET_B): 0.000367%, 7.33e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&Q` | 397.9 | 397.9 | 6 | gate_leakage (RESET_B): 0.000589%, 0.000118 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 584.7 | 584.7 | 9 | gate_leakage (SCE): 0.000121%, 2.39e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 670.7 | 670.7 | 9 | gate_leakage (SET_B): 0.000214%, 4.29e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 598.1 | 598.1 | 9 | gate_leakage (SCE): 0.000715%, 6.96e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 684.1 | 684.1 | 9 | gate_leakage (SCE): 0.000717%, 6.99e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 591.4 | 591.4 | 9 | gate_leakage (SCD): 0.000364%, 3.35e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 677.3 | 677.3 | 9 | gate_leakage (SET_B): 0.000214%, 4.29e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 648.2 | 648.2 | 9 | gate_leakage (CLK): 9.02e-05%, 1.67e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 749.9 | 749.9 | 9 | gate_leakage (SET_B): 0.00022%, 4.4e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 633 | 633 | 9 | gate_leakage (RESET_B): 0.000375%, 3.65e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 757.9 | 757.9 | 9 | gate_leakage (SET_B): 0.000447%, 8.94e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 783 | 783 | 9 | gate_leakage (RESET_B): 0.000367%, 3.58e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 646.3 | 646.3 | 9 | gate_leakage (SCE): 0.000712%, 6.94e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 771.3 | 771.3 | 9 | gate_leakage (SCE): 0.000706%, 6.88e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 796.4 | 796.4 | 9 | gate_leakage (SCE): 0.00069%, 6.72e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 639.6 | 639.6 | 9 | gate_leakage (RESET_B): 0.00037%, 3.61e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 764.5 | 764.5 | 9 | gate_leakage (SET_B): 0.000214%, 4.28e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 789.6 | 789.6 | 9 | gate_leakage (RESET_B): 0.00037%, 3.61e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 687.2 | 687.2 | 9 | gate_leakage (RESET_B): 0.000381%, 3.71e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 764.9 | 764.9 | 9 | gate_leakage (SET_B): 0.000319%, 6.38e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 748.5 | 748.5 | 9 | gate_leakage (RESET_B): 0.000368%, 3.59e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 656.5 | 656.5 | 9 | gate_leakage (SCE): 0.000212%, 4.07e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 758.2 | 758.2 | 9 | gate_leakage (SET_B): 0.000217%, 4.34e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 592.6 | 592.6 | 9 | gate_leakage (SCE): 0.000682%, 6.65e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 678.5 | 678.5 | 9 | gate_leakage (SCE): 0.000705%, 6.88e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 631 | 631 | 9 | gate_leakage (SCD): 0.000541%, 4.99e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 732.7 | 732.7 | 9 | gate_leakage (SCD): 0.000541%, 4.98e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 639.6 | 639.6 | 9 | gate_leakage (D): 0.000472%, 4.61e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 741.3 | 741.3 | 9 | gate_leakage (D): 0.000472%, 4.61e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 695.5 | 695.5 | 9 | gate_leakage (SCE): 0.000212%, 4.07e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 773.3 | 773.3 | 9 | gate_leakage (SET_B): 0.000318%, 6.37e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 756.8 | 756.8 | 9 | gate_leakage (SCE): 0.000212%, 4.07e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 640.8 | 640.8 | 9 | gate_leakage (SCE): 0.000687%, 6.7e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 765.7 | 765.7 | 9 | gate_leakage (SCE): 0.000715%, 6.97e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 790.8 | 790.8 | 9 | gate_leakage (SCE): 0.000722%, 7.03e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 670 | 670 | 9 | gate_leakage (SCD): 0.000553%, 5.1e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 747.7 | 747.7 | 9 | gate_leakage (SET_B): 0.00032%, 6.39e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 731.3 | 731.3 | 9 | gate_leakage (SCD): 0.000537%, 4.95e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 678.6 | 678.6 | 9 | gate_leakage (D): 0.000573%, 5.59e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 756.3 | 756.3 | 9 | gate_leakage (SET_B): 0.000312%, 6.24e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 739.9 | 739.9 | 9 | gate_leakage (D): 0.000564%, 5.5e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 672.7 | 672.7 | 9 | gate_leakage (SCE): 0.000116%, 2.29e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 684.2 | 684.2 | 9 | gate_leakage (SET_B): 0.000223%, 4.45e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 686.1 | 686.1 | 9 | gate_leakage (SCE): 0.000971%, 9.46e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 697.6 | 697.6 | 9 | gate_leakage (SCE): 0.000707%, 6.89e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 679.4 | 679.4 | 9 | gate_leakage (SCD): 0.000376%, 3.46e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 690.9 | 690.9 | 9 | gate_leakage (SET_B): 0.000217%, 4.34e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 679.5 | 679.5 | 9 | gate_leakage (CLK): 8.69e-05%, 1.74e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 777.5 | 777.5 | 9 | gate_leakage (SET_B): 0.000214%, 4.29e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 711.8 | 711.8 | 9 | gate_leakage (RESET_B): 0.000384%, 3.74e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 771.4 | 771.4 | 9 | gate_leakage (SET_B): 0.00022%, 4.41e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 773.1 | 773.1 | 9 | gate_leakage (RESET_B): 0.000359%, 3.5e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 725.1 | 725.1 | 9 | gate_leakage (SCE): 0.000988%, 9.63e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 784.8 | 784.8 | 9 | gate_leakage (SET_B): 0.000452%, 9.04e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 786.4 | 786.4 | 9 | gate_leakage (SCE): 0.00098%, 9.55e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 718.4 | 718.4 | 9 | gate_leakage (RESET_B): 0.000377%, 3.67e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 778.1 | 778.1 | 9 | gate_leakage (SET_B): 0.000449%, 8.98e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 779.7 | 779.7 | 9 | gate_leakage (RESET_B): 0.000384%, 3.74e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 718.5 | 718.5 | 9 | gate_leakage (RESET_B): 0.000379%, 3.69e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 864.7 | 864.7 | 9 | gate_leakage (SET_B): 0.000217%, 4.34e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 779.8 | 779.8 | 9 | gate_leakage (RESET_B): 0.000384%, 3.74e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 687.8 | 687.8 | 9 | gate_leakage (D): 0.000428%, 4.17e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 785.8 | 785.8 | 9 | gate_leakage (SET_B): 0.000214%, 4.28e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 680.6 | 680.6 | 9 | gate_leakage (SCE): 0.000693%, 6.76e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 692.1 | 692.1 | 9 | gate_leakage (SCE): 0.000717%, 6.99e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 662.3 | 662.3 | 9 | gate_leakage (SCD): 0.000554%, 5.11e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 760.3 | 760.3 | 9 | gate_leakage (SCD): 0.000517%, 4.76e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 670.9 | 670.9 | 9 | gate_leakage (D): 0.000756%, 7.38e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 768.9 | 768.9 | 9 | gate_leakage (D): 0.000566%, 5.52e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 726.8 | 726.8 | 9 | gate_leakage (D): 0.000429%, 4.18e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 873 | 873 | 9 | gate_leakage (SET_B): 0.000451%, 9.01e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 788.1 | 788.1 | 9 | gate_leakage (D): 0.000429%, 4.18e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 719.6 | 719.6 | 9 | gate_leakage (SCE): 0.000708%, 6.9e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 779.3 | 779.3 | 9 | gate_leakage (SCE): 0.000701%, 6.83e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 780.9 | 780.9 | 9 | gate_leakage (SCE): 0.000703%, 6.86e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 701.3 | 701.3 | 9 | gate_leakage (SCD): 0.000553%, 5.09e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 847.5 | 847.5 | 9 | gate_leakage (SET_B): 0.000451%, 9.01e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 762.6 | 762.6 | 9 | gate_leakage (SCD): 0.000551%, 5.08e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 709.9 | 709.9 | 9 | gate_leakage (D): 0.000755%, 7.37e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 856.1 | 856.1 | 9 | gate_leakage (SET_B): 0.000452%, 9.04e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 771.2 | 771.2 | 9 | gate_leakage (D): 0.000747%, 7.29e-05 of the bound | 320 | pass |

Gate currents written with the sign Liberty does not expect of a gate_leakage (input_low_value above 0 A, input_high_value below 0 A), as measured: none

## kit-leakage: PASS

median error 6.6% over 72 matched states, bound 40%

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
| sg13g2_dfrbp_2 !CLK&!D&!RESET_B&!Q&Q_N | 568.78 | 608.26 | -6.5% |  |
| sg13g2_dfrbp_2 !CLK&!D&RESET_B&!Q&Q_N | 596.38 | 637.74 | -6.5% |  |
| sg13g2_dfrbp_2 !CLK&!D&RESET_B&Q&!Q_N | 721.88 | 769.08 | -6.1% |  |
| sg13g2_dfrbp_2 !CLK&D&!RESET_B&!Q&Q_N | 567.81 | 610.40 | -7.0% |  |
| sg13g2_dfrbp_2 !CLK&D&RESET_B&!Q&Q_N | 707.39 | 757.40 | -6.6% |  |
| sg13g2_dfrbp_2 !CLK&D&RESET_B&Q&!Q_N | 697.40 | 747.49 | -6.7% |  |
| sg13g2_dfrbp_2 CLK&!D&!RESET_B&!Q&Q_N | 568.02 | 606.91 | -6.4% |  |
| sg13g2_dfrbp_2 CLK&!D&RESET_B&!Q&Q_N | 600.72 | 642.16 | -6.5% |  |
| sg13g2_dfrbp_2 CLK&!D&RESET_B&Q&!Q_N | 705.54 | 755.54 | -6.6% |  |
| sg13g2_dfrbp_2 CLK&D&!RESET_B&!Q&Q_N | 567.04 | 609.05 | -6.9% |  |
| sg13g2_dfrbp_2 CLK&D&RESET_B&!Q&Q_N | 676.02 | 723.22 | -6.5% |  |
| sg13g2_dfrbp_2 CLK&D&RESET_B&Q&!Q_N | 716.06 | 766.07 | -6.5% |  |
| sg13g2_dfrbpq_1 !CLK&!D&!RESET_B&!Q | 413.63 | 444.57 | -7.0% |  |
| sg13g2_dfrbpq_1 !CLK&!D&RESET_B&!Q | 441.23 | 474.05 | -6.9% |  |
| sg13g2_dfrbpq_1 !CLK&!D&RESET_B&Q | 531.05 | 569.71 | -6.8% |  |
| sg13g2_dfrbpq_1 !CLK&D&!RESET_B&!Q | 412.66 | 446.69 | -7.6% |  |
| sg13g2_dfrbpq_1 !CLK&D&RESET_B&!Q | 552.25 | 593.69 | -7.0% |  |
| sg13g2_dfrbpq_1 !CLK&D&RESET_B&Q | 506.58 | 548.11 | -7.6% |  |
| sg13g2_dfrbpq_1 CLK&!D&!RESET_B&!Q | 412.87 | 443.21 | -6.8% |  |
| sg13g2_dfrbpq_1 CLK&!D&RESET_B&!Q | 445.57 | 478.46 | -6.9% |  |
| sg13g2_dfrbpq_1 CLK&!D&RESET_B&Q | 514.72 | 556.17 | -7.5% |  |
| sg13g2_dfrbpq_1 CLK&D&!RESET_B&!Q | 411.90 | 445.34 | -7.5% |  |
| sg13g2_dfrbpq_1 CLK&D&RESET_B&!Q | 520.88 | 559.52 | -6.9% |  |
| sg13g2_dfrbpq_1 CLK&D&RESET_B&Q | 525.23 | 566.68 | -7.3% |  |
| sg13g2_dlhq_1 !D&!GATE&!Q | 332.49 | 353.77 | -6.0% |  |
| sg13g2_dlhq_1 !D&!GATE&Q | 317.37 | 339.70 | -6.6% |  |
| sg13g2_dlhq_1 !D&GATE&!Q | 360.53 | 381.84 | -5.6% |  |
| sg13g2_dlhq_1 D&!GATE&!Q | 394.97 | 417.21 | -5.3% |  |
| sg13g2_dlhq_1 D&!GATE&Q | 328.67 | 350.03 | -6.1% |  |
| sg13g2_dlhq_1 D&GATE&Q | 347.26 | 368.67 | -5.8% |  |
| sg13g2_dllrq_1 !D&!GATE_N&!RESET_B&!Q | 353.74 | 374.08 | -5.4% |  |
| sg13g2_dllrq_1 !D&!GATE_N&RESET_B&!Q | 373.97 | 395.28 | -5.4% |  |
| sg13g2_dllrq_1 !D&GATE_N&!RESET_B&!Q | 329.88 | 350.11 | -5.8% |  |
| sg13g2_dllrq_1 !D&GATE_N&RESET_B&!Q | 350.11 | 371.37 | -5.7% |  |
| sg13g2_dllrq_1 !D&GATE_N&RESET_B&Q | 379.81 | 371.37 | +2.3% |  |
| sg13g2_dllrq_1 D&!GATE_N&!RESET_B&!Q | 350.72 | 375.18 | -6.5% |  |
| sg13g2_dllrq_1 D&!GATE_N&RESET_B&Q | 414.28 | 438.53 | -5.5% |  |
| sg13g2_dllrq_1 D&GATE_N&!RESET_B&!Q | 396.54 | 417.75 | -5.1% |  |
| sg13g2_dllrq_1 D&GATE_N&RESET_B&!Q | 416.77 | 439.00 | -5.1% |  |
| sg13g2_dllrq_1 D&GATE_N&RESET_B&Q | 397.87 | 439.00 | -9.4% |  |
| sg13g2_sdfbbp_1 !CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 584.74 | 637.86 | -8.3% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 632.98 | 681.93 | -7.2% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 757.92 | 806.18 | -6.0% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 783.02 | 832.17 | -5.9% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 771.28 | 821.71 | -6.1% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 796.38 | 847.70 | -6.1% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 764.92 | 819.25 | -6.6% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 748.46 | 801.78 | -6.6% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 773.26 | 823.41 | -6.1% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 756.80 | 805.94 | -6.1% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 747.75 | 779.48 | -4.1% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 771.44 | 822.83 | -6.2% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 773.05 | 822.81 | -6.0% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 784.80 | 838.36 | -6.4% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 786.42 | 842.71 | -6.7% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 864.67 | 924.06 | -6.4% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 779.77 | 836.15 | -6.7% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 873.01 | 928.22 | -5.9% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 788.11 | 928.20 | -15.1% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 847.50 | 813.85 | +4.1% |  |

Unmatched, counted and not compared: 61
- sg13g2_sdfbbp_1: ours `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` has no kit state
- sg13g2_sdfbbp_1: ours `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` has no kit state
- sg13g2_sdfbbp_1: kit `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` has no state of ours

Histogram of per-state error:
       0% .. 5   % | ### 3
       5% .. 10  % | #################################################################### 68
      10% .. 20  % | # 1
      20% .. 40  % |  0
      40% .. 80  % |  0
      80% ..      |  0

Plot: build/reports/kit_leakage_tt_1p20V_25C.png

## kit-capacitance: PASS

median error 12.0% over 20 pins against the typical tables, bound 25%

| pin | ours (fF) | kit, typical (fF) | error | post-ramp (fF) | full swing (fF) | full swing / ours |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK | 2.763 | 2.796 | -1.2% | 0.975 | 3.738 | 1.353 |
| sg13g2_dfrbp_1 D | 1.148 | 1.550 | -25.9% | 0.331 | 1.479 | 1.288 |
| sg13g2_dfrbp_1 RESET_B | 3.795 | 5.133 | -26.1% | 0.284 | 4.079 | 1.075 |
| sg13g2_dfrbp_2 CLK | 2.762 | 2.806 | -1.6% | 0.976 | 3.738 | 1.353 |
| sg13g2_dfrbp_2 D | 1.148 | 1.553 | -26.1% | 0.331 | 1.479 | 1.288 |
| sg13g2_dfrbp_2 RESET_B | 3.795 | 5.184 | -26.8% | 0.284 | 4.079 | 1.075 |
| sg13g2_dfrbpq_1 CLK | 2.764 | 2.770 | -0.2% | 0.974 | 3.738 | 1.352 |
| sg13g2_dfrbpq_1 D | 1.148 | 1.420 | -19.1% | 0.331 | 1.479 | 1.288 |
| sg13g2_dfrbpq_1 RESET_B | 3.795 | 5.087 | -25.4% | 0.284 | 4.079 | 1.075 |
| sg13g2_dlhq_1 D | 2.091 | 2.283 | -8.4% | 0.696 | 2.786 | 1.333 |
| sg13g2_dlhq_1 GATE | 2.392 | 2.283 | +4.8% | 0.819 | 3.212 | 1.342 |
| sg13g2_dllrq_1 D | 2.096 | 2.039 | +2.8% | 0.689 | 2.785 | 1.329 |
| sg13g2_dllrq_1 GATE_N | 2.400 | 2.171 | +10.5% | 0.811 | 3.211 | 1.338 |
| sg13g2_dllrq_1 RESET_B | 2.596 | 2.985 | -13.0% | 0.050 | 2.646 | 1.019 |
| sg13g2_sdfbbp_1 CLK | 2.768 | 3.021 | -8.4% | 0.969 | 3.737 | 1.350 |
| sg13g2_sdfbbp_1 D | 1.291 | 1.978 | -34.7% | 0.398 | 1.690 | 1.308 |
| sg13g2_sdfbbp_1 RESET_B | 1.554 | 1.739 | -10.6% | 0.574 | 2.128 | 1.370 |
| sg13g2_sdfbbp_1 SCD | 1.576 | 1.977 | -20.3% | 0.186 | 1.761 | 1.118 |
| sg13g2_sdfbbp_1 SCE | 3.043 | 3.542 | -14.1% | 0.562 | 3.605 | 1.185 |
| sg13g2_sdfbbp_1 SET_B | 4.669 | 5.246 | -11.0% | 0.250 | 4.918 | 1.053 |

Ours is the charge over the input ramp alone at the first slew, over VDD (mean of rise and fall, over the side states). The post-ramp charge flows after the ramp while the first inner stage switches; the full swing counts both, the figure signoff's arcs item reads as pin capacitance. Median error of the full swing against the typical tables: 20.9%.
Below the typical tables by both figures: sg13g2_dfrbp_1 D -25.9% (full swing -4.6%); sg13g2_dfrbp_1 RESET_B -26.1% (full swing -20.5%); sg13g2_dfrbp_2 D -26.1% (full swing -4.8%); sg13g2_dfrbp_2 RESET_B -26.8% (full swing -21.3%); sg13g2_dfrbpq_1 RESET_B -25.4% (full swing -19.8%); sg13g2_dllrq_1 RESET_B -13.0% (full swing -11.4%); sg13g2_sdfbbp_1 D -34.7% (full swing -14.6%); sg13g2_sdfbbp_1 SCD -20.3% (full swing -10.9%); sg13g2_sdfbbp_1 SET_B -11.0% (full swing -6.3%). No definition is tuned for these pins.

## unseen-points: PASS

420 figures at 210 unseen points of 35 tables, bound 5% or 2 ps; worst 0.79 of the bound (sg13g2_sdfbbp_1 SET_B rise to Q_N rise, first load interval, last slew interval (1.885 ns, 0.0038 pF) transition); 48 widths at unseen slews of 16 pulse-width tables; worst 0.56 of the bound (sg13g2_dllrq_1 GATE_N low pulse, first interval (0.03775 ns))

| table | slowest side states at the points | worst point | ngspice (ps) | table (ps) | error | share of the bound | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK rise to Q rise | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 37.60 | 39.05 | +3.87% | 0.73 | pass |
| sg13g2_dfrbp_1 CLK rise to Q fall | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 446.34 | 440.08 | -1.40% | 0.28 | pass |
| sg13g2_dfrbp_1 CLK rise to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, middle slew interval (0.4851 ns, 0.0066 pF) transition | 48.35 | 47.16 | -2.46% | 0.49 | pass |
| sg13g2_dfrbp_1 CLK rise to Q_N fall | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, first slew interval (0.0576 ns, 0.0038 pF) transition | 44.40 | 43.18 | -2.75% | 0.55 | pass |
| sg13g2_dfrbp_1 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 687.44 | 677.34 | -1.47% | 0.29 | pass |
| sg13g2_dfrbp_1 RESET_B fall to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, middle slew interval (0.4851 ns, 0.0038 pF) transition | 49.85 | 48.62 | -2.48% | 0.50 | pass |
| sg13g2_dfrbp_2 CLK rise to Q rise | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.01245 pF) transition | 38.63 | 39.82 | +3.09% | 0.60 | pass |
| sg13g2_dfrbp_2 CLK rise to Q fall | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.01245 pF) delay | 478.87 | 471.26 | -1.59% | 0.32 | pass |
| sg13g2_dfrbp_2 CLK rise to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, middle slew interval (0.4851 ns, 0.01245 pF) transition | 48.27 | 46.78 | -3.08% | 0.62 | pass |
| sg13g2_dfrbp_2 CLK rise to Q_N fall | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, first slew interval (0.0576 ns, 0.006725 pF) transition | 45.53 | 44.08 | -3.17% | 0.63 | pass |
| sg13g2_dfrbp_2 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.01245 pF) delay | 721.10 | 709.71 | -1.58% | 0.32 | pass |
| sg13g2_dfrbp_2 RESET_B fall to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.006725 pF) transition | 51.15 | 49.56 | -3.12% | 0.62 | pass |
| sg13g2_dfrbpq_1 CLK rise to Q rise | `!CLK&D&RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 36.94 | 38.11 | +3.16% | 0.58 | pass |
| sg13g2_dfrbpq_1 CLK rise to Q fall | `!CLK&!D&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 425.42 | 419.30 | -1.44% | 0.29 | pass |
| sg13g2_dfrbpq_1 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q`, `!CLK&D&RESET_B&Q`, `CLK&!D&RESET_B&Q`, `CLK&D&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 663.11 | 653.19 | -1.50% | 0.30 | pass |
| sg13g2_dlhq_1 GATE rise to Q rise | `D&!GATE&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 37.13 | 38.19 | +2.84% | 0.53 | pass |
| sg13g2_dlhq_1 GATE rise to Q fall | `!D&!GATE&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 384.36 | 378.14 | -1.62% | 0.32 | pass |
| sg13g2_dlhq_1 D rise to Q rise | `!D&GATE&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 36.50 | 37.39 | +2.44% | 0.45 | pass |
| sg13g2_dlhq_1 D fall to Q fall | `D&GATE&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 373.26 | 367.50 | -1.54% | 0.31 | pass |
| sg13g2_dllrq_1 GATE_N fall to Q rise | `D&GATE_N&RESET_B&!Q` | first load interval, middle slew interval (0.4851 ns, 0.0066 pF) delay | 337.95 | 333.33 | -1.37% | 0.27 | pass |
| sg13g2_dllrq_1 GATE_N fall to Q fall | `!D&GATE_N&RESET_B&Q` | first load interval, middle slew interval (0.4851 ns, 0.0066 pF) delay | 297.04 | 292.45 | -1.55% | 0.31 | pass |
| sg13g2_dllrq_1 D rise to Q rise | `!D&!GATE_N&RESET_B&!Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 217.68 | 214.58 | -1.42% | 0.28 | pass |
| sg13g2_dllrq_1 D fall to Q fall | `D&!GATE_N&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 381.88 | 375.97 | -1.55% | 0.31 | pass |
| sg13g2_dllrq_1 RESET_B fall to Q fall | `!D&GATE_N&RESET_B&Q`, `D&!GATE_N&RESET_B&Q`, `D&GATE_N&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 71.68 | 69.48 | -3.07% | 0.61 | pass |
| sg13g2_dllrq_1 RESET_B rise to Q rise | `D&!GATE_N&!RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 70.17 | 67.87 | -3.28% | 0.66 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q rise | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | first load interval, middle slew interval (0.4851 ns, 0.0066 pF) transition | 37.88 | 39.10 | +3.22% | 0.61 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q fall | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 535.69 | 529.00 | -1.25% | 0.25 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q_N rise | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 500.99 | 492.49 | -1.70% | 0.34 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q_N fall | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) transition | 50.51 | 48.65 | -3.67% | 0.73 | pass |
| sg13g2_sdfbbp_1 RESET_B fall to Q fall | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 525.26 | 517.37 | -1.50% | 0.30 | pass |
| sg13g2_sdfbbp_1 RESET_B fall to Q_N rise | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 488.08 | 476.87 | -2.30% | 0.46 | pass |
| sg13g2_sdfbbp_1 SET_B fall to Q rise | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 43.61 | 45.03 | +3.26% | 0.65 | pass |
| sg13g2_sdfbbp_1 SET_B fall to Q_N fall | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 80.96 | 78.17 | -3.45% | 0.69 | pass |
| sg13g2_sdfbbp_1 SET_B rise to Q fall | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N`, `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 517.89 | 508.51 | -1.81% | 0.36 | pass |
| sg13g2_sdfbbp_1 SET_B rise to Q_N rise | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 83.56 | 80.24 | -3.97% | 0.79 | pass |

| pulse-width table | widest side state at the points | worst point | ngspice (ps) | table (ps) | error | share of the bound | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK high pulse | `!CLK&D&RESET_B&!Q&Q_N` | first interval (0.0432 ns) | 115.84 | 117.77 | +1.67% | 0.33 | pass |
| sg13g2_dfrbp_1 CLK low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 404.43 | 397.90 | -1.61% | 0.32 | pass |
| sg13g2_dfrbp_1 RESET_B low pulse | `CLK&!D&RESET_B&Q&!Q_N` | last interval (1.885 ns) | 665.66 | 656.68 | -1.35% | 0.27 | pass |
| sg13g2_dfrbp_2 CLK high pulse | `!CLK&D&RESET_B&!Q&Q_N` | first interval (0.04868 ns) | 134.81 | 136.45 | +1.22% | 0.24 | pass |
| sg13g2_dfrbp_2 CLK low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 404.87 | 398.64 | -1.54% | 0.31 | pass |
| sg13g2_dfrbp_2 RESET_B low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | last interval (1.885 ns) | 669.92 | 660.63 | -1.39% | 0.28 | pass |
| sg13g2_dfrbpq_1 CLK high pulse | `!CLK&D&RESET_B&!Q` | first interval (0.0337 ns) | 85.30 | 86.63 | +1.57% | 0.31 | pass |
| sg13g2_dfrbpq_1 CLK low pulse | `CLK&!D&RESET_B&Q`, `CLK&D&RESET_B&!Q` | first interval (0.04714 ns) | 125.31 | 127.30 | +1.59% | 0.32 | pass |
| sg13g2_dfrbpq_1 RESET_B low pulse | `CLK&!D&RESET_B&Q` | last interval (1.885 ns) | 659.11 | 649.97 | -1.39% | 0.28 | pass |
| sg13g2_dlhq_1 GATE high pulse | `D&!GATE&!Q` | last interval (1.885 ns) | 347.72 | 341.06 | -1.92% | 0.38 | pass |
| sg13g2_dllrq_1 GATE_N low pulse | `!D&GATE_N&RESET_B&Q`, `D&GATE_N&RESET_B&!Q` | first interval (0.03775 ns) | 94.26 | 96.90 | +2.80% | 0.56 | pass |
| sg13g2_dllrq_1 RESET_B low pulse | `!D&GATE_N&RESET_B&Q` | last interval (1.885 ns) | 436.74 | 425.77 | -2.51% | 0.50 | pass |
| sg13g2_sdfbbp_1 CLK high pulse | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | first interval (0.03701 ns) | 95.00 | 96.82 | +1.91% | 0.38 | pass |
| sg13g2_sdfbbp_1 CLK low pulse | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | last interval (1.885 ns) | 402.91 | 396.41 | -1.61% | 0.32 | pass |
| sg13g2_sdfbbp_1 RESET_B low pulse | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | first interval (0.05351 ns) | 151.87 | 154.95 | +2.03% | 0.41 | pass |
| sg13g2_sdfbbp_1 SET_B low pulse | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | last interval (1.885 ns) | 522.11 | 508.21 | -2.66% | 0.53 | pass |

## timed-path: PASS

arrival at q_lat: OpenSTA 599.15 ps, ngspice 602.45 ps, error -0.55%, bound 10%

Path at tt_1p20V_25C: clk rising, q_ff[0]_reg (sg13g2_dfrbpq_1) CLK to Q, q_lat_reg (sg13g2_dlhq_1) D to Q, q_lat rising. Latch enable en held at 1.
Clock slew 0.1500 ns (20-80%); loads: q_ff[0] 0.02 pF, q_ff[1] 0.02 pF, q_ff[2] 0.02 pF, q_lat 0.05 pF, q_latn 0.02 pF.

| stage | input slew (ns) | load (pF) | OpenSTA delay (ns) | OpenSTA slew (ns) | ngspice delay (ns) | ngspice slew (ns) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 CLK to Q | 0.1500 | 0.022796 | 0.2610 | 0.1000 | 0.2602 | 0.1007 |
| sg13g2_dlhq_1 D to Q | 0.1000 | 0.050000 | 0.3381 | 0.2086 | 0.3423 | 0.2082 |

Arrival at q_lat: OpenSTA 0.5992 ns, ngspice 0.6025 ns; error -0.55% (bound 10%): pass.

## Pulse widths against the kit's tables

Each written pulse-width table at its own slews against the corner's shipped table of the same pin and pulse, interpolated there as OpenSTA does. The kit's definition is not published, and this comparison decides nothing.

| pulse | median of \|ours - kit\| / max(\|kit\|, 2 ps) | worst slew | ours (ps) | kit (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK high pulse | 57.1% | 2.507 ns | 544.30 | 4138.18 |
| sg13g2_dfrbp_1 CLK low pulse | 59.9% | 2.507 ns | 442.14 | 4138.18 |
| sg13g2_dfrbp_1 RESET_B low pulse | 43.3% | 2.507 ns | 756.35 | 4138.18 |
| sg13g2_dfrbp_2 CLK high pulse | 57.1% | 2.507 ns | 547.84 | 4138.18 |
| sg13g2_dfrbp_2 CLK low pulse | 59.8% | 2.507 ns | 442.64 | 4138.18 |
| sg13g2_dfrbp_2 RESET_B low pulse | 43.2% | 2.507 ns | 760.86 | 4138.18 |
| sg13g2_dfrbpq_1 CLK high pulse | 58.7% | 2.507 ns | 508.88 | 4138.18 |
| sg13g2_dfrbpq_1 CLK low pulse | 59.9% | 2.507 ns | 441.49 | 4138.18 |
| sg13g2_dfrbpq_1 RESET_B low pulse | 43.9% | 2.507 ns | 748.89 | 4138.18 |
| sg13g2_dlhq_1 GATE high pulse | 62.8% | 2.507 ns | 374.42 | 4138.18 |
| sg13g2_dllrq_1 GATE_N low pulse | 59.0% | 2.507 ns | 508.65 | 4138.18 |
| sg13g2_dllrq_1 RESET_B low pulse | 59.9% | 2.507 ns | 472.51 | 4138.18 |
| sg13g2_sdfbbp_1 CLK high pulse | 58.7% | 2.507 ns | 510.90 | 4138.18 |
| sg13g2_sdfbbp_1 CLK low pulse | 60.2% | 2.507 ns | 440.39 | 4138.18 |
| sg13g2_sdfbbp_1 RESET_B low pulse | 52.1% | 2.507 ns | 560.43 | 4138.18 |
| sg13g2_sdfbbp_1 SET_B low pulse | 48.8% | 2.507 ns | 565.79 | 4138.18 |

Median over every slew of every table: 57.0%.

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

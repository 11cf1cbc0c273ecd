# inputleaksheet check, corner ss_1p08V_125C

Written by `inputleaksheet check --lib build/lib` on 2026-12-20 21:00 UTC; generated, do not edit. Made from build/results/ss_1p08V_125C (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1; bank decks 16ef876c698d, 4e8773540a3d, 50a566d6b3ff, 53443079c7c9, 5f1a110a9948, 7f5b19980e11, 9177cc9b8e8e, 9ef85d92031d, ca8bb8ef6f17, f19a160aafd6) and the Liberty files in build/lib/ss_1p08V_125C.

| check | result | figures |
|---|---|---|
| op-vs-tran | PASS | 132 states, bound 5% or 1 pA (1 pA x VDD on power) |
| pin-sum | PASS | 630 pin-states, bound 5% or 1 pA |
| gate-model | PASS | 5348 transistor-states, bound 5% or 1 pA |
| replay | PASS | 1026 written figures of 132 `when` strings, bound 5% or 1 pA (1 pA x VDD on power) |
| kit-leakage | PASS | median error 1.2% over 72 matched states, bound 40% |
| kit-capacitance | PASS | median error 18.7% over 20 pins against the typical tables, bound 25%; 12.4% against sg13g2_stdcell_slow_1p08V_125C, reported |
| unseen-points | PASS | 420 figures at 210 unseen points of 35 tables, bound 5% or 2 ps; worst 0.80 of the bound (sg13g2_sdfbbp_1 SET_B fall to Q rise, first load interval, last slew interval (1.885 ns, 0.0066 pF) transition); 48 widths at unseen slews of 16 pulse-width tables; worst 0.80 of the bound (sg13g2_dllrq_1 GATE_N low pulse, first interval (0.05298 ns)) |
| timed-path | PASS | arrival at q_lat: OpenSTA 918.76 ps, ngspice 925.38 ps, error -0.72%, bound 10% |

## op-vs-tran: PASS

132 states, bound 5% or 1 pA (1 pA x VDD on power)

| cell | state | P .op (pW) | P tail (pW) | error | I(VDD) .op (pA) | I(VDD) tail (pA) | hold (us) | |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 2273.31 | 2273.31 | +3.11e-06% | 2104.9 | 2104.9 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 2364.64 | 2364.64 | +5.54e-06% | 2184.2 | 2184.2 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 3143.76 | 3143.76 | +5.14e-06% | 2905.4 | 2905.4 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 2308.71 | 2308.71 | +2.78e-06% | 2137.7 | 2137.7 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 2999.96 | 2999.96 | +4.95e-07% | 2770.2 | 2770.2 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 2901.89 | 2901.89 | +3.87e-06% | 2679.2 | 2679.2 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 2146.65 | 2146.65 | +4.52e-07% | 1983.4 | 1983.4 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 2268.81 | 2268.81 | +6.8e-07% | 2091.2 | 2091.2 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 2865.36 | 2865.36 | +5.48e-06% | 2643.2 | 2643.2 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 2182.04 | 2182.04 | +5.46e-07% | 2016.1 | 2016.1 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 2766.71 | 2766.71 | -2.98e-06% | 2550.1 | 2550.1 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 3002.50 | 3002.50 | +8.4e-06% | 2768.1 | 2768.1 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&!RESET_B&!Q&Q_N` | 2857.79 | 2857.79 | -1.49e-07% | 2646.1 | 2646.1 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&!Q&Q_N` | 2949.11 | 2949.11 | +1.78e-06% | 2725.3 | 2725.3 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&Q&!Q_N` | 3701.29 | 3701.29 | +6.63e-07% | 3421.6 | 3421.6 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&!RESET_B&!Q&Q_N` | 2893.18 | 2893.18 | -4.35e-08% | 2678.9 | 2678.9 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&!Q&Q_N` | 3584.43 | 3584.43 | -2.31e-06% | 3311.4 | 3311.4 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&Q&!Q_N` | 3459.39 | 3459.39 | -1.25e-05% | 3195.4 | 3195.4 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&!RESET_B&!Q&Q_N` | 2731.12 | 2731.12 | -8.26e-07% | 2524.5 | 2524.5 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&!Q&Q_N` | 2853.29 | 2853.29 | -1.51e-06% | 2632.3 | 2632.3 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&Q&!Q_N` | 3422.86 | 3422.86 | -8.53e-06% | 3159.4 | 3159.4 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&!RESET_B&!Q&Q_N` | 2766.51 | 2766.51 | -1.33e-06% | 2557.3 | 2557.3 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&!Q&Q_N` | 3351.18 | 3351.18 | -2.79e-06% | 3091.3 | 3091.3 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&Q&!Q_N` | 3560.00 | 3560.00 | -8.33e-06% | 3284.3 | 3284.3 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&!RESET_B&!Q` | 2140.35 | 2140.35 | +3.13e-06% | 1981.8 | 1981.8 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&!Q` | 2231.67 | 2231.67 | +6.35e-06% | 2061 | 2061 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&Q` | 2668.35 | 2668.35 | +4.93e-06% | 2465.2 | 2465.2 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&!RESET_B&!Q` | 2175.75 | 2175.75 | +4.34e-06% | 2014.6 | 2014.6 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&!Q` | 2866.99 | 2866.99 | -1.6e-06% | 2647.1 | 2647.1 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&Q` | 2426.51 | 2426.51 | +2.44e-06% | 2239.1 | 2239.1 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&!RESET_B&!Q` | 2013.68 | 2013.68 | +4e-06% | 1860.3 | 1860.3 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&!Q` | 2135.85 | 2135.85 | +5.52e-07% | 1968 | 1968 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&Q` | 2389.99 | 2389.99 | +3.24e-06% | 2203.1 | 2203.1 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&!RESET_B&!Q` | 2049.08 | 2049.08 | +3.16e-06% | 1893 | 1893 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&!Q` | 2633.75 | 2633.75 | -1.08e-06% | 2427 | 2427 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&Q` | 2527.13 | 2527.13 | +4.51e-06% | 2328 | 2328 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 1631.57 | 1631.57 | +7.31e-06% | 1510.7 | 1510.7 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 1374.67 | 1374.67 | -1.78e-06% | 1272.8 | 1272.8 | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 1839.77 | 1839.77 | +3.42e-06% | 1699.3 | 1699.3 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 2106.88 | 2106.88 | +4.1e-06% | 1947.9 | 1947.9 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 1548.76 | 1548.76 | +3.75e-06% | 1431.1 | 1431.1 | 320 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 1597.69 | 1597.69 | +8.34e-06% | 1472.3 | 1472.3 | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&!RESET_B&!Q` | 1747.97 | 1747.97 | +3.11e-06% | 1618.5 | 1618.5 | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&RESET_B&!Q` | 1841.79 | 1841.79 | +2.65e-06% | 1701.5 | 1701.5 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&!RESET_B&!Q` | 1540.47 | 1540.47 | +1.86e-07% | 1422.2 | 1422.2 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&!Q` | 1634.29 | 1634.29 | +2.25e-06% | 1505.2 | 1505.2 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&Q` | 1726.91 | 1726.91 | -3.63e-06% | 1590.6 | 1590.6 | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&!RESET_B&!Q` | 1606.71 | 1606.71 | +1.11e-05% | 1484.8 | 1484.8 | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&RESET_B&Q` | 1953.03 | 1953.03 | +6.44e-07% | 1801.2 | 1801.2 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&!RESET_B&!Q` | 2016.49 | 2016.49 | +1.92e-06% | 1860 | 1860 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&!Q` | 2110.32 | 2110.32 | -9.97e-07% | 1943.1 | 1943.1 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&Q` | 1919.27 | 1919.27 | -7.67e-07% | 1765.8 | 1765.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 2465.53 | 2465.53 | +2.93e-07% | 2282.9 | 2282.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 2812.23 | 2812.23 | +4.59e-06% | 2596.8 | 2596.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2666.12 | 2666.12 | +1.66e-06% | 2466.6 | 2466.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3012.82 | 3012.82 | +6.89e-06% | 2780.5 | 2780.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 2506.72 | 2506.72 | -2.44e-06% | 2319.3 | 2319.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 2853.41 | 2853.41 | +1.41e-06% | 2633.1 | 2633.1 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3461.96 | 3461.96 | +1.3e-06% | 3199.7 | 3199.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4209.74 | 4209.74 | +4.37e-06% | 3884.9 | 3884.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 2603.81 | 2603.81 | -5.76e-06% | 2408.9 | 2408.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3402.19 | 3402.19 | -5.33e-06% | 3141 | 3141 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3582.64 | 3582.64 | +1.06e-06% | 3308.5 | 3308.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2804.40 | 2804.40 | -2.73e-06% | 2592.7 | 2592.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3602.78 | 3602.78 | -2.42e-06% | 3324.8 | 3324.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3783.23 | 3783.23 | +8.75e-06% | 3492.2 | 3492.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 2644.99 | 2644.99 | -3.61e-06% | 2445.3 | 2445.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3443.38 | 3443.38 | -2.55e-06% | 3177.4 | 3177.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3623.83 | 3623.83 | +3.8e-06% | 3344.8 | 3344.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3549.31 | 3549.31 | -1.9e-06% | 3278.5 | 3278.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3960.83 | 3960.83 | -1.93e-06% | 3652.7 | 3652.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 3905.55 | 3905.55 | +2.67e-06% | 3601.9 | 3601.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3091.16 | 3091.16 | -8.73e-08% | 2860.2 | 2860.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3838.94 | 3838.94 | +4.56e-06% | 3545.4 | 3545.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2700.19 | 2700.19 | +2.85e-06% | 2498.2 | 2498.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3046.88 | 3046.88 | +3.33e-06% | 2812 | 2812 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 2959.41 | 2959.41 | +2.62e-06% | 2736.4 | 2736.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3707.19 | 3707.19 | +1.9e-06% | 3421.7 | 3421.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3248.67 | 3248.67 | +1.97e-06% | 3000.3 | 3000.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3996.44 | 3996.44 | +3.1e-06% | 3685.6 | 3685.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3178.51 | 3178.51 | -3.76e-06% | 2939.1 | 2939.1 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3590.02 | 3590.02 | +6.08e-07% | 3313.3 | 3313.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3534.74 | 3534.74 | +4.57e-06% | 3262.4 | 3262.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2838.46 | 2838.46 | +4.49e-06% | 2624.2 | 2624.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3636.85 | 3636.85 | -2.8e-06% | 3356.3 | 3356.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3817.30 | 3817.30 | +4.23e-06% | 3523.8 | 3523.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3046.76 | 3046.76 | -1.98e-07% | 2815.3 | 2815.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3458.27 | 3458.27 | -8.09e-07% | 3189.5 | 3189.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3402.99 | 3402.99 | +5.05e-06% | 3138.7 | 3138.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3336.02 | 3336.02 | -2.54e-06% | 3079.2 | 3079.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3747.53 | 3747.53 | -2.27e-06% | 3453.4 | 3453.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 3692.25 | 3692.25 | +1.59e-06% | 3402.6 | 3402.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3107.78 | 3107.78 | +7.24e-06% | 2873.3 | 2873.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 2868.50 | 2868.50 | +2.01e-06% | 2644.6 | 2644.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3308.37 | 3308.37 | +5.65e-06% | 3057 | 3057 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3069.09 | 3069.09 | +1.53e-06% | 2828.3 | 2828.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3148.96 | 3148.96 | -2.72e-06% | 2909.7 | 2909.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 2909.68 | 2909.68 | +2.75e-06% | 2681 | 2681 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3749.07 | 3749.07 | +8.14e-07% | 3461.2 | 3461.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4023.31 | 4023.31 | +3.13e-06% | 3708 | 3708 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3195.13 | 3195.13 | +2.5e-07% | 2952.2 | 2952.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3458.46 | 3458.46 | -1.72e-06% | 3188.9 | 3188.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3551.36 | 3551.36 | +3.72e-06% | 3275.6 | 3275.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3395.72 | 3395.72 | +1.26e-06% | 3135.9 | 3135.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3659.05 | 3659.05 | -9.16e-07% | 3372.6 | 3372.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3751.95 | 3751.95 | +2.86e-06% | 3459.3 | 3459.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3236.31 | 3236.31 | +1.18e-06% | 2988.5 | 2988.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3499.64 | 3499.64 | -3.61e-06% | 3225.2 | 3225.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3592.55 | 3592.55 | +5.11e-06% | 3311.9 | 3311.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3836.42 | 3836.42 | -8.11e-08% | 3540.1 | 3540.1 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4613.29 | 4613.29 | -1.58e-06% | 4252.3 | 4252.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 4192.65 | 4192.65 | +5.46e-06% | 3863.5 | 3863.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3378.27 | 3378.27 | +1.11e-06% | 3121.8 | 3121.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3652.51 | 3652.51 | +3.16e-06% | 3368.5 | 3368.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3342.43 | 3342.43 | -1.39e-06% | 3088.6 | 3088.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3103.15 | 3103.15 | +3.17e-06% | 2859.9 | 2859.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3246.52 | 3246.52 | +4.29e-06% | 2998 | 2998 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3520.76 | 3520.76 | +4.1e-06% | 3244.8 | 3244.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3535.78 | 3535.78 | +3.14e-06% | 3261.9 | 3261.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3810.02 | 3810.02 | +5.93e-06% | 3508.7 | 3508.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3465.62 | 3465.62 | +3.67e-06% | 3200.6 | 3200.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 4242.49 | 4242.49 | -1.56e-07% | 3912.8 | 3912.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3821.85 | 3821.85 | +5.91e-06% | 3524 | 3524 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3429.78 | 3429.78 | +2.17e-06% | 3167.4 | 3167.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3693.11 | 3693.11 | -2.6e-06% | 3404.1 | 3404.1 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3786.02 | 3786.02 | +5.53e-06% | 3490.8 | 3490.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3333.87 | 3333.87 | +1.3e-06% | 3076.9 | 3076.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 4110.74 | 4110.74 | -1.96e-06% | 3789 | 3789 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3690.10 | 3690.10 | +5.55e-06% | 3400.2 | 3400.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3623.13 | 3623.13 | +3.9e-06% | 3340.8 | 3340.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4399.99 | 4399.99 | -2.15e-06% | 4052.9 | 4052.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 3979.36 | 3979.36 | +5.38e-06% | 3664.1 | 3664.1 | 320 | pass |

## pin-sum: PASS

630 pin-states, bound 5% or 1 pA

| cell | pin | terminals on its net | worst state | I_pin (pA) | sum (pA) | difference (A) | share of the bound |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -6.0583 | -6.0583 | 0 | 0 |
| sg13g2_dfrbp_1 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -2.0119 | -2.0119 | 0 | 0 |
| sg13g2_dfrbp_1 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `CLK&!D&!RESET_B&!Q&Q_N` | -5.5056 | -5.5056 | -8.08e-28 | 8.08e-16 |
| sg13g2_dfrbp_2 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -6.0583 | -6.0583 | 0 | 0 |
| sg13g2_dfrbp_2 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -2.0119 | -2.0119 | 0 | 0 |
| sg13g2_dfrbp_2 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `CLK&!D&!RESET_B&!Q&Q_N` | -5.5056 | -5.5056 | -8.08e-28 | 8.08e-16 |
| sg13g2_dfrbpq_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q` | -6.0583 | -6.0583 | 0 | 0 |
| sg13g2_dfrbpq_1 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q` | -2.0119 | -2.0119 | 0 | 0 |
| sg13g2_dfrbpq_1 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `!CLK&!D&!RESET_B&!Q` | -5.5056 | -5.5056 | 0 | 0 |
| sg13g2_dlhq_1 | D | XN2.g, XP2.g | `!D&!GATE&!Q` | -4.4154 | -4.4154 | 0 | 0 |
| sg13g2_dlhq_1 | GATE | XN0.g, XP0.g | `!D&!GATE&!Q` | -4.4917 | -4.4917 | 0 | 0 |
| sg13g2_dllrq_1 | D | XN2.g, XP2.g | `!D&!GATE_N&!RESET_B&!Q` | -4.4154 | -4.4154 | 0 | 0 |
| sg13g2_dllrq_1 | GATE_N | XN0.g, XP0.g | `!D&!GATE_N&!RESET_B&!Q` | -4.4917 | -4.4917 | 0 | 0 |
| sg13g2_dllrq_1 | RESET_B | XN8.g, XP8.g | `!D&!GATE_N&!RESET_B&!Q` | -5.082 | -5.082 | 0 | 0 |
| sg13g2_sdfbbp_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -6.0583 | -6.0583 | 0 | 0 |
| sg13g2_sdfbbp_1 | D | XN6.g, XP7.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -3.2437 | -3.2437 | 0 | 0 |
| sg13g2_sdfbbp_1 | RESET_B | XN1.g, XP1.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -3.2437 | -3.2437 | 0 | 0 |
| sg13g2_sdfbbp_1 | SCD | XN5.g, XP4.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -3.0671 | -3.0671 | 0 | 0 |
| sg13g2_sdfbbp_1 | SCE | XN0.g, XN4.g, XP0.g, XP6.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -6.4874 | -6.4874 | -8.08e-28 | 8.08e-16 |
| sg13g2_sdfbbp_1 | SET_B | XN10.g, XN19.g, XP11.g, XP20.g | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | -9.5499 | -9.5499 | 1.62e-27 | 1.62e-15 |

## gate-model: PASS

5348 transistor-states, bound 5% or 1 pA

| cell | transistor-states | worst | zero-volt (pA) | PSP x type (pA) | error | share of the bound | largest gate current (pA) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 408 | XP8 `!CLK&!D&!RESET_B&!Q&Q_N` | 0.36622 | 0.36626 | 0.0115% | 4.22e-05 | XP2 `!CLK&!D&RESET_B&Q&!Q_N`: -5.7531 vs -5.7531 |
| sg13g2_dfrbp_2 | 408 | XP16 `!CLK&!D&!RESET_B&!Q&Q_N` | 0.82309 | 0.82315 | 0.00682% | 5.61e-05 | XP16 `CLK&!D&RESET_B&Q&!Q_N`: -11.362 vs -11.362 |
| sg13g2_dfrbpq_1 | 384 | XP8 `!CLK&!D&!RESET_B&!Q` | 0.36622 | 0.36626 | 0.0115% | 4.23e-05 | XP2 `!CLK&!D&RESET_B&Q`: -5.7531 vs -5.7531 |
| sg13g2_dlhq_1 | 108 | XN5 `D&!GATE&Q` | 0.0003669 | 0.00043075 | 14.8% | 6.39e-05 | XP8 `D&GATE&Q`: -5.7531 vs -5.7531 |
| sg13g2_dllrq_1 | 200 | XP4 `D&GATE_N&!RESET_B&!Q` | 0.36621 | 0.36626 | 0.0145% | 5.33e-05 | XP9 `D&!GATE_N&RESET_B&Q`: -5.753 vs -5.753 |
| sg13g2_sdfbbp_1 | 3840 | XP10 `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 5.5511e-05 | -3.1751e-07 | 1.76e+04% | 5.58e-05 | XP2 `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`: -5.7531 vs -5.7531 |

## replay: PASS

1026 written figures of 132 `when` strings, bound 5% or 1 pA (1 pA x VDD on power)

| cell | written when | leakage_power (pW) | replay P (pW) | figures | worst figure: error | hold (us) | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 2273 | 2273 | 6 | pg_current (VSS): 0.000227%, 4.53e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 2365 | 2365 | 6 | gate_leakage (RESET_B): 0.000634%, 3.38e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 3144 | 3144 | 6 | gate_leakage (RESET_B): 0.0011%, 6.03e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 2309 | 2309 | 6 | pg_current (VDD): 0.000151%, 3.02e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 3000 | 3000 | 6 | gate_leakage (RESET_B): 0.000666%, 3.74e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 2902 | 2902 | 6 | pg_current (VSS): 0.000184%, 3.68e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 2147 | 2147 | 6 | gate_leakage (CLK): 0.00115%, 4.89e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 2269 | 2269 | 6 | gate_leakage (CLK): 0.00112%, 4.79e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 2865 | 2865 | 6 | gate_leakage (CLK): 0.00113%, 4.8e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 2182 | 2182 | 6 | gate_leakage (CLK): 0.00113%, 4.83e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 2767 | 2767 | 6 | gate_leakage (CLK): 0.00113%, 4.81e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 3002 | 3003 | 6 | gate_leakage (CLK): 0.00112%, 4.77e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&!RESET_B&!Q&Q_N` | 2858 | 2858 | 6 | pg_current (VSS): 0.000137%, 2.73e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&!Q&Q_N` | 2949 | 2949 | 6 | gate_leakage (RESET_B): 0.000634%, 3.38e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&Q&!Q_N` | 3701 | 3701 | 6 | gate_leakage (RESET_B): 0.00109%, 5.99e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&!RESET_B&!Q&Q_N` | 2893 | 2893 | 6 | leakage_power: 5.99e-05%, 1.2e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&!Q&Q_N` | 3584 | 3584 | 6 | gate_leakage (RESET_B): 0.000647%, 3.64e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&Q&!Q_N` | 3459 | 3459 | 6 | leakage_power: 0.000109%, 2.18e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&!RESET_B&!Q&Q_N` | 2731 | 2731 | 6 | gate_leakage (CLK): 0.00113%, 4.82e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&!Q&Q_N` | 2853 | 2853 | 6 | gate_leakage (CLK): 0.00112%, 4.79e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&Q&!Q_N` | 3423 | 3423 | 6 | gate_leakage (CLK): 0.00112%, 4.8e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&!RESET_B&!Q&Q_N` | 2767 | 2767 | 6 | gate_leakage (CLK): 0.00114%, 4.87e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&!Q&Q_N` | 3351 | 3351 | 6 | gate_leakage (CLK): 0.00115%, 4.89e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&Q&!Q_N` | 3560 | 3560 | 6 | gate_leakage (CLK): 0.00115%, 4.9e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&!RESET_B&!Q` | 2140 | 2140 | 6 | leakage_power: 0.000129%, 2.57e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&!Q` | 2232 | 2232 | 6 | leakage_power: 0.000217%, 4.35e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&Q` | 2668 | 2668 | 6 | gate_leakage (RESET_B): 0.00112%, 6.12e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&!RESET_B&!Q` | 2176 | 2176 | 6 | leakage_power: 0.000125%, 2.5e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&!Q` | 2867 | 2867 | 6 | gate_leakage (RESET_B): 0.000647%, 3.64e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&Q` | 2427 | 2427 | 6 | pg_current (VDD): 0.000162%, 3.23e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&!RESET_B&!Q` | 2014 | 2014 | 6 | pg_current (VSS): 0.000256%, 5.11e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&!Q` | 2136 | 2136 | 6 | gate_leakage (CLK): 0.00112%, 4.79e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&Q` | 2390 | 2390 | 6 | gate_leakage (CLK): 0.00112%, 4.8e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&!RESET_B&!Q` | 2049 | 2049 | 6 | gate_leakage (CLK): 0.00114%, 4.87e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&!Q` | 2634 | 2634 | 6 | gate_leakage (CLK): 0.00113%, 4.82e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&Q` | 2527 | 2527 | 6 | gate_leakage (CLK): 0.00115%, 4.89e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 1632 | 1632 | 5 | pg_current (VSS): 0.000317%, 6.34e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 1375 | 1375 | 5 | pg_current (VDD): 0.000308%, 6.16e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 1840 | 1840 | 5 | leakage_power: 0.000217%, 4.35e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 2107 | 2107 | 5 | gate_leakage (D): 0.00172%, 5.01e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 1549 | 1549 | 5 | leakage_power: 0.000265%, 5.31e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 1598 | 1598 | 5 | pg_current (VSS): 0.0003%, 6.01e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&!RESET_B&!Q` | 1748 | 1748 | 6 | leakage_power: 6.11e-05%, 1.22e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&RESET_B&!Q` | 1842 | 1842 | 6 | gate_leakage (RESET_B): 0.00152%, 5.84e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&!RESET_B&!Q` | 1540 | 1540 | 6 | pg_current (VSS): 0.000227%, 4.53e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&!Q` | 1634 | 1634 | 6 | gate_leakage (RESET_B): 0.00148%, 5.72e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&Q` | 1727 | 1727 | 6 | gate_leakage (RESET_B): 0.000865%, 3.65e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&!RESET_B&!Q` | 1607 | 1607 | 6 | gate_leakage (D): 0.00145%, 4.21e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&RESET_B&Q` | 1953 | 1953 | 6 | gate_leakage (D): 0.00147%, 4.28e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&!RESET_B&!Q` | 2016 | 2016 | 6 | gate_leakage (D): 0.00145%, 4.22e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&!Q` | 2110 | 2110 | 6 | gate_leakage (RESET_B): 0.00151%, 5.83e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&Q` | 1919 | 1919 | 6 | gate_leakage (D): 0.00146%, 4.27e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 2466 | 2466 | 9 | leakage_power: 0.000122%, 2.44e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 2812 | 2812 | 9 | gate_leakage (SET_B): 0.00078%, 5.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2666 | 2666 | 9 | pg_current (VDD): 0.000151%, 3.02e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3013 | 3013 | 9 | gate_leakage (SET_B): 0.00076%, 5.42e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 2507 | 2507 | 9 | pg_current (VSS): 0.000111%, 2.22e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 2853 | 2853 | 9 | gate_leakage (SET_B): 0.00076%, 5.42e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3462 | 3462 | 9 | pg_current (VDD): 0.000119%, 2.39e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4210 | 4210 | 9 | gate_leakage (SET_B): 0.00107%, 7.65e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 2604 | 2604 | 9 | pg_current (VDD): 0.000163%, 3.26e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3402 | 3402 | 9 | gate_leakage (SET_B): 0.00092%, 6.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3583 | 3583 | 9 | pg_current (VSS): 0.000126%, 2.52e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2804 | 2804 | 9 | gate_leakage (SCE): 0.00146%, 2.94e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3603 | 3603 | 9 | gate_leakage (SET_B): 0.000904%, 6.45e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3783 | 3783 | 9 | gate_leakage (SCE): 0.0015%, 3.01e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 2645 | 2645 | 9 | pg_current (VDD): 0.000187%, 3.75e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3443 | 3443 | 9 | gate_leakage (SET_B): 0.00092%, 6.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3624 | 3624 | 9 | gate_leakage (SET_B): 0.000384%, 2.6e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3549 | 3549 | 9 | gate_leakage (SCD): 0.00081%, 1.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3961 | 3961 | 9 | gate_leakage (SET_B): 0.000776%, 5.3e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 3906 | 3906 | 9 | gate_leakage (SET_B): 0.00102%, 6.57e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3091 | 3091 | 9 | gate_leakage (D): 0.00223%, 4.48e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3839 | 3839 | 9 | gate_leakage (D): 0.00171%, 3.43e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2700 | 2700 | 9 | gate_leakage (SCE): 0.00215%, 4.31e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3047 | 3047 | 9 | gate_leakage (SCE): 0.00286%, 5.73e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 2959 | 2959 | 9 | gate_leakage (D): 0.00217%, 4.35e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3707 | 3707 | 9 | gate_leakage (D): 0.00221%, 4.43e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3249 | 3249 | 9 | pg_current (VSS): 0.00016%, 3.19e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3996 | 3996 | 9 | gate_leakage (D): 0.00266%, 5.35e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3179 | 3179 | 9 | gate_leakage (D): 0.00218%, 4.38e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3590 | 3590 | 9 | gate_leakage (SET_B): 0.000757%, 5.17e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3535 | 3535 | 9 | gate_leakage (SET_B): 0.00102%, 6.57e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 2838 | 2838 | 9 | gate_leakage (SCE): 0.00214%, 4.3e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3637 | 3637 | 9 | gate_leakage (SET_B): 0.00134%, 9.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3817 | 3817 | 9 | gate_leakage (SCE): 0.00284%, 5.7e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3047 | 3047 | 9 | gate_leakage (D): 0.00218%, 4.38e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3458 | 3458 | 9 | gate_leakage (SET_B): 0.000804%, 5.49e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3403 | 3403 | 9 | gate_leakage (SET_B): 0.00105%, 6.78e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3336 | 3336 | 9 | pg_current (VDD): 0.000159%, 3.18e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3748 | 3748 | 9 | gate_leakage (SET_B): 0.000781%, 5.33e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 3692 | 3692 | 9 | gate_leakage (SET_B): 0.00146%, 9.44e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3108 | 3108 | 9 | gate_leakage (CLK): 0.00119%, 5.06e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 2868 | 2868 | 9 | gate_leakage (CLK): 0.00113%, 4.83e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3308 | 3308 | 9 | gate_leakage (CLK): 0.00119%, 5.06e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3069 | 3069 | 9 | gate_leakage (CLK): 0.00113%, 4.82e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3149 | 3149 | 9 | gate_leakage (CLK): 0.00116%, 4.96e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 2910 | 2910 | 9 | gate_leakage (CLK): 0.00113%, 4.82e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3749 | 3749 | 9 | gate_leakage (CLK): 0.00116%, 4.93e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4023 | 4023 | 9 | gate_leakage (CLK): 0.00114%, 4.86e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3195 | 3195 | 9 | gate_leakage (CLK): 0.00118%, 5.02e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3458 | 3458 | 9 | gate_leakage (SET_B): 0.00134%, 9.54e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3551 | 3551 | 9 | gate_leakage (SET_B): 0.00102%, 6.6e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3396 | 3396 | 9 | gate_leakage (CLK): 0.00117%, 5.01e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3659 | 3659 | 9 | gate_leakage (SET_B): 0.00134%, 9.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3752 | 3752 | 9 | gate_leakage (SET_B): 0.00106%, 6.85e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3236 | 3236 | 9 | gate_leakage (CLK): 0.00118%, 5.05e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3500 | 3500 | 9 | gate_leakage (SET_B): 0.000918%, 6.55e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3593 | 3593 | 9 | gate_leakage (SET_B): 0.00102%, 6.6e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3836 | 3836 | 9 | gate_leakage (CLK): 0.00117%, 5e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4613 | 4613 | 9 | gate_leakage (SET_B): 0.000912%, 6.51e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 4193 | 4193 | 9 | gate_leakage (SET_B): 0.00105%, 6.76e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3378 | 3378 | 9 | gate_leakage (CLK): 0.00116%, 4.93e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 3653 | 3653 | 9 | gate_leakage (SET_B): 0.00118%, 8.45e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3342 | 3342 | 9 | gate_leakage (CLK): 0.00119%, 5.06e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3103 | 3103 | 9 | gate_leakage (CLK): 0.00115%, 4.89e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3247 | 3247 | 9 | gate_leakage (CLK): 0.00116%, 4.93e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 3521 | 3521 | 9 | gate_leakage (SET_B): 0.00115%, 8.23e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3536 | 3536 | 9 | gate_leakage (CLK): 0.00116%, 4.93e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 3810 | 3810 | 9 | gate_leakage (D): 0.0027%, 5.42e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 3466 | 3466 | 9 | gate_leakage (CLK): 0.00117%, 5e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 4242 | 4242 | 9 | gate_leakage (SET_B): 0.00133%, 9.47e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 3822 | 3822 | 9 | gate_leakage (SET_B): 0.00106%, 6.85e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 3430 | 3430 | 9 | gate_leakage (CLK): 0.00116%, 4.93e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 3693 | 3693 | 9 | gate_leakage (SET_B): 0.00092%, 6.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 3786 | 3786 | 9 | gate_leakage (SET_B): 0.00144%, 9.34e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 3334 | 3334 | 9 | gate_leakage (CLK): 0.00117%, 5e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 4111 | 4111 | 9 | gate_leakage (SET_B): 0.00134%, 9.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 3690 | 3690 | 9 | gate_leakage (SET_B): 0.00105%, 6.76e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 3623 | 3623 | 9 | gate_leakage (CLK): 0.00114%, 4.87e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 4400 | 4400 | 9 | gate_leakage (SET_B): 0.00134%, 9.54e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 3979 | 3979 | 9 | gate_leakage (SET_B): 0.00106%, 6.85e-05 of the bound | 320 | pass |

Gate currents written with the sign Liberty does not expect of a gate_leakage (input_low_value above 0 A, input_high_value below 0 A), as measured: none

## kit-leakage: PASS

median error 1.2% over 72 matched states, bound 40%

| cell and state | ours (pW) | kit (pW) | error | over the bound |
|---|---|---|---|---|
| sg13g2_dfrbp_1 !CLK&!D&!RESET_B&!Q&Q_N | 2273.31 | 2300.37 | -1.2% |  |
| sg13g2_dfrbp_1 !CLK&!D&RESET_B&!Q&Q_N | 2364.64 | 2393.31 | -1.2% |  |
| sg13g2_dfrbp_1 !CLK&!D&RESET_B&Q&!Q_N | 3143.76 | 3177.04 | -1.0% |  |
| sg13g2_dfrbp_1 !CLK&D&!RESET_B&!Q&Q_N | 2308.71 | 2338.08 | -1.3% |  |
| sg13g2_dfrbp_1 !CLK&D&RESET_B&!Q&Q_N | 2999.96 | 3035.91 | -1.2% |  |
| sg13g2_dfrbp_1 !CLK&D&RESET_B&Q&!Q_N | 2901.89 | 2937.79 | -1.2% |  |
| sg13g2_dfrbp_1 CLK&!D&!RESET_B&!Q&Q_N | 2146.65 | 2173.50 | -1.2% |  |
| sg13g2_dfrbp_1 CLK&!D&RESET_B&!Q&Q_N | 2268.81 | 2297.72 | -1.3% |  |
| sg13g2_dfrbp_1 CLK&!D&RESET_B&Q&!Q_N | 2865.36 | 2901.07 | -1.2% |  |
| sg13g2_dfrbp_1 CLK&D&!RESET_B&!Q&Q_N | 2182.04 | 2211.21 | -1.3% |  |
| sg13g2_dfrbp_1 CLK&D&RESET_B&!Q&Q_N | 2766.71 | 2800.27 | -1.2% |  |
| sg13g2_dfrbp_1 CLK&D&RESET_B&Q&!Q_N | 3002.50 | 3038.20 | -1.2% |  |
| sg13g2_dfrbp_2 !CLK&!D&!RESET_B&!Q&Q_N | 2857.79 | 2889.54 | -1.1% |  |
| sg13g2_dfrbp_2 !CLK&!D&RESET_B&!Q&Q_N | 2949.11 | 2982.48 | -1.1% |  |
| sg13g2_dfrbp_2 !CLK&!D&RESET_B&Q&!Q_N | 3701.29 | 3739.28 | -1.0% |  |
| sg13g2_dfrbp_2 !CLK&D&!RESET_B&!Q&Q_N | 2893.18 | 2927.26 | -1.2% |  |
| sg13g2_dfrbp_2 !CLK&D&RESET_B&!Q&Q_N | 3584.43 | 3625.10 | -1.1% |  |
| sg13g2_dfrbp_2 !CLK&D&RESET_B&Q&!Q_N | 3459.39 | 3500.01 | -1.2% |  |
| sg13g2_dfrbp_2 CLK&!D&!RESET_B&!Q&Q_N | 2731.12 | 2762.67 | -1.1% |  |
| sg13g2_dfrbp_2 CLK&!D&RESET_B&!Q&Q_N | 2853.29 | 2886.89 | -1.2% |  |
| sg13g2_dfrbp_2 CLK&!D&RESET_B&Q&!Q_N | 3422.86 | 3463.28 | -1.2% |  |
| sg13g2_dfrbp_2 CLK&D&!RESET_B&!Q&Q_N | 2766.51 | 2800.39 | -1.2% |  |
| sg13g2_dfrbp_2 CLK&D&RESET_B&!Q&Q_N | 3351.18 | 3389.45 | -1.1% |  |
| sg13g2_dfrbp_2 CLK&D&RESET_B&Q&!Q_N | 3560.00 | 3600.42 | -1.1% |  |
| sg13g2_dfrbpq_1 !CLK&!D&!RESET_B&!Q | 2140.35 | 2165.06 | -1.1% |  |
| sg13g2_dfrbpq_1 !CLK&!D&RESET_B&!Q | 2231.67 | 2258.00 | -1.2% |  |
| sg13g2_dfrbpq_1 !CLK&!D&RESET_B&Q | 2668.35 | 2699.29 | -1.1% |  |
| sg13g2_dfrbpq_1 !CLK&D&!RESET_B&!Q | 2175.75 | 2202.77 | -1.2% |  |
| sg13g2_dfrbpq_1 !CLK&D&RESET_B&!Q | 2866.99 | 2900.60 | -1.2% |  |
| sg13g2_dfrbpq_1 !CLK&D&RESET_B&Q | 2426.51 | 2460.08 | -1.4% |  |
| sg13g2_dfrbpq_1 CLK&!D&!RESET_B&!Q | 2013.68 | 2038.20 | -1.2% |  |
| sg13g2_dfrbpq_1 CLK&!D&RESET_B&!Q | 2135.85 | 2162.42 | -1.2% |  |
| sg13g2_dfrbpq_1 CLK&!D&RESET_B&Q | 2389.99 | 2423.36 | -1.4% |  |
| sg13g2_dfrbpq_1 CLK&D&!RESET_B&!Q | 2049.08 | 2075.91 | -1.3% |  |
| sg13g2_dfrbpq_1 CLK&D&RESET_B&!Q | 2633.75 | 2664.97 | -1.2% |  |
| sg13g2_dfrbpq_1 CLK&D&RESET_B&Q | 2527.13 | 2560.50 | -1.3% |  |
| sg13g2_dlhq_1 !D&!GATE&!Q | 1631.57 | 1648.82 | -1.0% |  |
| sg13g2_dlhq_1 !D&!GATE&Q | 1374.67 | 1392.37 | -1.3% |  |
| sg13g2_dlhq_1 !D&GATE&!Q | 1839.77 | 1857.03 | -0.9% |  |
| sg13g2_dlhq_1 D&!GATE&!Q | 2106.88 | 2124.80 | -0.8% |  |
| sg13g2_dlhq_1 D&!GATE&Q | 1548.76 | 1565.71 | -1.1% |  |
| sg13g2_dlhq_1 D&GATE&Q | 1597.69 | 1614.81 | -1.1% |  |
| sg13g2_dllrq_1 !D&!GATE_N&!RESET_B&!Q | 1747.97 | 1764.41 | -0.9% |  |
| sg13g2_dllrq_1 !D&!GATE_N&RESET_B&!Q | 1841.79 | 1859.04 | -0.9% |  |
| sg13g2_dllrq_1 !D&GATE_N&!RESET_B&!Q | 1540.47 | 1556.62 | -1.0% |  |
| sg13g2_dllrq_1 !D&GATE_N&RESET_B&!Q | 1634.29 | 1651.52 | -1.0% |  |
| sg13g2_dllrq_1 !D&GATE_N&RESET_B&Q | 1726.91 | 1651.52 | +4.6% |  |
| sg13g2_dllrq_1 D&!GATE_N&!RESET_B&!Q | 1606.71 | 1625.65 | -1.2% |  |
| sg13g2_dllrq_1 D&!GATE_N&RESET_B&Q | 1953.03 | 1972.20 | -1.0% |  |
| sg13g2_dllrq_1 D&GATE_N&!RESET_B&!Q | 2016.49 | 2033.52 | -0.8% |  |
| sg13g2_dllrq_1 D&GATE_N&RESET_B&!Q | 2110.32 | 2128.23 | -0.8% |  |
| sg13g2_dllrq_1 D&GATE_N&RESET_B&Q | 1919.27 | 2128.23 | -9.8% |  |
| sg13g2_sdfbbp_1 !CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 2465.53 | 2507.40 | -1.7% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 2603.81 | 2642.51 | -1.5% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 3402.19 | 3440.59 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 3582.64 | 3621.72 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 3602.78 | 3642.73 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 3783.23 | 3823.87 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 3960.83 | 4004.22 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 3905.55 | 3948.14 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 3590.02 | 3630.21 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 3534.74 | 3574.14 | -1.1% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 3458.27 | 3441.71 | +0.5% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 3458.46 | 3499.15 | -1.2% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 3551.36 | 3499.06 | +1.5% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 3659.05 | 3701.29 | -1.1% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 3751.95 | 3796.57 | -1.2% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 4613.29 | 4660.45 | -1.0% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 4192.65 | 4237.53 | -1.1% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 4242.49 | 4286.45 | -1.0% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 3821.85 | 4286.43 | -10.8% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 4110.74 | 3731.10 | +10.2% |  |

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
       0% .. 5   % | ##################################################################### 69
       5% .. 10  % | # 1
      10% .. 20  % | ## 2
      20% .. 40  % |  0
      40% .. 80  % |  0
      80% ..      |  0

Plot: build/reports/kit_leakage_ss_1p08V_125C.png

## kit-capacitance: PASS

median error 18.7% over 20 pins against the typical tables, bound 25%; 12.4% against sg13g2_stdcell_slow_1p08V_125C, reported

| pin | ours (fF) | kit, typical (fF) | error | post-ramp (fF) | full swing (fF) | full swing / ours | kit, sg13g2_stdcell_slow_1p08V_125C (fF) | error |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK | 2.517 | 2.796 | -10.0% | 1.033 | 3.550 | 1.410 | 2.614 | -3.7% |
| sg13g2_dfrbp_1 D | 1.058 | 1.550 | -31.7% | 0.348 | 1.406 | 1.329 | 1.463 | -27.7% |
| sg13g2_dfrbp_1 RESET_B | 3.494 | 5.133 | -31.9% | 0.329 | 3.822 | 1.094 | 4.779 | -26.9% |
| sg13g2_dfrbp_2 CLK | 2.517 | 2.806 | -10.3% | 1.033 | 3.550 | 1.410 | 2.622 | -4.0% |
| sg13g2_dfrbp_2 D | 1.058 | 1.553 | -31.9% | 0.348 | 1.406 | 1.329 | 1.467 | -27.9% |
| sg13g2_dfrbp_2 RESET_B | 3.494 | 5.184 | -32.6% | 0.329 | 3.822 | 1.094 | 4.830 | -27.7% |
| sg13g2_dfrbpq_1 CLK | 2.518 | 2.770 | -9.1% | 1.032 | 3.550 | 1.410 | 2.587 | -2.7% |
| sg13g2_dfrbpq_1 D | 1.058 | 1.420 | -25.5% | 0.348 | 1.406 | 1.329 | 1.345 | -21.4% |
| sg13g2_dfrbpq_1 RESET_B | 3.494 | 5.087 | -31.3% | 0.329 | 3.822 | 1.094 | 4.741 | -26.3% |
| sg13g2_dlhq_1 D | 1.879 | 2.283 | -17.7% | 0.768 | 2.648 | 1.409 | 2.133 | -11.9% |
| sg13g2_dlhq_1 GATE | 2.167 | 2.283 | -5.1% | 0.884 | 3.051 | 1.408 | 2.129 | +1.8% |
| sg13g2_dllrq_1 D | 1.880 | 2.039 | -7.8% | 0.767 | 2.648 | 1.408 | 1.896 | -0.8% |
| sg13g2_dllrq_1 GATE_N | 2.168 | 2.171 | -0.1% | 0.883 | 3.051 | 1.407 | 2.019 | +7.4% |
| sg13g2_dllrq_1 RESET_B | 2.408 | 2.985 | -19.3% | 0.069 | 2.477 | 1.029 | 2.732 | -11.9% |
| sg13g2_sdfbbp_1 CLK | 2.518 | 3.021 | -16.6% | 1.031 | 3.550 | 1.410 | 2.833 | -11.1% |
| sg13g2_sdfbbp_1 D | 1.207 | 1.978 | -39.0% | 0.402 | 1.608 | 1.333 | 1.875 | -35.7% |
| sg13g2_sdfbbp_1 RESET_B | 1.426 | 1.739 | -18.0% | 0.593 | 2.019 | 1.416 | 1.631 | -12.6% |
| sg13g2_sdfbbp_1 SCD | 1.436 | 1.977 | -27.3% | 0.219 | 1.655 | 1.152 | 1.838 | -21.8% |
| sg13g2_sdfbbp_1 SCE | 2.760 | 3.542 | -22.1% | 0.661 | 3.422 | 1.240 | 3.337 | -17.3% |
| sg13g2_sdfbbp_1 SET_B | 4.327 | 5.246 | -17.5% | 0.289 | 4.616 | 1.067 | 4.931 | -12.2% |

Ours is the charge over the input ramp alone at the first slew, over VDD (mean of rise and fall, over the side states). The post-ramp charge flows after the ramp while the first inner stage switches; the full swing counts both, the figure signoff's arcs item reads as pin capacitance. Median error of the full swing against the typical tables: 18.1%.
Below the typical tables by both figures: sg13g2_dfrbp_1 D -31.7% (full swing -9.3%); sg13g2_dfrbp_1 RESET_B -31.9% (full swing -25.5%); sg13g2_dfrbp_2 D -31.9% (full swing -9.5%); sg13g2_dfrbp_2 RESET_B -32.6% (full swing -26.3%); sg13g2_dfrbpq_1 D -25.5% (full swing -0.9%); sg13g2_dfrbpq_1 RESET_B -31.3% (full swing -24.9%); sg13g2_dllrq_1 RESET_B -19.3% (full swing -17.0%); sg13g2_sdfbbp_1 D -39.0% (full swing -18.7%); sg13g2_sdfbbp_1 SCD -27.3% (full swing -16.3%); sg13g2_sdfbbp_1 SCE -22.1% (full swing -3.4%); sg13g2_sdfbbp_1 SET_B -17.5% (full swing -12.0%). No definition is tuned for these pins.

## unseen-points: PASS

420 figures at 210 unseen points of 35 tables, bound 5% or 2 ps; worst 0.80 of the bound (sg13g2_sdfbbp_1 SET_B fall to Q rise, first load interval, last slew interval (1.885 ns, 0.0066 pF) transition); 48 widths at unseen slews of 16 pulse-width tables; worst 0.80 of the bound (sg13g2_dllrq_1 GATE_N low pulse, first interval (0.05298 ns))

| table | slowest side states at the points | worst point | ngspice (ps) | table (ps) | error | share of the bound | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK rise to Q rise | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 58.07 | 60.15 | +3.58% | 0.72 | pass |
| sg13g2_dfrbp_1 CLK rise to Q fall | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 655.14 | 645.70 | -1.44% | 0.29 | pass |
| sg13g2_dfrbp_1 CLK rise to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 75.96 | 73.84 | -2.79% | 0.56 | pass |
| sg13g2_dfrbp_1 CLK rise to Q_N fall | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, middle slew interval (0.4851 ns, 0.0038 pF) transition | 70.60 | 68.66 | -2.75% | 0.55 | pass |
| sg13g2_dfrbp_1 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 51.72 | 52.80 | +2.10% | 0.42 | pass |
| sg13g2_dfrbp_1 RESET_B fall to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 80.86 | 78.88 | -2.45% | 0.49 | pass |
| sg13g2_dfrbp_2 CLK rise to Q rise | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.01245 pF) transition | 59.42 | 61.35 | +3.24% | 0.65 | pass |
| sg13g2_dfrbp_2 CLK rise to Q fall | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.01245 pF) delay | 704.44 | 692.91 | -1.64% | 0.33 | pass |
| sg13g2_dfrbp_2 CLK rise to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.01245 pF) transition | 75.72 | 73.26 | -3.25% | 0.65 | pass |
| sg13g2_dfrbp_2 CLK rise to Q_N fall | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, middle slew interval (0.4851 ns, 0.006725 pF) transition | 71.52 | 69.37 | -3.00% | 0.60 | pass |
| sg13g2_dfrbp_2 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.01245 pF) delay | 1026.26 | 1009.74 | -1.61% | 0.32 | pass |
| sg13g2_dfrbp_2 RESET_B fall to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.006725 pF) transition | 82.99 | 80.42 | -3.10% | 0.62 | pass |
| sg13g2_dfrbpq_1 CLK rise to Q rise | `!CLK&D&RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 56.96 | 58.55 | +2.78% | 0.56 | pass |
| sg13g2_dfrbpq_1 CLK rise to Q fall | `!CLK&!D&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 622.25 | 613.09 | -1.47% | 0.29 | pass |
| sg13g2_dfrbpq_1 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q`, `!CLK&D&RESET_B&Q`, `CLK&!D&RESET_B&Q`, `CLK&D&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 939.53 | 925.09 | -1.54% | 0.31 | pass |
| sg13g2_dlhq_1 GATE rise to Q rise | `D&!GATE&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 57.22 | 58.64 | +2.48% | 0.50 | pass |
| sg13g2_dlhq_1 GATE rise to Q fall | `!D&!GATE&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 581.87 | 572.60 | -1.59% | 0.32 | pass |
| sg13g2_dlhq_1 D rise to Q rise | `!D&GATE&!Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) transition | 56.38 | 57.70 | +2.34% | 0.47 | pass |
| sg13g2_dlhq_1 D fall to Q fall | `D&GATE&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 560.81 | 552.47 | -1.49% | 0.30 | pass |
| sg13g2_dllrq_1 GATE_N fall to Q rise | `D&GATE_N&RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 693.27 | 683.52 | -1.41% | 0.28 | pass |
| sg13g2_dllrq_1 GATE_N fall to Q fall | `!D&GATE_N&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 655.90 | 645.59 | -1.57% | 0.31 | pass |
| sg13g2_dllrq_1 D rise to Q rise | `!D&!GATE_N&RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 650.65 | 641.72 | -1.37% | 0.27 | pass |
| sg13g2_dllrq_1 D fall to Q fall | `D&!GATE_N&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 576.38 | 567.77 | -1.49% | 0.30 | pass |
| sg13g2_dllrq_1 RESET_B fall to Q fall | `!D&GATE_N&RESET_B&Q`, `D&!GATE_N&RESET_B&Q`, `D&GATE_N&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 95.55 | 92.88 | -2.80% | 0.56 | pass |
| sg13g2_dllrq_1 RESET_B rise to Q rise | `D&!GATE_N&!RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 92.91 | 90.23 | -2.89% | 0.58 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q rise | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) transition | 58.82 | 60.72 | +3.23% | 0.65 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q fall | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 784.04 | 774.36 | -1.23% | 0.25 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q_N rise | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 728.96 | 716.30 | -1.74% | 0.35 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q_N fall | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | first load interval, middle slew interval (0.4851 ns, 0.0066 pF) transition | 80.54 | 77.65 | -3.58% | 0.72 | pass |
| sg13g2_sdfbbp_1 RESET_B fall to Q fall | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 762.17 | 750.88 | -1.48% | 0.30 | pass |
| sg13g2_sdfbbp_1 RESET_B fall to Q_N rise | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) transition | 76.80 | 75.03 | -2.30% | 0.46 | pass |
| sg13g2_sdfbbp_1 SET_B fall to Q rise | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 63.57 | 66.12 | +4.01% | 0.80 | pass |
| sg13g2_sdfbbp_1 SET_B fall to Q_N fall | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) delay | 590.78 | 574.79 | -2.71% | 0.54 | pass |
| sg13g2_sdfbbp_1 SET_B rise to Q fall | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 58.09 | 59.28 | +2.03% | 0.41 | pass |
| sg13g2_sdfbbp_1 SET_B rise to Q_N rise | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 107.39 | 103.84 | -3.30% | 0.66 | pass |

| pulse-width table | widest side state at the points | worst point | ngspice (ps) | table (ps) | error | share of the bound | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK high pulse | `!CLK&D&RESET_B&!Q&Q_N` | first interval (0.0624 ns) | 181.18 | 185.48 | +2.37% | 0.47 | pass |
| sg13g2_dfrbp_1 CLK low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 597.86 | 588.21 | -1.61% | 0.32 | pass |
| sg13g2_dfrbp_1 RESET_B low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | last interval (1.885 ns) | 925.31 | 910.38 | -1.61% | 0.32 | pass |
| sg13g2_dfrbp_2 CLK high pulse | `!CLK&D&RESET_B&!Q&Q_N` | first interval (0.0708 ns) | 209.68 | 213.79 | +1.96% | 0.39 | pass |
| sg13g2_dfrbp_2 CLK low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 599.01 | 589.34 | -1.61% | 0.32 | pass |
| sg13g2_dfrbp_2 RESET_B low pulse | `CLK&!D&RESET_B&Q&!Q_N` | first interval (0.05697 ns) | 180.64 | 185.55 | +2.72% | 0.54 | pass |
| sg13g2_dfrbpq_1 CLK high pulse | `!CLK&D&RESET_B&!Q` | first interval (0.04763 ns) | 134.35 | 137.61 | +2.43% | 0.49 | pass |
| sg13g2_dfrbpq_1 CLK low pulse | `CLK&!D&RESET_B&Q`, `CLK&D&RESET_B&!Q` | first interval (0.06885 ns) | 197.15 | 200.59 | +1.75% | 0.35 | pass |
| sg13g2_dfrbpq_1 RESET_B low pulse | `CLK&!D&RESET_B&Q` | last interval (1.885 ns) | 915.75 | 901.31 | -1.58% | 0.32 | pass |
| sg13g2_dlhq_1 GATE high pulse | `D&!GATE&!Q` | first interval (0.04203 ns) | 114.79 | 117.02 | +1.94% | 0.39 | pass |
| sg13g2_dllrq_1 GATE_N low pulse | `!D&GATE_N&RESET_B&Q`, `D&GATE_N&RESET_B&!Q` | first interval (0.05298 ns) | 145.30 | 151.14 | +4.02% | 0.80 | pass |
| sg13g2_dllrq_1 RESET_B low pulse | `!D&GATE_N&RESET_B&Q` | last interval (1.885 ns) | 642.05 | 631.20 | -1.69% | 0.34 | pass |
| sg13g2_sdfbbp_1 CLK high pulse | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | first interval (0.05274 ns) | 149.33 | 153.16 | +2.56% | 0.51 | pass |
| sg13g2_sdfbbp_1 CLK low pulse | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | last interval (1.885 ns) | 593.74 | 584.16 | -1.61% | 0.32 | pass |
| sg13g2_sdfbbp_1 RESET_B low pulse | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | first interval (0.07955 ns) | 241.53 | 247.18 | +2.34% | 0.47 | pass |
| sg13g2_sdfbbp_1 SET_B low pulse | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | last interval (1.885 ns) | 762.81 | 750.21 | -1.65% | 0.33 | pass |

## timed-path: PASS

arrival at q_lat: OpenSTA 918.76 ps, ngspice 925.38 ps, error -0.72%, bound 10%

Path at ss_1p08V_125C: clk rising, q_ff[0]_reg (sg13g2_dfrbpq_1) CLK to Q, q_lat_reg (sg13g2_dlhq_1) D to Q, q_lat rising. Latch enable en held at 1.
Clock slew 0.1500 ns (20-80%); loads: q_ff[0] 0.02 pF, q_ff[1] 0.02 pF, q_ff[2] 0.02 pF, q_lat 0.05 pF, q_latn 0.02 pF.

| stage | input slew (ns) | load (pF) | OpenSTA delay (ns) | OpenSTA slew (ns) | ngspice delay (ns) | ngspice slew (ns) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 CLK to Q | 0.1500 | 0.022653 | 0.3841 | 0.1540 | 0.3826 | 0.1541 |
| sg13g2_dlhq_1 D to Q | 0.1540 | 0.050000 | 0.5346 | 0.3226 | 0.5428 | 0.3220 |

Arrival at q_lat: OpenSTA 0.9188 ns, ngspice 0.9254 ns; error -0.72% (bound 10%): pass.

## Pulse widths against the kit's tables

Each written pulse-width table at its own slews against the corner's shipped table of the same pin and pulse, interpolated there as OpenSTA does. The kit's definition is not published, and this comparison decides nothing.

| pulse | median of \|ours - kit\| / max(\|kit\|, 2 ps) | worst slew | ours (ps) | kit (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK high pulse | 47.0% | 2.507 ns | 761.82 | 4138.18 |
| sg13g2_dfrbp_1 CLK low pulse | 49.8% | 2.507 ns | 661.08 | 4138.18 |
| sg13g2_dfrbp_1 RESET_B low pulse | 31.4% | 2.507 ns | 1051.03 | 4138.18 |
| sg13g2_dfrbp_2 CLK high pulse | 47.2% | 2.507 ns | 780.55 | 4138.18 |
| sg13g2_dfrbp_2 CLK low pulse | 49.8% | 2.507 ns | 662.18 | 4138.18 |
| sg13g2_dfrbp_2 RESET_B low pulse | 31.4% | 2.507 ns | 1057.29 | 4138.18 |
| sg13g2_dfrbpq_1 CLK high pulse | 48.3% | 2.507 ns | 713.56 | 4138.18 |
| sg13g2_dfrbpq_1 CLK low pulse | 50.0% | 2.507 ns | 659.63 | 4138.18 |
| sg13g2_dfrbpq_1 RESET_B low pulse | 31.9% | 2.507 ns | 1040.75 | 4138.18 |
| sg13g2_dlhq_1 GATE high pulse | 52.4% | 2.507 ns | 573.56 | 4138.18 |
| sg13g2_dllrq_1 GATE_N low pulse | 48.9% | 2.507 ns | 713.70 | 4138.18 |
| sg13g2_dllrq_1 RESET_B low pulse | 57.1% | 2.507 ns | 713.17 | 4138.18 |
| sg13g2_sdfbbp_1 CLK high pulse | 49.0% | 2.507 ns | 715.03 | 4138.18 |
| sg13g2_sdfbbp_1 CLK low pulse | 50.5% | 2.507 ns | 657.23 | 4138.18 |
| sg13g2_sdfbbp_1 RESET_B low pulse | 41.3% | 2.507 ns | 811.62 | 4138.18 |
| sg13g2_sdfbbp_1 SET_B low pulse | 36.0% | 2.507 ns | 850.68 | 4138.18 |

Median over every slew of every table: 48.4%.

## PSP gate current as read from the model files of mos_ss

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

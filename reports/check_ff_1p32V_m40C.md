# inputleaksheet check, corner ff_1p32V_m40C

Written by `inputleaksheet check --lib build/lib` on 2026-12-20 21:00 UTC; generated, do not edit. Made from build/results/ff_1p32V_m40C (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1; bank decks 131764285a51, 22e0db60b31f, 380f66a87f11, 443b5c4b7d7e, 80671d684907, 8818cc901415, 94fbd87fb6b0, db3931b1937d, f27eeab361b1, f3c1c14cdeab) and the Liberty files in build/lib/ff_1p32V_m40C.

| check | result | figures |
|---|---|---|
| op-vs-tran | PASS | 132 states, bound 5% or 1 pA (1 pA x VDD on power) |
| pin-sum | PASS | 630 pin-states, bound 5% or 1 pA |
| gate-model | PASS | 5348 transistor-states, bound 5% or 1 pA |
| replay | PASS | 1026 written figures of 132 `when` strings, bound 5% or 1 pA (1 pA x VDD on power) |
| kit-leakage | PASS | median error 3.9% over 72 matched states, bound 40% |
| kit-capacitance | PASS | median error 12.1% over 20 pins against the typical tables, bound 25%; 12.3% against sg13g2_stdcell_fast_1p32V_m40C, reported |
| unseen-points | PASS | 420 figures at 210 unseen points of 35 tables, bound 5% or 2 ps; worst 0.80 of the bound (sg13g2_sdfbbp_1 SET_B fall to Q_N fall, first load interval, last slew interval (1.885 ns, 0.0038 pF) transition); 48 widths at unseen slews of 16 pulse-width tables; worst 0.58 of the bound (sg13g2_sdfbbp_1 CLK low pulse, second interval (0.07507 ns)) |
| timed-path | PASS | arrival at q_lat: OpenSTA 395.40 ps, ngspice 398.74 ps, error -0.84%, bound 10% |

## op-vs-tran: PASS

132 states, bound 5% or 1 pA (1 pA x VDD on power)

| cell | state | P .op (pW) | P tail (pW) | error | I(VDD) .op (pA) | I(VDD) tail (pA) | hold (us) | |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 969.18 | 969.18 | +0.000215% | 734.23 | 734.23 | 1280 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 1070.08 | 1070.01 | +0.00607% | 689.63 | 689.58 | 640 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 1169.53 | 1169.53 | -2.19e-05% | 764.12 | 764.12 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 949.14 | 949.13 | +0.000221% | 719.04 | 719.04 | 1280 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 1168.35 | 1168.35 | +8.39e-06% | 721.18 | 721.18 | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 1204.33 | 1204.33 | +1.56e-05% | 747.59 | 747.59 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 1025.03 | 1025.03 | -0.000164% | 681.6 | 681.61 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 1127.42 | 1127.42 | -1.28e-06% | 638.13 | 638.13 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 1203.55 | 1203.55 | +1.98e-05% | 694.11 | 694.11 | 1280 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 1004.98 | 1004.98 | -0.000143% | 666.42 | 666.42 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 1212.15 | 1212.15 | -1.88e-06% | 660.28 | 660.28 | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 1248.43 | 1248.43 | +1.08e-05% | 686.07 | 686.07 | 1280 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&!RESET_B&!Q&Q_N` | 1191.54 | 1191.53 | +0.000166% | 902.68 | 902.68 | 1280 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&!Q&Q_N` | 1292.43 | 1292.37 | +0.00497% | 858.08 | 858.03 | 640 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&Q&!Q_N` | 1377.12 | 1377.12 | -2.68e-05% | 921.39 | 921.39 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&!RESET_B&!Q&Q_N` | 1171.49 | 1171.49 | +0.000171% | 887.49 | 887.49 | 1280 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&!Q&Q_N` | 1390.70 | 1390.70 | +1.19e-05% | 889.63 | 889.63 | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&Q&!Q_N` | 1411.92 | 1411.92 | +5.63e-08% | 904.85 | 904.85 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&!RESET_B&!Q&Q_N` | 1247.38 | 1247.38 | -0.000139% | 850.05 | 850.05 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&!Q&Q_N` | 1349.77 | 1349.77 | +8.68e-06% | 806.58 | 806.58 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&Q&!Q_N` | 1411.14 | 1411.14 | -6.1e-06% | 851.38 | 851.38 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&!RESET_B&!Q&Q_N` | 1227.34 | 1227.34 | -0.000115% | 834.86 | 834.87 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&!Q&Q_N` | 1434.50 | 1434.50 | +8.48e-06% | 828.73 | 828.73 | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&Q&!Q_N` | 1456.02 | 1456.02 | -8.43e-06% | 843.33 | 843.33 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&!RESET_B&!Q` | 893.63 | 893.63 | +0.000245% | 676.99 | 676.99 | 1280 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&!Q` | 994.52 | 994.46 | +0.00669% | 632.39 | 632.34 | 640 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&Q` | 1015.16 | 1015.16 | -4.14e-05% | 647.17 | 647.17 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&!RESET_B&!Q` | 873.58 | 873.58 | +0.000272% | 661.8 | 661.8 | 1280 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&!Q` | 1092.79 | 1092.79 | +1.45e-05% | 663.94 | 663.94 | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&Q` | 1049.96 | 1049.96 | +2.47e-05% | 630.64 | 630.64 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&!RESET_B&!Q` | 949.47 | 949.48 | -0.000198% | 624.37 | 624.37 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&!Q` | 1051.86 | 1051.86 | +1.8e-05% | 580.89 | 580.89 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&Q` | 1049.18 | 1049.18 | +6.68e-06% | 577.17 | 577.17 | 1280 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&!RESET_B&!Q` | 929.43 | 929.43 | -0.00014% | 609.18 | 609.18 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&!Q` | 1136.59 | 1136.59 | +1.61e-06% | 603.04 | 603.04 | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&Q` | 1094.06 | 1094.06 | +1.43e-05% | 569.12 | 569.12 | 1280 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 743.53 | 743.53 | -1.21e-05% | 563.28 | 563.28 | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 666.27 | 666.27 | -1.66e-05% | 504.75 | 504.75 | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 817.51 | 817.51 | -1.89e-05% | 525 | 525 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 755.76 | 755.76 | -3.81e-06% | 509.42 | 509.42 | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 653.35 | 653.35 | +6.77e-06% | 431.84 | 431.84 | 1280 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 693.22 | 693.22 | -2.59e-06% | 367.72 | 367.72 | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&!RESET_B&!Q` | 821.93 | 821.93 | -0.000144% | 622.67 | 622.67 | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&RESET_B&!Q` | 888.23 | 888.23 | +1.94e-05% | 580.34 | 580.34 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&!RESET_B&!Q` | 769.69 | 769.69 | -0.00016% | 488.77 | 488.78 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&!Q` | 835.99 | 835.99 | +8.08e-06% | 446.44 | 446.44 | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&Q` | 793.50 | 793.50 | -1.5e-05% | 412.14 | 412.14 | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&!RESET_B&!Q` | 716.76 | 716.76 | +6.23e-06% | 479.88 | 479.88 | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&RESET_B&Q` | 842.43 | 842.43 | -7.8e-06% | 480.41 | 480.41 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&!RESET_B&!Q` | 803.66 | 803.66 | -0.000139% | 451.39 | 451.39 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&!Q` | 869.96 | 869.96 | +1.93e-05% | 409.06 | 409.06 | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&Q` | 802.94 | 802.94 | -4.16e-07% | 356.17 | 356.17 | 1280 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1302.65 | 1302.65 | -2.08e-05% | 986.86 | 986.86 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1601.83 | 1601.69 | +0.00899% | 1055.7 | 1055.6 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1285.05 | 1285.05 | -1.72e-05% | 931.84 | 931.84 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1584.22 | 1584.06 | +0.0104% | 1000.7 | 1000.6 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1322.12 | 1322.12 | +2.67e-05% | 961.26 | 961.26 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1621.29 | 1621.15 | +0.00887% | 1030.1 | 1030 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1386.89 | 1386.89 | +2.82e-05% | 926.45 | 926.45 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1581.64 | 1581.55 | +0.00605% | 916.2 | 916.13 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1448.00 | 1448.01 | -0.000778% | 1055.3 | 1055.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1584.81 | 1584.66 | +0.00909% | 1001.1 | 1001 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1631.75 | 1631.75 | -6e-05% | 1038.8 | 1038.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1430.39 | 1430.40 | -0.00078% | 1000.3 | 1000.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1567.20 | 1567.04 | +0.0106% | 946.13 | 946 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1614.15 | 1614.15 | -5.15e-05% | 983.8 | 983.81 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1467.46 | 1467.47 | -0.000723% | 1029.7 | 1029.7 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1604.27 | 1604.13 | +0.00898% | 975.54 | 975.43 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1651.22 | 1651.22 | -2.28e-05% | 1013.2 | 1013.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1526.44 | 1526.46 | -0.00123% | 990.5 | 990.51 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1610.51 | 1610.51 | +7.68e-06% | 898.16 | 898.16 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1635.40 | 1635.40 | +9.97e-06% | 919.12 | 919.12 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1431.45 | 1431.44 | +2.07e-05% | 1042.8 | 1042.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1626.20 | 1626.12 | +0.00514% | 1032.5 | 1032.4 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1250.23 | 1250.23 | +3.7e-05% | 905.47 | 905.47 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1549.41 | 1549.24 | +0.0107% | 974.32 | 974.2 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1432.11 | 1432.11 | +2.39e-05% | 1002.9 | 1002.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1626.87 | 1626.78 | +0.00513% | 992.63 | 992.57 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1428.16 | 1428.16 | +9.12e-06% | 916.92 | 916.92 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1622.92 | 1622.83 | +0.00589% | 906.67 | 906.6 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1571.00 | 1571.02 | -0.00119% | 1106.8 | 1106.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1655.07 | 1655.07 | +1.22e-05% | 1014.5 | 1014.5 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1679.95 | 1679.95 | +1.85e-05% | 1035.4 | 1035.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1395.58 | 1395.59 | -0.000755% | 973.9 | 973.91 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1532.39 | 1532.22 | +0.0108% | 919.75 | 919.63 | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1579.33 | 1579.33 | -2.03e-05% | 957.43 | 957.43 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1571.66 | 1571.68 | -0.0012% | 1066.9 | 1066.9 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1655.74 | 1655.74 | +1.45e-05% | 974.6 | 974.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1680.62 | 1680.62 | +4.76e-06% | 995.56 | 995.56 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1567.72 | 1567.74 | -0.0012% | 980.97 | 980.98 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1651.79 | 1651.79 | +1.98e-05% | 888.63 | 888.63 | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1676.67 | 1676.67 | +4.36e-06% | 909.59 | 909.59 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1442.58 | 1442.58 | -2.57e-05% | 997.93 | 997.93 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1620.02 | 1620.02 | -2.43e-05% | 974.56 | 974.56 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1424.97 | 1424.97 | -2.52e-05% | 942.91 | 942.91 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1602.41 | 1602.41 | +6.05e-06% | 919.55 | 919.55 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1462.04 | 1462.04 | +3.2e-05% | 972.33 | 972.33 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1639.48 | 1639.49 | -3.53e-05% | 948.96 | 948.96 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1432.15 | 1432.15 | +1.33e-05% | 865.8 | 865.8 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1657.66 | 1657.66 | +6.91e-06% | 878.85 | 878.85 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1582.13 | 1582.15 | -0.00124% | 1062 | 1062 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1603.00 | 1603.00 | -2.75e-05% | 919.99 | 919.99 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1691.09 | 1691.09 | -2.57e-05% | 990.6 | 990.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1564.52 | 1564.54 | -0.00125% | 1007 | 1007 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1585.39 | 1585.39 | -5.84e-06% | 864.98 | 864.98 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1673.48 | 1673.48 | -2.8e-05% | 935.59 | 935.59 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1601.60 | 1601.61 | -0.00118% | 1036.4 | 1036.4 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1622.46 | 1622.46 | -3.47e-05% | 894.39 | 894.39 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1710.55 | 1710.55 | +1.32e-05% | 965 | 965 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1571.70 | 1571.72 | -0.00123% | 929.85 | 929.86 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1640.64 | 1640.64 | +6.41e-06% | 824.28 | 824.28 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1680.65 | 1680.65 | +6.61e-06% | 858.48 | 858.48 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1476.70 | 1476.70 | +2.53e-05% | 982.11 | 982.11 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1702.22 | 1702.22 | -3.22e-05% | 995.16 | 995.16 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1390.16 | 1390.16 | +2.6e-05% | 916.54 | 916.54 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1567.60 | 1567.60 | -2.27e-05% | 893.17 | 893.17 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1477.37 | 1477.37 | +1.38e-05% | 942.24 | 942.24 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1702.88 | 1702.89 | -2.76e-05% | 955.29 | 955.29 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1473.42 | 1473.42 | +1.88e-05% | 856.27 | 856.27 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1698.94 | 1698.94 | +9.79e-07% | 869.33 | 869.33 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1616.26 | 1616.28 | -0.00119% | 1046.2 | 1046.2 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1685.20 | 1685.20 | -2.91e-05% | 940.59 | 940.59 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1725.21 | 1725.21 | +1.43e-05% | 974.78 | 974.78 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1529.71 | 1529.73 | -0.00125% | 980.59 | 980.6 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1550.58 | 1550.58 | +6.44e-06% | 838.6 | 838.6 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1638.67 | 1638.67 | +9.87e-06% | 909.21 | 909.21 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1616.92 | 1616.94 | -0.00119% | 1006.3 | 1006.3 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1685.86 | 1685.86 | -4.26e-05% | 900.72 | 900.72 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1725.88 | 1725.88 | +1.22e-05% | 934.91 | 934.91 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1612.98 | 1613.00 | -0.00118% | 920.32 | 920.34 | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1681.92 | 1681.92 | +8.27e-07% | 814.76 | 814.76 | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1721.93 | 1721.93 | +1.44e-05% | 848.95 | 848.95 | 320 | pass |

## pin-sum: PASS

630 pin-states, bound 5% or 1 pA

| cell | pin | terminals on its net | worst state | I_pin (pA) | sum (pA) | difference (A) | share of the bound |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -53.547 | -53.547 | 0 | 0 |
| sg13g2_dfrbp_1 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -17.216 | -17.216 | 0 | 0 |
| sg13g2_dfrbp_1 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -47.833 | -47.833 | 0 | 0 |
| sg13g2_dfrbp_2 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -53.547 | -53.547 | 0 | 0 |
| sg13g2_dfrbp_2 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -17.216 | -17.216 | 0 | 0 |
| sg13g2_dfrbp_2 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `!CLK&!D&!RESET_B&!Q&Q_N` | -47.833 | -47.833 | 0 | 0 |
| sg13g2_dfrbpq_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!Q` | -53.547 | -53.547 | 0 | 0 |
| sg13g2_dfrbpq_1 | D | XN0.g, XP1.g | `!CLK&!D&!RESET_B&!Q` | -17.216 | -17.216 | 0 | 0 |
| sg13g2_dfrbpq_1 | RESET_B | XN1.g, XN13.g, XN7.g, XP0.g, XP13.g, XP7.g | `CLK&D&!RESET_B&!Q` | -48.547 | -48.547 | -6.46e-27 | 2.66e-15 |
| sg13g2_dlhq_1 | D | XN2.g, XP2.g | `!D&!GATE&!Q` | -38.885 | -38.885 | 0 | 0 |
| sg13g2_dlhq_1 | GATE | XN0.g, XP0.g | `!D&!GATE&!Q` | -39.434 | -39.434 | 0 | 0 |
| sg13g2_dllrq_1 | D | XN2.g, XP2.g | `!D&!GATE_N&!RESET_B&!Q` | -38.885 | -38.885 | 0 | 0 |
| sg13g2_dllrq_1 | GATE_N | XN0.g, XP0.g | `!D&!GATE_N&!RESET_B&!Q` | -39.434 | -39.434 | 0 | 0 |
| sg13g2_dllrq_1 | RESET_B | XN8.g, XP8.g | `!D&!GATE_N&!RESET_B&!Q` | -45.307 | -45.307 | 0 | 0 |
| sg13g2_sdfbbp_1 | CLK | XN2.g, XP2.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -53.547 | -53.547 | 0 | 0 |
| sg13g2_sdfbbp_1 | D | XN6.g, XP7.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -28.402 | -28.402 | 0 | 0 |
| sg13g2_sdfbbp_1 | RESET_B | XN1.g, XP1.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -28.402 | -28.402 | 0 | 0 |
| sg13g2_sdfbbp_1 | SCD | XN5.g, XP4.g | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -27.131 | -27.131 | 0 | 0 |
| sg13g2_sdfbbp_1 | SCE | XN0.g, XN4.g, XP0.g, XP6.g | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | -56.804 | -56.804 | 1.29e-26 | 4.55e-15 |
| sg13g2_sdfbbp_1 | SET_B | XN10.g, XN19.g, XP11.g, XP20.g | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | -82.547 | -82.547 | 1.29e-26 | 3.13e-15 |

## gate-model: PASS

5348 transistor-states, bound 5% or 1 pA

| cell | transistor-states | worst | zero-volt (pA) | PSP x type (pA) | error | share of the bound | largest gate current (pA) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 408 | XP3 `!CLK&!D&!RESET_B&!Q&Q_N` | 2.3744 | 2.3743 | 0.00239% | 5.68e-05 | XN2 `CLK&!D&!RESET_B&!Q&Q_N`: 92.559 vs 92.559 |
| sg13g2_dfrbp_2 | 408 | XP14 `!CLK&!D&RESET_B&Q&!Q_N` | 4.7489 | 4.7487 | 0.00435% | 0.000206 | XN16 `!CLK&D&!RESET_B&!Q&Q_N`: 187.7 vs 187.7 |
| sg13g2_dfrbpq_1 | 384 | XP15 `!CLK&!D&!RESET_B&!Q` | 2.3744 | 2.3743 | 0.0024% | 5.7e-05 | XN2 `CLK&!D&!RESET_B&!Q`: 92.559 vs 92.559 |
| sg13g2_dlhq_1 | 108 | XN5 `D&!GATE&Q` | 0.0024571 | 0.0023873 | 2.92% | 6.97e-05 | XN0 `!D&GATE&!Q`: 92.559 vs 92.559 |
| sg13g2_dllrq_1 | 200 | XP7 `!D&GATE_N&RESET_B&Q` | 2.113 | 2.1129 | 0.00428% | 9.05e-05 | XN8 `!D&!GATE_N&RESET_B&!Q`: 92.559 vs 92.559 |
| sg13g2_sdfbbp_1 | 3840 | XP21 `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 2.3744 | 2.3743 | 0.00401% | 9.51e-05 | XN19 `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`: 92.559 vs 92.559 |

## replay: PASS

1026 written figures of 132 `when` strings, bound 5% or 1 pA (1 pA x VDD on power)

| cell | written when | leakage_power (pW) | replay P (pW) | figures | worst figure: error | hold (us) | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | `!CLK&!D&!RESET_B&!Q&Q_N` | 969.2 | 969.2 | 6 | pg_current (VSS): 0.000307%, 6.14e-05 of the bound | 1280 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&!Q&Q_N` | 1070 | 1070 | 6 | pg_current (VDD): 0.00706%, 0.00141 of the bound | 640 | pass |
| sg13g2_dfrbp_1 | `!CLK&!D&RESET_B&Q&!Q_N` | 1170 | 1170 | 6 | leakage_power: 0.000138%, 2.75e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&!RESET_B&!Q&Q_N` | 949.1 | 949.1 | 6 | pg_current (VSS): 0.000308%, 6.16e-05 of the bound | 1280 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&!Q&Q_N` | 1168 | 1168 | 6 | gate_leakage (RESET_B): 0.000279%, 5.59e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `!CLK&D&RESET_B&Q&!Q_N` | 1204 | 1204 | 6 | leakage_power: 0.000412%, 8.23e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&!RESET_B&!Q&Q_N` | 1025 | 1025 | 6 | gate_leakage (RESET_B): 0.00112%, 0.000224 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&!Q&Q_N` | 1127 | 1127 | 6 | leakage_power: 0.000316%, 6.32e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&!D&RESET_B&Q&!Q_N` | 1204 | 1204 | 6 | gate_leakage (RESET_B): 0.000267%, 5.33e-05 of the bound | 1280 | pass |
| sg13g2_dfrbp_1 | `CLK&D&!RESET_B&!Q&Q_N` | 1005 | 1005 | 6 | gate_leakage (RESET_B): 0.000614%, 0.000123 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&!Q&Q_N` | 1212 | 1212 | 6 | gate_leakage (RESET_B): 0.000106%, 2.11e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_1 | `CLK&D&RESET_B&Q&!Q_N` | 1248 | 1248 | 6 | gate_leakage (RESET_B): 0.000155%, 3.1e-05 of the bound | 1280 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&!RESET_B&!Q&Q_N` | 1192 | 1192 | 6 | leakage_power: 0.000561%, 0.000112 of the bound | 1280 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&!Q&Q_N` | 1292 | 1292 | 6 | pg_current (VDD): 0.0057%, 0.00114 of the bound | 640 | pass |
| sg13g2_dfrbp_2 | `!CLK&!D&RESET_B&Q&!Q_N` | 1377 | 1377 | 6 | gate_leakage (RESET_B): 0.000107%, 2.14e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&!RESET_B&!Q&Q_N` | 1171 | 1171 | 6 | gate_leakage (RESET_B): 0.000242%, 4.85e-05 of the bound | 1280 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&!Q&Q_N` | 1391 | 1391 | 6 | pg_current (VSS): 0.000462%, 9.24e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `!CLK&D&RESET_B&Q&!Q_N` | 1412 | 1412 | 6 | pg_current (VSS): 0.000231%, 4.62e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&!RESET_B&!Q&Q_N` | 1247 | 1247 | 6 | gate_leakage (RESET_B): 0.00112%, 0.000224 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&!Q&Q_N` | 1350 | 1350 | 6 | pg_current (VSS): 0.000283%, 5.67e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&!D&RESET_B&Q&!Q_N` | 1411 | 1411 | 6 | gate_leakage (RESET_B): 0.000328%, 6.55e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&!RESET_B&!Q&Q_N` | 1227 | 1227 | 6 | gate_leakage (RESET_B): 0.000614%, 0.000123 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&!Q&Q_N` | 1434 | 1435 | 6 | pg_current (VSS): 0.000362%, 7.23e-05 of the bound | 320 | pass |
| sg13g2_dfrbp_2 | `CLK&D&RESET_B&Q&!Q_N` | 1456 | 1456 | 6 | leakage_power: 0.000264%, 5.28e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&!RESET_B&!Q` | 893.6 | 893.6 | 6 | pg_current (VDD): 0.000286%, 5.71e-05 of the bound | 1280 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&!Q` | 994.5 | 994.5 | 6 | pg_current (VDD): 0.00795%, 0.00159 of the bound | 640 | pass |
| sg13g2_dfrbpq_1 | `!CLK&!D&RESET_B&Q` | 1015 | 1015 | 6 | leakage_power: 0.000159%, 3.18e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&!RESET_B&!Q` | 873.6 | 873.6 | 6 | leakage_power: 0.000275%, 5.5e-05 of the bound | 1280 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&!Q` | 1093 | 1093 | 6 | leakage_power: 0.000421%, 8.41e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `!CLK&D&RESET_B&Q` | 1050 | 1050 | 6 | leakage_power: 0.000204%, 4.09e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&!RESET_B&!Q` | 949.5 | 949.5 | 6 | gate_leakage (RESET_B): 0.00112%, 0.000224 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&!Q` | 1052 | 1052 | 6 | gate_leakage (RESET_B): 0.000237%, 4.73e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&!D&RESET_B&Q` | 1049 | 1049 | 6 | leakage_power: 0.000331%, 6.62e-05 of the bound | 1280 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&!RESET_B&!Q` | 929.4 | 929.4 | 6 | gate_leakage (RESET_B): 0.000613%, 0.000123 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&!Q` | 1137 | 1137 | 6 | leakage_power: 0.000413%, 8.26e-05 of the bound | 320 | pass |
| sg13g2_dfrbpq_1 | `CLK&D&RESET_B&Q` | 1094 | 1094 | 6 | leakage_power: 0.000421%, 8.42e-05 of the bound | 1280 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&!Q` | 743.5 | 743.5 | 5 | gate_leakage (GATE): 5.11e-05%, 1.02e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&!GATE&Q` | 666.3 | 666.3 | 5 | gate_leakage (GATE): 6.01e-05%, 1.2e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `!D&GATE&!Q` | 817.5 | 817.5 | 5 | pg_current (VSS): 8.23e-05%, 1.65e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&!Q` | 755.8 | 755.8 | 5 | leakage_power: 6.5e-05%, 1.3e-05 of the bound | 320 | pass |
| sg13g2_dlhq_1 | `D&!GATE&Q` | 653.4 | 653.4 | 5 | pg_current (VSS): 9.05e-05%, 1.81e-05 of the bound | 1280 | pass |
| sg13g2_dlhq_1 | `D&GATE&Q` | 693.2 | 693.2 | 5 | pg_current (VSS): 9.26e-05%, 1.85e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&!RESET_B&!Q` | 821.9 | 821.9 | 6 | gate_leakage (RESET_B): 0.00086%, 0.000172 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&!GATE_N&RESET_B&!Q` | 888.2 | 888.2 | 6 | pg_current (VDD): 9.1e-05%, 1.82e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&!RESET_B&!Q` | 769.7 | 769.7 | 6 | gate_leakage (RESET_B): 0.00086%, 0.000172 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&!Q` | 836 | 836 | 6 | pg_current (VDD): 9.49e-05%, 1.9e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `!D&GATE_N&RESET_B&Q` | 793.5 | 793.5 | 6 | pg_current (VDD): 7.58e-05%, 1.52e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&!RESET_B&!Q` | 716.8 | 716.8 | 6 | gate_leakage (RESET_B): 0.000106%, 2.12e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&!GATE_N&RESET_B&Q` | 842.4 | 842.4 | 6 | pg_current (VDD): 0.000102%, 2.05e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&!RESET_B&!Q` | 803.7 | 803.7 | 6 | gate_leakage (RESET_B): 0.000855%, 0.000171 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&!Q` | 870 | 870 | 6 | gate_leakage (RESET_B): 6.58e-05%, 1.32e-05 of the bound | 320 | pass |
| sg13g2_dllrq_1 | `D&GATE_N&RESET_B&Q` | 802.9 | 802.9 | 6 | pg_current (VSS): 6.79e-05%, 1.36e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1303 | 1303 | 9 | gate_leakage (SCD): 0.000593%, 0.000119 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1602 | 1602 | 9 | pg_current (VSS): 0.0106%, 0.00213 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1285 | 1285 | 9 | gate_leakage (D): 0.000742%, 0.000148 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1584 | 1584 | 9 | pg_current (VDD): 0.0128%, 0.00257 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1322 | 1322 | 9 | leakage_power: 0.00034%, 6.79e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1621 | 1621 | 9 | pg_current (VSS): 0.0106%, 0.00212 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1387 | 1387 | 9 | leakage_power: 0.000217%, 4.34e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1582 | 1582 | 9 | pg_current (VDD): 0.00788%, 0.00158 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1448 | 1448 | 9 | gate_leakage (SET_B): 0.00237%, 0.000474 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1585 | 1585 | 9 | pg_current (VSS): 0.0107%, 0.00215 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1632 | 1632 | 9 | gate_leakage (SCD): 0.000593%, 0.000119 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1430 | 1430 | 9 | gate_leakage (SET_B): 0.00237%, 0.000474 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1567 | 1567 | 9 | pg_current (VDD): 0.0133%, 0.00266 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1614 | 1614 | 9 | gate_leakage (D): 0.000679%, 0.000136 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1467 | 1467 | 9 | gate_leakage (SET_B): 0.00237%, 0.000474 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1604 | 1604 | 9 | pg_current (VDD): 0.0111%, 0.00223 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1651 | 1651 | 9 | leakage_power: 0.000258%, 5.15e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1526 | 1526 | 9 | gate_leakage (SET_B): 0.00415%, 0.000831 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1611 | 1611 | 9 | leakage_power: 0.000274%, 5.47e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1635 | 1635 | 9 | leakage_power: 0.000219%, 4.39e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1431 | 1431 | 9 | leakage_power: 0.000358%, 7.16e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1626 | 1626 | 9 | pg_current (VSS): 0.00599%, 0.0012 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1250 | 1250 | 9 | leakage_power: 0.000207%, 4.14e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1549 | 1549 | 9 | pg_current (VDD): 0.0129%, 0.00257 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1432 | 1432 | 9 | pg_current (VDD): 0.000491%, 9.82e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1627 | 1627 | 9 | pg_current (VDD): 0.0064%, 0.00128 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1428 | 1428 | 9 | leakage_power: 0.000324%, 6.47e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1623 | 1623 | 9 | pg_current (VDD): 0.00797%, 0.00159 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1571 | 1571 | 9 | gate_leakage (SET_B): 0.00415%, 0.000831 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1655 | 1655 | 9 | pg_current (VDD): 0.000382%, 7.64e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1680 | 1680 | 9 | pg_current (VDD): 0.00031%, 6.21e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1396 | 1396 | 9 | gate_leakage (SET_B): 0.00236%, 0.000472 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1532 | 1532 | 9 | pg_current (VDD): 0.0136%, 0.00273 of the bound | 640 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1579 | 1579 | 9 | gate_leakage (D): 2.41%, 5.62e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1572 | 1572 | 9 | gate_leakage (SET_B): 0.00415%, 0.000831 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1656 | 1656 | 9 | pg_current (VSS): 0.000258%, 5.16e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1681 | 1681 | 9 | pg_current (VSS): 0.000249%, 4.97e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1568 | 1568 | 9 | gate_leakage (SET_B): 0.00415%, 0.000831 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1652 | 1652 | 9 | gate_leakage (SET_B): 0.000128%, 2.56e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1677 | 1677 | 9 | leakage_power: 0.000246%, 4.93e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1443 | 1443 | 9 | gate_leakage (SCD): 0.000593%, 0.000119 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1620 | 1620 | 9 | leakage_power: 0.000154%, 3.07e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1425 | 1425 | 9 | gate_leakage (D): 0.000402%, 8.03e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1602 | 1602 | 9 | leakage_power: 0.000255%, 5.1e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1462 | 1462 | 9 | gate_leakage (SCD): 0.000113%, 2.25e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1639 | 1639 | 9 | pg_current (VSS): 0.000342%, 6.85e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1432 | 1432 | 9 | leakage_power: 0.000345%, 6.9e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1658 | 1658 | 9 | pg_current (VSS): 0.000309%, 6.17e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1582 | 1582 | 9 | gate_leakage (SET_B): 0.00415%, 0.00083 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1603 | 1603 | 9 | pg_current (VSS): 0.000256%, 5.12e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1691 | 1691 | 9 | gate_leakage (SCD): 0.000593%, 0.000119 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1565 | 1565 | 9 | gate_leakage (SET_B): 0.00413%, 0.000826 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1585 | 1585 | 9 | leakage_power: 0.000191%, 3.82e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1673 | 1673 | 9 | gate_leakage (D): 0.000402%, 8.03e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1602 | 1602 | 9 | gate_leakage (SET_B): 0.00413%, 0.000827 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1622 | 1622 | 9 | pg_current (VSS): 0.000287%, 5.74e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1711 | 1711 | 9 | pg_current (VSS): 0.000362%, 7.24e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1572 | 1572 | 9 | gate_leakage (SET_B): 0.00415%, 0.00083 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1641 | 1641 | 9 | gate_leakage (SCD): 0.000238%, 4.76e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1681 | 1681 | 9 | pg_current (VSS): 0.000381%, 7.61e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1477 | 1477 | 9 | leakage_power: 0.000203%, 4.06e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1702 | 1702 | 9 | pg_current (VSS): 0.000413%, 8.26e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1390 | 1390 | 9 | gate_leakage (D): 1.21%, 2.86e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1568 | 1568 | 9 | gate_leakage (D): 2.35%, 5.49e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1477 | 1477 | 9 | leakage_power: 0.000121%, 2.41e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1703 | 1703 | 9 | leakage_power: 0.0003%, 6.01e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1473 | 1473 | 9 | gate_leakage (D): 0.000274%, 5.48e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1699 | 1699 | 9 | pg_current (VSS): 0.000245%, 4.9e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N` | 1616 | 1616 | 9 | gate_leakage (SET_B): 0.00415%, 0.00083 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | 1685 | 1685 | 9 | gate_leakage (SET_B): 0.000176%, 3.52e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | 1725 | 1725 | 9 | pg_current (VSS): 0.000369%, 7.38e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N` | 1530 | 1530 | 9 | gate_leakage (SET_B): 0.00414%, 0.000829 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | 1551 | 1551 | 9 | gate_leakage (D): 2.37%, 5.53e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | 1639 | 1639 | 9 | gate_leakage (D): 1.27%, 3e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N` | 1617 | 1617 | 9 | gate_leakage (SET_B): 0.00415%, 0.00083 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N` | 1686 | 1686 | 9 | pg_current (VSS): 0.000258%, 5.16e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N` | 1726 | 1726 | 9 | leakage_power: 0.000136%, 2.73e-05 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | 1613 | 1613 | 9 | gate_leakage (SET_B): 0.00415%, 0.000831 of the bound | 320 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | 1682 | 1682 | 9 | gate_leakage (SET_B): 0.000175%, 3.51e-05 of the bound | 1280 | pass |
| sg13g2_sdfbbp_1 | `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | 1722 | 1722 | 9 | pg_current (VSS): 0.000319%, 6.38e-05 of the bound | 320 | pass |

Gate currents written with the sign Liberty does not expect of a gate_leakage (input_low_value above 0 A, input_high_value below 0 A), as measured: none

## kit-leakage: PASS

median error 3.9% over 72 matched states, bound 40%

| cell and state | ours (pW) | kit (pW) | error | over the bound |
|---|---|---|---|---|
| sg13g2_dfrbp_1 !CLK&!D&!RESET_B&!Q&Q_N | 969.18 | 1011.37 | -4.2% |  |
| sg13g2_dfrbp_1 !CLK&!D&RESET_B&!Q&Q_N | 1070.08 | 1113.66 | -3.9% |  |
| sg13g2_dfrbp_1 !CLK&!D&RESET_B&Q&!Q_N | 1169.53 | 1220.14 | -4.1% |  |
| sg13g2_dfrbp_1 !CLK&D&!RESET_B&!Q&Q_N | 949.14 | 994.67 | -4.6% |  |
| sg13g2_dfrbp_1 !CLK&D&RESET_B&!Q&Q_N | 1168.35 | 1221.93 | -4.4% |  |
| sg13g2_dfrbp_1 !CLK&D&RESET_B&Q&!Q_N | 1204.33 | 1257.98 | -4.3% |  |
| sg13g2_dfrbp_1 CLK&!D&!RESET_B&!Q&Q_N | 1025.03 | 1066.10 | -3.9% |  |
| sg13g2_dfrbp_1 CLK&!D&RESET_B&!Q&Q_N | 1127.42 | 1170.61 | -3.7% |  |
| sg13g2_dfrbp_1 CLK&!D&RESET_B&Q&!Q_N | 1203.55 | 1257.58 | -4.3% |  |
| sg13g2_dfrbp_1 CLK&D&!RESET_B&!Q&Q_N | 1004.98 | 1049.39 | -4.2% |  |
| sg13g2_dfrbp_1 CLK&D&RESET_B&!Q&Q_N | 1212.15 | 1262.31 | -4.0% |  |
| sg13g2_dfrbp_1 CLK&D&RESET_B&Q&!Q_N | 1248.43 | 1302.46 | -4.1% |  |
| sg13g2_dfrbp_2 !CLK&!D&!RESET_B&!Q&Q_N | 1191.54 | 1239.15 | -3.8% |  |
| sg13g2_dfrbp_2 !CLK&!D&RESET_B&!Q&Q_N | 1292.43 | 1341.44 | -3.7% |  |
| sg13g2_dfrbp_2 !CLK&!D&RESET_B&Q&!Q_N | 1377.12 | 1433.16 | -3.9% |  |
| sg13g2_dfrbp_2 !CLK&D&!RESET_B&!Q&Q_N | 1171.49 | 1222.45 | -4.2% |  |
| sg13g2_dfrbp_2 !CLK&D&RESET_B&!Q&Q_N | 1390.70 | 1449.72 | -4.1% |  |
| sg13g2_dfrbp_2 !CLK&D&RESET_B&Q&!Q_N | 1411.92 | 1471.00 | -4.0% |  |
| sg13g2_dfrbp_2 CLK&!D&!RESET_B&!Q&Q_N | 1247.38 | 1293.88 | -3.6% |  |
| sg13g2_dfrbp_2 CLK&!D&RESET_B&!Q&Q_N | 1349.77 | 1398.39 | -3.5% |  |
| sg13g2_dfrbp_2 CLK&!D&RESET_B&Q&!Q_N | 1411.14 | 1470.60 | -4.0% |  |
| sg13g2_dfrbp_2 CLK&D&!RESET_B&!Q&Q_N | 1227.34 | 1277.18 | -3.9% |  |
| sg13g2_dfrbp_2 CLK&D&RESET_B&!Q&Q_N | 1434.50 | 1490.10 | -3.7% |  |
| sg13g2_dfrbp_2 CLK&D&RESET_B&Q&!Q_N | 1456.02 | 1515.49 | -3.9% |  |
| sg13g2_dfrbpq_1 !CLK&!D&!RESET_B&!Q | 893.63 | 932.33 | -4.2% |  |
| sg13g2_dfrbpq_1 !CLK&!D&RESET_B&!Q | 994.52 | 1034.63 | -3.9% |  |
| sg13g2_dfrbpq_1 !CLK&!D&RESET_B&Q | 1015.16 | 1062.30 | -4.4% |  |
| sg13g2_dfrbpq_1 !CLK&D&!RESET_B&!Q | 873.58 | 915.63 | -4.6% |  |
| sg13g2_dfrbpq_1 !CLK&D&RESET_B&!Q | 1092.79 | 1142.89 | -4.4% |  |
| sg13g2_dfrbpq_1 !CLK&D&RESET_B&Q | 1049.96 | 1100.13 | -4.6% |  |
| sg13g2_dfrbpq_1 CLK&!D&!RESET_B&!Q | 949.47 | 987.06 | -3.8% |  |
| sg13g2_dfrbpq_1 CLK&!D&RESET_B&!Q | 1051.86 | 1091.58 | -3.6% |  |
| sg13g2_dfrbpq_1 CLK&!D&RESET_B&Q | 1049.18 | 1099.73 | -4.6% |  |
| sg13g2_dfrbpq_1 CLK&D&!RESET_B&!Q | 929.43 | 970.36 | -4.2% |  |
| sg13g2_dfrbpq_1 CLK&D&RESET_B&!Q | 1136.59 | 1183.27 | -3.9% |  |
| sg13g2_dfrbpq_1 CLK&D&RESET_B&Q | 1094.06 | 1144.61 | -4.4% |  |
| sg13g2_dlhq_1 !D&!GATE&!Q | 743.53 | 769.23 | -3.3% |  |
| sg13g2_dlhq_1 !D&!GATE&Q | 666.27 | 693.27 | -3.9% |  |
| sg13g2_dlhq_1 !D&GATE&!Q | 817.51 | 843.24 | -3.1% |  |
| sg13g2_dlhq_1 D&!GATE&!Q | 755.76 | 782.68 | -3.4% |  |
| sg13g2_dlhq_1 D&!GATE&Q | 653.35 | 679.37 | -3.8% |  |
| sg13g2_dlhq_1 D&GATE&Q | 693.22 | 719.48 | -3.7% |  |
| sg13g2_dllrq_1 !D&!GATE_N&!RESET_B&!Q | 821.93 | 846.69 | -2.9% |  |
| sg13g2_dllrq_1 !D&!GATE_N&RESET_B&!Q | 888.23 | 913.97 | -2.8% |  |
| sg13g2_dllrq_1 !D&GATE_N&!RESET_B&!Q | 769.69 | 794.41 | -3.1% |  |
| sg13g2_dllrq_1 !D&GATE_N&RESET_B&!Q | 835.99 | 861.67 | -3.0% |  |
| sg13g2_dllrq_1 !D&GATE_N&RESET_B&Q | 793.50 | 861.67 | -7.9% |  |
| sg13g2_dllrq_1 D&!GATE_N&!RESET_B&!Q | 716.76 | 746.34 | -4.0% |  |
| sg13g2_dllrq_1 D&!GATE_N&RESET_B&Q | 842.43 | 872.14 | -3.4% |  |
| sg13g2_dllrq_1 D&GATE_N&!RESET_B&!Q | 803.66 | 829.55 | -3.1% |  |
| sg13g2_dllrq_1 D&GATE_N&RESET_B&!Q | 869.96 | 896.81 | -3.0% |  |
| sg13g2_dllrq_1 D&GATE_N&RESET_B&Q | 802.94 | 896.81 | -10.5% |  |
| sg13g2_sdfbbp_1 !CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 1302.65 | 1367.12 | -4.7% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N | 1448.00 | 1508.44 | -4.0% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 1584.81 | 1644.27 | -3.6% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 1631.75 | 1692.02 | -3.6% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 1567.20 | 1629.26 | -3.8% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 1614.15 | 1677.00 | -3.7% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 1610.51 | 1676.18 | -3.9% |  |
| sg13g2_sdfbbp_1 !CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 1635.40 | 1699.81 | -3.8% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 1655.07 | 1715.68 | -3.5% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 1679.95 | 1739.31 | -3.4% |  |
| sg13g2_sdfbbp_1 !CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 1655.74 | 1738.76 | -4.8% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 1603.00 | 1665.91 | -3.8% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 1691.09 | 1665.88 | +1.5% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N | 1585.39 | 1650.90 | -4.0% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N | 1673.48 | 1741.91 | -3.9% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N | 1640.64 | 1712.85 | -4.2% |  |
| sg13g2_sdfbbp_1 CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N | 1680.65 | 1748.82 | -3.9% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N | 1685.20 | 1752.34 | -3.8% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N | 1725.21 | 1752.33 | -1.5% |  |
| sg13g2_sdfbbp_1 CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N | 1685.86 | 1787.78 | -5.7% |  |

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
       5% .. 10  % | ## 2
      10% .. 20  % | # 1
      20% .. 40  % |  0
      40% .. 80  % |  0
      80% ..      |  0

Plot: build/reports/kit_leakage_ff_1p32V_m40C.png

## kit-capacitance: PASS

median error 12.1% over 20 pins against the typical tables, bound 25%; 12.3% against sg13g2_stdcell_fast_1p32V_m40C, reported

| pin | ours (fF) | kit, typical (fF) | error | post-ramp (fF) | full swing (fF) | full swing / ours | kit, sg13g2_stdcell_fast_1p32V_m40C (fF) | error |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK | 3.074 | 2.796 | +9.9% | 0.862 | 3.935 | 1.280 | 3.020 | +1.8% |
| sg13g2_dfrbp_1 D | 1.258 | 1.550 | -18.8% | 0.298 | 1.556 | 1.237 | 1.652 | -23.9% |
| sg13g2_dfrbp_1 RESET_B | 4.115 | 5.133 | -19.8% | 0.255 | 4.370 | 1.062 | 5.519 | -25.4% |
| sg13g2_dfrbp_2 CLK | 3.073 | 2.806 | +9.5% | 0.862 | 3.935 | 1.281 | 3.029 | +1.5% |
| sg13g2_dfrbp_2 D | 1.258 | 1.553 | -19.0% | 0.298 | 1.556 | 1.237 | 1.655 | -24.0% |
| sg13g2_dfrbp_2 RESET_B | 4.115 | 5.184 | -20.6% | 0.255 | 4.370 | 1.062 | 5.570 | -26.1% |
| sg13g2_dfrbpq_1 CLK | 3.075 | 2.770 | +11.0% | 0.860 | 3.935 | 1.280 | 2.993 | +2.7% |
| sg13g2_dfrbpq_1 D | 1.258 | 1.420 | -11.4% | 0.298 | 1.556 | 1.237 | 1.510 | -16.7% |
| sg13g2_dfrbpq_1 RESET_B | 4.115 | 5.087 | -19.1% | 0.255 | 4.370 | 1.062 | 5.457 | -24.6% |
| sg13g2_dlhq_1 D | 2.363 | 2.283 | +3.5% | 0.568 | 2.931 | 1.240 | 2.467 | -4.2% |
| sg13g2_dlhq_1 GATE | 2.678 | 2.283 | +17.3% | 0.702 | 3.380 | 1.262 | 2.476 | +8.2% |
| sg13g2_dllrq_1 D | 2.375 | 2.039 | +16.5% | 0.555 | 2.929 | 1.234 | 2.216 | +7.2% |
| sg13g2_dllrq_1 GATE_N | 2.695 | 2.171 | +24.1% | 0.682 | 3.377 | 1.253 | 2.355 | +14.5% |
| sg13g2_dllrq_1 RESET_B | 2.793 | 2.985 | -6.4% | 0.041 | 2.834 | 1.015 | 3.247 | -14.0% |
| sg13g2_sdfbbp_1 CLK | 3.085 | 3.021 | +2.1% | 0.849 | 3.934 | 1.275 | 3.249 | -5.1% |
| sg13g2_sdfbbp_1 D | 1.395 | 1.978 | -29.5% | 0.386 | 1.781 | 1.277 | 2.100 | -33.6% |
| sg13g2_sdfbbp_1 RESET_B | 1.715 | 1.739 | -1.4% | 0.529 | 2.244 | 1.308 | 1.871 | -8.3% |
| sg13g2_sdfbbp_1 SCD | 1.723 | 1.977 | -12.8% | 0.170 | 1.893 | 1.099 | 2.145 | -19.7% |
| sg13g2_sdfbbp_1 SCE | 3.397 | 3.542 | -4.1% | 0.406 | 3.803 | 1.120 | 3.787 | -10.3% |
| sg13g2_sdfbbp_1 SET_B | 5.037 | 5.246 | -4.0% | 0.221 | 5.258 | 1.044 | 5.632 | -10.6% |

Ours is the charge over the input ramp alone at the first slew, over VDD (mean of rise and fall, over the side states). The post-ramp charge flows after the ramp while the first inner stage switches; the full swing counts both, the figure signoff's arcs item reads as pin capacitance. Median error of the full swing against the typical tables: 15.3%.
Below the typical tables by both figures: sg13g2_dfrbp_1 RESET_B -19.8% (full swing -14.9%); sg13g2_dfrbp_2 RESET_B -20.6% (full swing -15.7%); sg13g2_dfrbpq_1 RESET_B -19.1% (full swing -14.1%); sg13g2_dllrq_1 RESET_B -6.4% (full swing -5.0%); sg13g2_sdfbbp_1 D -29.5% (full swing -10.0%); sg13g2_sdfbbp_1 SCD -12.8% (full swing -4.2%). No definition is tuned for these pins.

## unseen-points: PASS

420 figures at 210 unseen points of 35 tables, bound 5% or 2 ps; worst 0.80 of the bound (sg13g2_sdfbbp_1 SET_B fall to Q_N fall, first load interval, last slew interval (1.885 ns, 0.0038 pF) transition); 48 widths at unseen slews of 16 pulse-width tables; worst 0.58 of the bound (sg13g2_sdfbbp_1 CLK low pulse, second interval (0.07507 ns))

| table | slowest side states at the points | worst point | ngspice (ps) | table (ps) | error | share of the bound | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK rise to Q rise | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 25.02 | 25.96 | +3.76% | 0.47 | pass |
| sg13g2_dfrbp_1 CLK rise to Q fall | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 135.82 | 133.40 | -1.79% | 0.36 | pass |
| sg13g2_dfrbp_1 CLK rise to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 117.37 | 113.67 | -3.15% | 0.63 | pass |
| sg13g2_dfrbp_1 CLK rise to Q_N fall | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 35.63 | 34.77 | -2.41% | 0.43 | pass |
| sg13g2_dfrbp_1 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 477.72 | 471.48 | -1.31% | 0.26 | pass |
| sg13g2_dfrbp_1 RESET_B fall to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.0038 pF) transition | 33.88 | 33.01 | -2.55% | 0.43 | pass |
| sg13g2_dfrbp_2 CLK rise to Q rise | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, first slew interval (0.0576 ns, 0.01245 pF) delay | 176.63 | 173.27 | -1.90% | 0.38 | pass |
| sg13g2_dfrbp_2 CLK rise to Q fall | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.01245 pF) delay | 157.85 | 154.56 | -2.09% | 0.42 | pass |
| sg13g2_dfrbp_2 CLK rise to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.01245 pF) delay | 121.30 | 116.85 | -3.67% | 0.73 | pass |
| sg13g2_dfrbp_2 CLK rise to Q_N fall | `!CLK&D&RESET_B&!Q&Q_N` | first load interval, first slew interval (0.0576 ns, 0.006725 pF) delay | 124.50 | 121.50 | -2.42% | 0.48 | pass |
| sg13g2_dfrbp_2 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, middle slew interval (0.4851 ns, 0.01245 pF) delay | 325.41 | 320.67 | -1.46% | 0.29 | pass |
| sg13g2_dfrbp_2 RESET_B fall to Q_N rise | `!CLK&!D&RESET_B&Q&!Q_N`, `!CLK&D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.006725 pF) transition | 35.05 | 34.02 | -2.95% | 0.52 | pass |
| sg13g2_dfrbpq_1 CLK rise to Q rise | `!CLK&D&RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 24.52 | 25.33 | +3.30% | 0.40 | pass |
| sg13g2_dfrbpq_1 CLK rise to Q fall | `!CLK&!D&RESET_B&Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 122.68 | 120.30 | -1.94% | 0.39 | pass |
| sg13g2_dfrbpq_1 RESET_B fall to Q fall | `!CLK&!D&RESET_B&Q`, `!CLK&D&RESET_B&Q`, `CLK&!D&RESET_B&Q`, `CLK&D&RESET_B&Q` | first load interval, middle slew interval (0.4851 ns, 0.0066 pF) delay | 287.29 | 283.48 | -1.33% | 0.27 | pass |
| sg13g2_dlhq_1 GATE rise to Q rise | `D&!GATE&!Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 121.02 | 118.51 | -2.07% | 0.41 | pass |
| sg13g2_dlhq_1 GATE rise to Q fall | `!D&!GATE&Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 127.36 | 124.20 | -2.48% | 0.50 | pass |
| sg13g2_dlhq_1 D rise to Q rise | `!D&GATE&!Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 137.12 | 134.37 | -2.01% | 0.40 | pass |
| sg13g2_dlhq_1 D fall to Q fall | `D&GATE&Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 124.50 | 121.45 | -2.45% | 0.49 | pass |
| sg13g2_dllrq_1 GATE_N fall to Q rise | `D&GATE_N&RESET_B&!Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 159.75 | 156.55 | -2.01% | 0.40 | pass |
| sg13g2_dllrq_1 GATE_N fall to Q fall | `!D&GATE_N&RESET_B&Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 127.19 | 124.76 | -1.92% | 0.38 | pass |
| sg13g2_dllrq_1 D rise to Q rise | `!D&!GATE_N&RESET_B&!Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 149.00 | 145.55 | -2.32% | 0.46 | pass |
| sg13g2_dllrq_1 D fall to Q fall | `D&!GATE_N&RESET_B&Q` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 132.94 | 129.66 | -2.47% | 0.49 | pass |
| sg13g2_dllrq_1 RESET_B fall to Q fall | `!D&GATE_N&RESET_B&Q`, `D&!GATE_N&RESET_B&Q`, `D&GATE_N&RESET_B&Q` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 54.33 | 52.66 | -3.08% | 0.62 | pass |
| sg13g2_dllrq_1 RESET_B rise to Q rise | `D&!GATE_N&!RESET_B&!Q` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 53.79 | 52.34 | -2.71% | 0.54 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q rise | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | first load interval, middle slew interval (0.4851 ns, 0.0066 pF) transition | 24.88 | 25.66 | +3.13% | 0.39 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q fall | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 183.61 | 181.28 | -1.26% | 0.25 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q_N rise | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) delay | 160.17 | 156.64 | -2.20% | 0.44 | pass |
| sg13g2_sdfbbp_1 CLK rise to Q_N fall | `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | first load interval, first slew interval (0.0576 ns, 0.0066 pF) transition | 33.61 | 32.43 | -3.52% | 0.59 | pass |
| sg13g2_sdfbbp_1 RESET_B fall to Q fall | `!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 357.67 | 352.18 | -1.54% | 0.31 | pass |
| sg13g2_sdfbbp_1 RESET_B fall to Q_N rise | `!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N`, `CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) transition | 40.27 | 38.81 | -3.62% | 0.72 | pass |
| sg13g2_sdfbbp_1 SET_B fall to Q rise | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 329.34 | 322.59 | -2.05% | 0.41 | pass |
| sg13g2_sdfbbp_1 SET_B fall to Q_N fall | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N`, `!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N`, `CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N`, `CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 60.50 | 58.10 | -3.98% | 0.80 | pass |
| sg13g2_sdfbbp_1 SET_B rise to Q fall | `!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0066 pF) delay | 366.49 | 359.43 | -1.93% | 0.39 | pass |
| sg13g2_sdfbbp_1 SET_B rise to Q_N rise | `!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N`, `CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N` | first load interval, last slew interval (1.885 ns, 0.0038 pF) transition | 66.43 | 64.28 | -3.24% | 0.65 | pass |

| pulse-width table | widest side state at the points | worst point | ngspice (ps) | table (ps) | error | share of the bound | |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK high pulse | `!CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 346.26 | 341.72 | -1.31% | 0.26 | pass |
| sg13g2_dfrbp_1 CLK low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 259.52 | 255.13 | -1.69% | 0.34 | pass |
| sg13g2_dfrbp_1 RESET_B low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&Q&!Q_N` | last interval (1.885 ns) | 472.16 | 465.97 | -1.31% | 0.26 | pass |
| sg13g2_dfrbp_2 CLK high pulse | `!CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 353.27 | 348.90 | -1.23% | 0.25 | pass |
| sg13g2_dfrbp_2 CLK low pulse | `CLK&!D&RESET_B&Q&!Q_N`, `CLK&D&RESET_B&!Q&Q_N` | last interval (1.885 ns) | 259.96 | 255.57 | -1.69% | 0.34 | pass |
| sg13g2_dfrbp_2 RESET_B low pulse | `CLK&!D&RESET_B&Q&!Q_N` | second interval (0.0681 ns) | 106.87 | 105.55 | -1.23% | 0.25 | pass |
| sg13g2_dfrbpq_1 CLK high pulse | `!CLK&D&RESET_B&!Q` | last interval (1.885 ns) | 327.82 | 323.27 | -1.39% | 0.28 | pass |
| sg13g2_dfrbpq_1 CLK low pulse | `CLK&!D&RESET_B&Q`, `CLK&D&RESET_B&!Q` | last interval (1.885 ns) | 259.40 | 254.63 | -1.84% | 0.37 | pass |
| sg13g2_dfrbpq_1 RESET_B low pulse | `CLK&!D&RESET_B&Q` | last interval (1.885 ns) | 467.55 | 461.78 | -1.23% | 0.25 | pass |
| sg13g2_dlhq_1 GATE high pulse | `D&!GATE&!Q` | last interval (1.885 ns) | 216.42 | 212.11 | -1.99% | 0.40 | pass |
| sg13g2_dllrq_1 GATE_N low pulse | `!D&GATE_N&RESET_B&Q`, `D&GATE_N&RESET_B&!Q` | second interval (0.0632 ns) | 77.93 | 76.49 | -1.84% | 0.37 | pass |
| sg13g2_dllrq_1 RESET_B low pulse | `!D&GATE_N&RESET_B&Q` | second interval (0.0587 ns) | 77.60 | 75.71 | -2.44% | 0.49 | pass |
| sg13g2_sdfbbp_1 CLK high pulse | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N` | last interval (1.885 ns) | 331.00 | 326.66 | -1.31% | 0.26 | pass |
| sg13g2_sdfbbp_1 CLK low pulse | `CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`, `CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N` | second interval (0.07507 ns) | 87.49 | 90.02 | +2.89% | 0.58 | pass |
| sg13g2_sdfbbp_1 RESET_B low pulse | `!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N` | last interval (1.885 ns) | 340.59 | 335.60 | -1.46% | 0.29 | pass |
| sg13g2_sdfbbp_1 SET_B low pulse | `!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N` | second interval (0.06464 ns) | 94.09 | 92.36 | -1.84% | 0.37 | pass |

## timed-path: PASS

arrival at q_lat: OpenSTA 395.40 ps, ngspice 398.74 ps, error -0.84%, bound 10%

Path at ff_1p32V_m40C: clk rising, q_ff[0]_reg (sg13g2_dfrbpq_1) CLK to Q, q_lat_reg (sg13g2_dlhq_1) D to Q, q_lat rising. Latch enable en held at 1.
Clock slew 0.1500 ns (20-80%); loads: q_ff[0] 0.02 pF, q_ff[1] 0.02 pF, q_ff[2] 0.02 pF, q_lat 0.05 pF, q_latn 0.02 pF.

| stage | input slew (ns) | load (pF) | OpenSTA delay (ns) | OpenSTA slew (ns) | ngspice delay (ns) | ngspice slew (ns) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 CLK to Q | 0.1500 | 0.022950 | 0.1809 | 0.0647 | 0.1803 | 0.0654 |
| sg13g2_dlhq_1 D to Q | 0.0647 | 0.050000 | 0.2145 | 0.1336 | 0.2184 | 0.1336 |

Arrival at q_lat: OpenSTA 0.3954 ns, ngspice 0.3987 ns; error -0.84% (bound 10%): pass.

## Pulse widths against the kit's tables

Each written pulse-width table at its own slews against the corner's shipped table of the same pin and pulse, interpolated there as OpenSTA does. The kit's definition is not published, and this comparison decides nothing.

| pulse | median of \|ours - kit\| / max(\|kit\|, 2 ps) | worst slew | ours (ps) | kit (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK high pulse | 66.2% | 2.507 ns | 392.11 | 4138.18 |
| sg13g2_dfrbp_1 CLK low pulse | 69.5% | 2.507 ns | 277.74 | 4138.18 |
| sg13g2_dfrbp_1 RESET_B low pulse | 56.2% | 2.507 ns | 539.01 | 4138.18 |
| sg13g2_dfrbp_2 CLK high pulse | 65.8% | 2.507 ns | 399.99 | 4138.18 |
| sg13g2_dfrbp_2 CLK low pulse | 69.5% | 2.507 ns | 278.10 | 4138.18 |
| sg13g2_dfrbp_2 RESET_B low pulse | 55.9% | 2.507 ns | 542.21 | 4138.18 |
| sg13g2_dfrbpq_1 CLK high pulse | 67.7% | 2.507 ns | 370.03 | 4138.18 |
| sg13g2_dfrbpq_1 CLK low pulse | 69.6% | 2.507 ns | 277.08 | 4138.18 |
| sg13g2_dfrbpq_1 RESET_B low pulse | 56.6% | 2.507 ns | 534.31 | 4138.18 |
| sg13g2_dlhq_1 GATE high pulse | 72.0% | 2.507 ns | 224.14 | 4138.18 |
| sg13g2_dllrq_1 GATE_N low pulse | 68.5% | 2.507 ns | 359.72 | 4138.18 |
| sg13g2_dllrq_1 RESET_B low pulse | 69.6% | 2.507 ns | 285.50 | 4138.18 |
| sg13g2_sdfbbp_1 CLK high pulse | 67.7% | 2.507 ns | 374.74 | 4138.18 |
| sg13g2_sdfbbp_1 CLK low pulse | 69.7% | 2.507 ns | 275.37 | 4138.18 |
| sg13g2_sdfbbp_1 RESET_B low pulse | 63.0% | 2.507 ns | 371.08 | 4138.18 |
| sg13g2_sdfbbp_1 SET_B low pulse | 61.6% | 2.507 ns | 346.51 | 4138.18 |

Median over every slew of every table: 67.7%.

## PSP gate current as read from the model files of mos_ff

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

# inputleaksheet vary, corner tt_1p20V_25C

Written by `inputleaksheet vary --samples 100 --seed 7` at commit 4321c09b7e83; generated, do not edit. Cells: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1. Samples: 100 (seed 7, VDD ~ N(1.2 V, 10%), then the oxide multiplier ~ N(1, 10%) for each sample). Sweeps: oxide multiplier 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3 at 1.2 V, VDD 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5 V at the nominal oxide. CPU in ngspice: 115 sample decks 2343.7 s.

## The oxide parameters

The kit's multipliers `sg13g2_lv_nmos_toxo`, `sg13g2_lv_nmos_toxovo`, `sg13g2_lv_pmos_toxo`, `sg13g2_lv_pmos_toxovo` are set by `.param` after the `.lib` line, all four to the draw's multiple of the section's value 1, 1, 1, 1. The cards write:

| card and parameter | as written |
|---|---|
| sg13_lv_nmos (sg13g2_lv_nmos_psp) toxo | `2.2404e-09*sg13g2_lv_nmos_toxo` |
| sg13_lv_pmos (sg13g2_lv_pmos_psp) toxo | `1.9704e-09*sg13g2_lv_pmos_toxo` |
| sg13_lv_nmos (sg13g2_lv_nmos_psp) toxovo | `2.2404e-09*sg13g2_lv_nmos_toxovo` |
| sg13_lv_pmos (sg13g2_lv_pmos_psp) toxovo | `1.9704e-09*sg13g2_lv_pmos_toxovo` |

T of the oxide fits is the NMOS card's toxo, 2.24 nm, times the multiplier. C_tun = |I_max - I_min| / VDD x t_r at the point's VDD, t_r 31 ps (the first slew's ramp).

## Fits over the sweeps

lmfit on relative residuals. A form misses where its worst residual exceeds 5% of the value.

| figure | form | alpha | beta | R^2 | worst residual | |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK C_tun | alpha / T^2 exp(-beta T) | 3.48e-25 | 1.421e+10 | 0.99963 | 3.28% |  |
| sg13g2_dfrbp_1 CLK I_tun | alpha / T^2 exp(-beta T) | 6.78e-15 | 1.421e+10 | 0.99970 | 3% |  |
| sg13g2_dfrbp_1 D C_tun | alpha / T^2 exp(-beta T) | 1.842e-25 | 1.434e+10 | 0.99959 | 4.07% |  |
| sg13g2_dfrbp_1 D I_tun | alpha / T^2 exp(-beta T) | 2.152e-15 | 1.421e+10 | 0.99962 | 3.79% |  |
| sg13g2_dfrbp_1 RESET_B C_tun | alpha / T^2 exp(-beta T) | 5.653e-25 | 1.436e+10 | 0.99973 | 3.03% |  |
| sg13g2_dfrbp_1 RESET_B I_tun | alpha / T^2 exp(-beta T) | 1.907e-14 | 1.458e+10 | 0.99999 | 0.647% |  |
| sg13g2_dfrbp_1 mean leakage | alpha / T^2 exp(-beta T) | 5.591e-20 | 7.344e+09 | -0.10543 | 96.8% | misses |
| sg13g2_dfrbp_2 CLK C_tun | alpha / T^2 exp(-beta T) | 3.48e-25 | 1.421e+10 | 0.99963 | 3.28% |  |
| sg13g2_dfrbp_2 CLK I_tun | alpha / T^2 exp(-beta T) | 6.78e-15 | 1.421e+10 | 0.99970 | 3% |  |
| sg13g2_dfrbp_2 D C_tun | alpha / T^2 exp(-beta T) | 1.842e-25 | 1.434e+10 | 0.99959 | 4.07% |  |
| sg13g2_dfrbp_2 D I_tun | alpha / T^2 exp(-beta T) | 2.152e-15 | 1.421e+10 | 0.99962 | 3.79% |  |
| sg13g2_dfrbp_2 RESET_B C_tun | alpha / T^2 exp(-beta T) | 5.653e-25 | 1.436e+10 | 0.99973 | 3.03% |  |
| sg13g2_dfrbp_2 RESET_B I_tun | alpha / T^2 exp(-beta T) | 1.907e-14 | 1.458e+10 | 0.99999 | 0.647% |  |
| sg13g2_dfrbp_2 mean leakage | alpha / T^2 exp(-beta T) | 6.296e-20 | 7.31e+09 | -0.10516 | 96.8% | misses |
| sg13g2_dfrbpq_1 CLK C_tun | alpha / T^2 exp(-beta T) | 3.48e-25 | 1.421e+10 | 0.99963 | 3.28% |  |
| sg13g2_dfrbpq_1 CLK I_tun | alpha / T^2 exp(-beta T) | 6.78e-15 | 1.421e+10 | 0.99970 | 3% |  |
| sg13g2_dfrbpq_1 D C_tun | alpha / T^2 exp(-beta T) | 1.842e-25 | 1.434e+10 | 0.99959 | 4.07% |  |
| sg13g2_dfrbpq_1 D I_tun | alpha / T^2 exp(-beta T) | 2.152e-15 | 1.421e+10 | 0.99962 | 3.79% |  |
| sg13g2_dfrbpq_1 RESET_B C_tun | alpha / T^2 exp(-beta T) | 5.653e-25 | 1.436e+10 | 0.99973 | 3.03% |  |
| sg13g2_dfrbpq_1 RESET_B I_tun | alpha / T^2 exp(-beta T) | 1.905e-14 | 1.458e+10 | 0.99999 | 0.658% |  |
| sg13g2_dfrbpq_1 mean leakage | alpha / T^2 exp(-beta T) | 5.291e-20 | 7.367e+09 | -0.10600 | 96.9% | misses |
| sg13g2_dlhq_1 D C_tun | alpha / T^2 exp(-beta T) | 2.349e-25 | 1.419e+10 | 0.99956 | 3.34% |  |
| sg13g2_dlhq_1 D I_tun | alpha / T^2 exp(-beta T) | 4.566e-15 | 1.419e+10 | 0.99960 | 3.21% |  |
| sg13g2_dlhq_1 GATE C_tun | alpha / T^2 exp(-beta T) | 3.808e-25 | 1.431e+10 | 0.99968 | 3.56% |  |
| sg13g2_dlhq_1 GATE I_tun | alpha / T^2 exp(-beta T) | 4.271e-15 | 1.41e+10 | 0.99977 | 2.49% |  |
| sg13g2_dlhq_1 mean leakage | alpha / T^2 exp(-beta T) | 3.458e-20 | 7.316e+09 | -0.10528 | 96.8% | misses |
| sg13g2_dllrq_1 D C_tun | alpha / T^2 exp(-beta T) | 2.349e-25 | 1.419e+10 | 0.99956 | 3.35% |  |
| sg13g2_dllrq_1 D I_tun | alpha / T^2 exp(-beta T) | 4.577e-15 | 1.419e+10 | 0.99962 | 3.08% |  |
| sg13g2_dllrq_1 GATE_N C_tun | alpha / T^2 exp(-beta T) | 3.808e-25 | 1.431e+10 | 0.99968 | 3.56% |  |
| sg13g2_dllrq_1 GATE_N I_tun | alpha / T^2 exp(-beta T) | 9.937e-15 | 1.442e+10 | 0.99985 | 3.45% |  |
| sg13g2_dllrq_1 RESET_B C_tun | alpha / T^2 exp(-beta T) | 3.559e-25 | 1.425e+10 | 0.99961 | 3.97% |  |
| sg13g2_dllrq_1 RESET_B I_tun | alpha / T^2 exp(-beta T) | 9.466e-15 | 1.439e+10 | 0.99976 | 4.01% |  |
| sg13g2_dllrq_1 mean leakage | alpha / T^2 exp(-beta T) | 4.575e-20 | 7.405e+09 | -0.10525 | 96.8% | misses |
| sg13g2_sdfbbp_1 CLK C_tun | alpha / T^2 exp(-beta T) | 3.481e-25 | 1.421e+10 | 0.99963 | 3.28% |  |
| sg13g2_sdfbbp_1 CLK I_tun | alpha / T^2 exp(-beta T) | 6.77e-15 | 1.421e+10 | 0.99968 | 3.09% |  |
| sg13g2_sdfbbp_1 D C_tun | alpha / T^2 exp(-beta T) | 1.592e-25 | 1.417e+10 | 0.99954 | 3.44% |  |
| sg13g2_sdfbbp_1 D I_tun | alpha / T^2 exp(-beta T) | 2.313e-15 | 1.417e+10 | 0.99965 | 3.27% |  |
| sg13g2_sdfbbp_1 RESET_B C_tun | alpha / T^2 exp(-beta T) | 1.595e-25 | 1.417e+10 | 0.99947 | 3.5% |  |
| sg13g2_sdfbbp_1 RESET_B I_tun | alpha / T^2 exp(-beta T) | 4.08e-15 | 1.43e+10 | 0.99953 | 3.82% |  |
| sg13g2_sdfbbp_1 SCD C_tun | alpha / T^2 exp(-beta T) | 1.645e-25 | 1.42e+10 | 0.99970 | 2.81% |  |
| sg13g2_sdfbbp_1 SCD I_tun | alpha / T^2 exp(-beta T) | 3.188e-15 | 1.42e+10 | 0.99966 | 2.99% |  |
| sg13g2_sdfbbp_1 SCE C_tun | alpha / T^2 exp(-beta T) | 3.238e-25 | 1.418e+10 | 0.99959 | 3.19% |  |
| sg13g2_sdfbbp_1 SCE I_tun | alpha / T^2 exp(-beta T) | 4.442e-15 | 1.409e+10 | 0.99964 | 2.94% |  |
| sg13g2_sdfbbp_1 SET_B C_tun | alpha / T^2 exp(-beta T) | 5.913e-25 | 1.422e+10 | 0.99965 | 3.44% |  |
| sg13g2_sdfbbp_1 SET_B I_tun | alpha / T^2 exp(-beta T) | 1.554e-14 | 1.436e+10 | 0.99976 | 3.66% |  |
| sg13g2_sdfbbp_1 mean leakage | alpha / T^2 exp(-beta T) | 9.269e-20 | 7.427e+09 | -0.10319 | 96.7% | misses |
| sg13g2_dfrbp_1 CLK C_tun | alpha V exp(-beta / V) | 1.174e-20 | 3.044 | 0.95062 | 17.3% | misses |
| sg13g2_dfrbp_1 CLK I_tun | alpha V exp(-beta / V) | 5.654e-10 | 4.126 | 0.94238 | 20% | misses |
| sg13g2_dfrbp_1 D C_tun | alpha V exp(-beta / V) | 6.405e-21 | 3.431 | 0.94640 | 18.5% | misses |
| sg13g2_dfrbp_1 D I_tun | alpha V exp(-beta / V) | 1.921e-10 | 4.223 | 0.94156 | 20.2% | misses |
| sg13g2_dfrbp_1 RESET_B C_tun | alpha V exp(-beta / V) | 1.929e-20 | 3.465 | 0.94592 | 18.6% | misses |
| sg13g2_dfrbp_1 RESET_B I_tun | alpha V exp(-beta / V) | 1.555e-09 | 5.085 | 0.93628 | 22.5% | misses |
| sg13g2_dfrbp_1 mean leakage | alpha V exp(-beta / V) | 4.529e-09 | 2.661 | 0.89472 | 24.9% | misses |
| sg13g2_dfrbp_2 CLK C_tun | alpha V exp(-beta / V) | 1.174e-20 | 3.044 | 0.95062 | 17.3% | misses |
| sg13g2_dfrbp_2 CLK I_tun | alpha V exp(-beta / V) | 5.654e-10 | 4.126 | 0.94238 | 20% | misses |
| sg13g2_dfrbp_2 D C_tun | alpha V exp(-beta / V) | 6.405e-21 | 3.431 | 0.94640 | 18.5% | misses |
| sg13g2_dfrbp_2 D I_tun | alpha V exp(-beta / V) | 1.921e-10 | 4.223 | 0.94156 | 20.2% | misses |
| sg13g2_dfrbp_2 RESET_B C_tun | alpha V exp(-beta / V) | 1.929e-20 | 3.465 | 0.94592 | 18.6% | misses |
| sg13g2_dfrbp_2 RESET_B I_tun | alpha V exp(-beta / V) | 1.555e-09 | 5.085 | 0.93628 | 22.5% | misses |
| sg13g2_dfrbp_2 mean leakage | alpha V exp(-beta / V) | 5.346e-09 | 2.628 | 0.89652 | 24.6% | misses |
| sg13g2_dfrbpq_1 CLK C_tun | alpha V exp(-beta / V) | 1.174e-20 | 3.044 | 0.95062 | 17.3% | misses |
| sg13g2_dfrbpq_1 CLK I_tun | alpha V exp(-beta / V) | 5.654e-10 | 4.126 | 0.94238 | 20% | misses |
| sg13g2_dfrbpq_1 D C_tun | alpha V exp(-beta / V) | 6.405e-21 | 3.431 | 0.94640 | 18.5% | misses |
| sg13g2_dfrbpq_1 D I_tun | alpha V exp(-beta / V) | 1.921e-10 | 4.223 | 0.94156 | 20.2% | misses |
| sg13g2_dfrbpq_1 RESET_B C_tun | alpha V exp(-beta / V) | 1.929e-20 | 3.465 | 0.94592 | 18.6% | misses |
| sg13g2_dfrbpq_1 RESET_B I_tun | alpha V exp(-beta / V) | 1.555e-09 | 5.085 | 0.93628 | 22.5% | misses |
| sg13g2_dfrbpq_1 mean leakage | alpha V exp(-beta / V) | 4.17e-09 | 2.689 | 0.89144 | 25.3% | misses |
| sg13g2_dlhq_1 D C_tun | alpha V exp(-beta / V) | 8.097e-21 | 3.025 | 0.95037 | 17.3% | misses |
| sg13g2_dlhq_1 D I_tun | alpha V exp(-beta / V) | 3.9e-10 | 4.107 | 0.94219 | 20% | misses |
| sg13g2_dlhq_1 GATE C_tun | alpha V exp(-beta / V) | 1.266e-20 | 3.296 | 0.94875 | 17.9% | misses |
| sg13g2_dlhq_1 GATE I_tun | alpha V exp(-beta / V) | 3.765e-10 | 3.896 | 0.94876 | 18.6% | misses |
| sg13g2_dlhq_1 mean leakage | alpha V exp(-beta / V) | 2.862e-09 | 2.616 | 0.89854 | 24.3% | misses |
| sg13g2_dllrq_1 D C_tun | alpha V exp(-beta / V) | 8.097e-21 | 3.025 | 0.95037 | 17.3% | misses |
| sg13g2_dllrq_1 D I_tun | alpha V exp(-beta / V) | 3.9e-10 | 4.107 | 0.94219 | 20% | misses |
| sg13g2_dllrq_1 GATE_N C_tun | alpha V exp(-beta / V) | 1.266e-20 | 3.296 | 0.94875 | 17.9% | misses |
| sg13g2_dllrq_1 GATE_N I_tun | alpha V exp(-beta / V) | 8.007e-10 | 4.653 | 0.93738 | 21.4% | misses |
| sg13g2_dllrq_1 RESET_B C_tun | alpha V exp(-beta / V) | 1.204e-20 | 3.152 | 0.94940 | 17.7% | misses |
| sg13g2_dllrq_1 RESET_B I_tun | alpha V exp(-beta / V) | 7.832e-10 | 4.585 | 0.93858 | 21% | misses |
| sg13g2_dllrq_1 mean leakage | alpha V exp(-beta / V) | 3.361e-09 | 2.707 | 0.89283 | 25.2% | misses |
| sg13g2_sdfbbp_1 CLK C_tun | alpha V exp(-beta / V) | 1.174e-20 | 3.044 | 0.95062 | 17.3% | misses |
| sg13g2_sdfbbp_1 CLK I_tun | alpha V exp(-beta / V) | 5.654e-10 | 4.126 | 0.94238 | 20% | misses |
| sg13g2_sdfbbp_1 D C_tun | alpha V exp(-beta / V) | 5.612e-21 | 3.003 | 0.94968 | 17.4% | misses |
| sg13g2_sdfbbp_1 D I_tun | alpha V exp(-beta / V) | 2.024e-10 | 4.083 | 0.94150 | 20.1% | misses |
| sg13g2_sdfbbp_1 RESET_B C_tun | alpha V exp(-beta / V) | 5.628e-21 | 3.007 | 0.94983 | 17.4% | misses |
| sg13g2_sdfbbp_1 RESET_B I_tun | alpha V exp(-beta / V) | 3.443e-10 | 4.373 | 0.93632 | 21.2% | misses |
| sg13g2_sdfbbp_1 SCD C_tun | alpha V exp(-beta / V) | 5.693e-21 | 3.044 | 0.94981 | 17.4% | misses |
| sg13g2_sdfbbp_1 SCD I_tun | alpha V exp(-beta / V) | 2.799e-10 | 4.17 | 0.94207 | 20.1% | misses |
| sg13g2_sdfbbp_1 SCE C_tun | alpha V exp(-beta / V) | 1.134e-20 | 3.021 | 0.95000 | 17.4% | misses |
| sg13g2_sdfbbp_1 SCE I_tun | alpha V exp(-beta / V) | 4.039e-10 | 3.914 | 0.94664 | 19% | misses |
| sg13g2_sdfbbp_1 SET_B C_tun | alpha V exp(-beta / V) | 2.008e-20 | 3.1 | 0.94964 | 17.5% | misses |
| sg13g2_sdfbbp_1 SET_B I_tun | alpha V exp(-beta / V) | 1.282e-09 | 4.512 | 0.93803 | 21% | misses |
| sg13g2_sdfbbp_1 mean leakage | alpha V exp(-beta / V) | 6.45e-09 | 2.706 | 0.89728 | 24.6% | misses |

52 of 92 fits miss.
- sg13g2_dfrbp_1 mean leakage, oxide form: residuals -97%, -85%, -32%, +51%, -40%, -85%, -97%
- sg13g2_dfrbp_2 mean leakage, oxide form: residuals -97%, -85%, -31%, +51%, -40%, -85%, -97%
- sg13g2_dfrbpq_1 mean leakage, oxide form: residuals -97%, -85%, -32%, +51%, -40%, -86%, -97%
- sg13g2_dlhq_1 mean leakage, oxide form: residuals -97%, -85%, -32%, +51%, -40%, -85%, -97%
- sg13g2_dllrq_1 mean leakage, oxide form: residuals -97%, -85%, -33%, +51%, -39%, -85%, -97%
- sg13g2_sdfbbp_1 mean leakage, oxide form: residuals -97%, -85%, -34%, +51%, -38%, -85%, -97%
- sg13g2_dfrbp_1 CLK C_tun, vdd form: residuals -16%, -0.11%, +9.3%, +12%, +8.8%, +1.9%, -7.3%, -17%
- sg13g2_dfrbp_1 CLK I_tun, vdd form: residuals -19%, -0.39%, +11%, +14%, +9.9%, +1.8%, -8.7%, -20%
- sg13g2_dfrbp_1 D C_tun, vdd form: residuals -18%, -0.11%, +10%, +13%, +9.3%, +1.7%, -8.1%, -19%
- sg13g2_dfrbp_1 D I_tun, vdd form: residuals -20%, -0.36%, +11%, +14%, +10%, +1.8%, -8.8%, -20%
- sg13g2_dfrbp_1 RESET_B C_tun, vdd form: residuals -18%, -0.12%, +10%, +13%, +9.3%, +1.7%, -8.1%, -19%
- sg13g2_dfrbp_1 RESET_B I_tun, vdd form: residuals -22%, -0.41%, +12%, +15%, +10%, +1.3%, -9.9%, -22%
- sg13g2_dfrbp_1 mean leakage, vdd form: residuals -21%, -1.8%, +11%, +15%, +12%, +3%, -10%, -25%
- sg13g2_dfrbp_2 CLK C_tun, vdd form: residuals -16%, -0.11%, +9.3%, +12%, +8.8%, +1.9%, -7.3%, -17%
- sg13g2_dfrbp_2 CLK I_tun, vdd form: residuals -19%, -0.39%, +11%, +14%, +9.9%, +1.8%, -8.7%, -20%
- sg13g2_dfrbp_2 D C_tun, vdd form: residuals -18%, -0.11%, +10%, +13%, +9.3%, +1.7%, -8.1%, -19%
- sg13g2_dfrbp_2 D I_tun, vdd form: residuals -20%, -0.36%, +11%, +14%, +10%, +1.8%, -8.8%, -20%
- sg13g2_dfrbp_2 RESET_B C_tun, vdd form: residuals -18%, -0.12%, +10%, +13%, +9.3%, +1.7%, -8.1%, -19%
- sg13g2_dfrbp_2 RESET_B I_tun, vdd form: residuals -22%, -0.41%, +12%, +15%, +10%, +1.3%, -9.9%, -22%
- sg13g2_dfrbp_2 mean leakage, vdd form: residuals -20%, -1.7%, +10%, +15%, +12%, +3%, -10%, -25%
- sg13g2_dfrbpq_1 CLK C_tun, vdd form: residuals -16%, -0.11%, +9.3%, +12%, +8.8%, +1.9%, -7.3%, -17%
- sg13g2_dfrbpq_1 CLK I_tun, vdd form: residuals -19%, -0.39%, +11%, +14%, +9.9%, +1.8%, -8.7%, -20%
- sg13g2_dfrbpq_1 D C_tun, vdd form: residuals -18%, -0.11%, +10%, +13%, +9.3%, +1.7%, -8.1%, -19%
- sg13g2_dfrbpq_1 D I_tun, vdd form: residuals -20%, -0.36%, +11%, +14%, +10%, +1.8%, -8.8%, -20%
- sg13g2_dfrbpq_1 RESET_B C_tun, vdd form: residuals -18%, -0.12%, +10%, +13%, +9.3%, +1.7%, -8.1%, -19%
- sg13g2_dfrbpq_1 RESET_B I_tun, vdd form: residuals -22%, -0.41%, +12%, +15%, +10%, +1.3%, -9.9%, -22%
- sg13g2_dfrbpq_1 mean leakage, vdd form: residuals -21%, -1.8%, +11%, +15%, +12%, +2.9%, -10%, -25%
- sg13g2_dlhq_1 D C_tun, vdd form: residuals -16%, -0.11%, +9.3%, +12%, +8.8%, +1.9%, -7.3%, -17%
- sg13g2_dlhq_1 D I_tun, vdd form: residuals -19%, -0.39%, +11%, +14%, +9.9%, +1.8%, -8.7%, -20%
- sg13g2_dlhq_1 GATE C_tun, vdd form: residuals -17%, -0.11%, +9.8%, +12%, +9.1%, +1.8%, -7.7%, -18%
- sg13g2_dlhq_1 GATE I_tun, vdd form: residuals -18%, -0.23%, +9.8%, +13%, +9.4%, +1.9%, -7.9%, -19%
- sg13g2_dlhq_1 mean leakage, vdd form: residuals -20%, -1.6%, +10%, +15%, +12%, +3%, -9.9%, -24%
- sg13g2_dllrq_1 D C_tun, vdd form: residuals -16%, -0.11%, +9.3%, +12%, +8.8%, +1.9%, -7.3%, -17%
- sg13g2_dllrq_1 D I_tun, vdd form: residuals -19%, -0.39%, +11%, +14%, +9.9%, +1.8%, -8.7%, -20%
- sg13g2_dllrq_1 GATE_N C_tun, vdd form: residuals -17%, -0.11%, +9.8%, +12%, +9.1%, +1.8%, -7.7%, -18%
- sg13g2_dllrq_1 GATE_N I_tun, vdd form: residuals -21%, -0.46%, +12%, +15%, +10%, +1.5%, -9.6%, -21%
- sg13g2_dllrq_1 RESET_B C_tun, vdd form: residuals -17%, -0.13%, +9.5%, +12%, +9%, +1.8%, -7.5%, -18%
- sg13g2_dllrq_1 RESET_B I_tun, vdd form: residuals -21%, -0.46%, +11%, +14%, +10%, +1.6%, -9.4%, -21%
- sg13g2_dllrq_1 mean leakage, vdd form: residuals -21%, -1.8%, +11%, +15%, +12%, +2.9%, -10%, -25%
- sg13g2_sdfbbp_1 CLK C_tun, vdd form: residuals -16%, -0.11%, +9.3%, +12%, +8.8%, +1.9%, -7.3%, -17%
- sg13g2_sdfbbp_1 CLK I_tun, vdd form: residuals -19%, -0.39%, +11%, +14%, +9.9%, +1.8%, -8.7%, -20%
- sg13g2_sdfbbp_1 D C_tun, vdd form: residuals -17%, -0.12%, +9.3%, +12%, +8.9%, +1.9%, -7.3%, -17%
- sg13g2_sdfbbp_1 D I_tun, vdd form: residuals -19%, -0.4%, +11%, +14%, +10%, +1.8%, -8.7%, -20%
- sg13g2_sdfbbp_1 RESET_B C_tun, vdd form: residuals -16%, -0.12%, +9.3%, +12%, +8.9%, +1.9%, -7.3%, -17%
- sg13g2_sdfbbp_1 RESET_B I_tun, vdd form: residuals -21%, -0.51%, +11%, +14%, +10%, +1.7%, -9.4%, -21%
- sg13g2_sdfbbp_1 SCD C_tun, vdd form: residuals -17%, -0.12%, +9.3%, +12%, +8.9%, +1.9%, -7.3%, -17%
- sg13g2_sdfbbp_1 SCD I_tun, vdd form: residuals -19%, -0.4%, +11%, +14%, +10%, +1.8%, -8.7%, -20%
- sg13g2_sdfbbp_1 SCE C_tun, vdd form: residuals -16%, -0.11%, +9.3%, +12%, +8.8%, +1.9%, -7.3%, -17%
- sg13g2_sdfbbp_1 SCE I_tun, vdd form: residuals -18%, -0.28%, +10%, +13%, +9.5%, +1.9%, -8.1%, -19%
- sg13g2_sdfbbp_1 SET_B C_tun, vdd form: residuals -17%, -0.13%, +9.4%, +12%, +8.9%, +1.9%, -7.4%, -18%
- sg13g2_sdfbbp_1 SET_B I_tun, vdd form: residuals -21%, -0.47%, +11%, +14%, +10%, +1.6%, -9.4%, -21%
- sg13g2_sdfbbp_1 mean leakage, vdd form: residuals -21%, -1.7%, +11%, +15%, +12%, +2.9%, -10%, -25%

The paper's Table I (45 nm, its own units), for comparison only:

| the paper's figure | alpha | beta |
|---|---|---|
| C_tun vs oxide | 6.86e-30 | 7.2e+09 |
| I_ON vs oxide | 3.89e-21 | 7.2e+09 |
| I_OFF vs oxide | 2.55e-21 | 7.2e+09 |
| C_tun vs VDD | 1.78e-15 | 1.29 |
| I_ON vs VDD | 1.19e-06 | 1.29 |
| I_OFF vs VDD | 6.43e-07 | 1.29 |

Plot of the residuals, written beside this report in the build's reports folder: vary_tt_1p20V_25C_fits.png

## Lognormality over the samples

Shapiro-Wilk on the logs; lognormal kept at the 5% level.

| figure | mean | sigma / mean | skew | skew of logs | W | p | lognormal |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK C_tun | 41.7 zF | 3.88 | 5.45 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_dfrbp_1 CLK I_tun | 816 pA | 3.92 | 5.64 | -0.121 | 0.9931 | 0.893 | yes |
| sg13g2_dfrbp_1 D C_tun | 17.4 zF | 3.92 | 5.53 | -0.125 | 0.9930 | 0.889 | yes |
| sg13g2_dfrbp_1 D I_tun | 257 pA | 3.93 | 5.67 | -0.12 | 0.9931 | 0.895 | yes |
| sg13g2_dfrbp_1 RESET_B C_tun | 51.1 zF | 3.92 | 5.54 | -0.125 | 0.9930 | 0.889 | yes |
| sg13g2_dfrbp_1 RESET_B I_tun | 1.16e+03 pA | 4.02 | 5.81 | -0.122 | 0.9931 | 0.891 | yes |
| sg13g2_dfrbp_1 mean leakage | 1.03e+04 pW | 3.87 | 5.84 | 1.22 | 0.8845 | 2.84e-07 | no |
| sg13g2_dfrbp_2 CLK C_tun | 41.7 zF | 3.88 | 5.45 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_dfrbp_2 CLK I_tun | 816 pA | 3.92 | 5.64 | -0.121 | 0.9931 | 0.893 | yes |
| sg13g2_dfrbp_2 D C_tun | 17.4 zF | 3.92 | 5.53 | -0.125 | 0.9930 | 0.889 | yes |
| sg13g2_dfrbp_2 D I_tun | 257 pA | 3.93 | 5.67 | -0.12 | 0.9931 | 0.895 | yes |
| sg13g2_dfrbp_2 RESET_B C_tun | 51.1 zF | 3.92 | 5.54 | -0.125 | 0.9930 | 0.889 | yes |
| sg13g2_dfrbp_2 RESET_B I_tun | 1.16e+03 pA | 4.02 | 5.81 | -0.122 | 0.9931 | 0.891 | yes |
| sg13g2_dfrbp_2 mean leakage | 1.23e+04 pW | 3.87 | 5.84 | 1.23 | 0.8835 | 2.56e-07 | no |
| sg13g2_dfrbpq_1 CLK C_tun | 41.7 zF | 3.88 | 5.45 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_dfrbpq_1 CLK I_tun | 816 pA | 3.92 | 5.64 | -0.121 | 0.9931 | 0.893 | yes |
| sg13g2_dfrbpq_1 D C_tun | 17.4 zF | 3.92 | 5.53 | -0.125 | 0.9930 | 0.889 | yes |
| sg13g2_dfrbpq_1 D I_tun | 257 pA | 3.93 | 5.67 | -0.12 | 0.9931 | 0.895 | yes |
| sg13g2_dfrbpq_1 RESET_B C_tun | 51.1 zF | 3.92 | 5.54 | -0.125 | 0.9930 | 0.889 | yes |
| sg13g2_dfrbpq_1 RESET_B I_tun | 1.16e+03 pA | 4.02 | 5.81 | -0.122 | 0.9931 | 0.891 | yes |
| sg13g2_dfrbpq_1 mean leakage | 9.43e+03 pW | 3.88 | 5.86 | 1.22 | 0.8845 | 2.84e-07 | no |
| sg13g2_dlhq_1 D C_tun | 29.1 zF | 3.88 | 5.45 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_dlhq_1 D I_tun | 568 pA | 3.92 | 5.64 | -0.121 | 0.9931 | 0.893 | yes |
| sg13g2_dlhq_1 GATE C_tun | 37.9 zF | 3.91 | 5.49 | -0.127 | 0.9930 | 0.889 | yes |
| sg13g2_dlhq_1 GATE I_tun | 629 pA | 3.88 | 5.59 | -0.123 | 0.9930 | 0.89 | yes |
| sg13g2_dlhq_1 mean leakage | 6.67e+03 pW | 3.86 | 5.83 | 1.22 | 0.8839 | 2.65e-07 | no |
| sg13g2_dllrq_1 D C_tun | 29.1 zF | 3.88 | 5.45 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_dllrq_1 D I_tun | 568 pA | 3.92 | 5.64 | -0.121 | 0.9931 | 0.893 | yes |
| sg13g2_dllrq_1 GATE_N C_tun | 37.9 zF | 3.91 | 5.49 | -0.127 | 0.9930 | 0.889 | yes |
| sg13g2_dllrq_1 GATE_N I_tun | 811 pA | 3.98 | 5.73 | -0.122 | 0.9931 | 0.892 | yes |
| sg13g2_dllrq_1 RESET_B C_tun | 39.8 zF | 3.89 | 5.47 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_dllrq_1 RESET_B I_tun | 829 pA | 3.97 | 5.72 | -0.121 | 0.9931 | 0.893 | yes |
| sg13g2_dllrq_1 mean leakage | 7.59e+03 pW | 3.88 | 5.85 | 1.2 | 0.8865 | 3.45e-07 | no |
| sg13g2_sdfbbp_1 CLK C_tun | 41.7 zF | 3.88 | 5.45 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_sdfbbp_1 CLK I_tun | 816 pA | 3.92 | 5.64 | -0.121 | 0.9931 | 0.893 | yes |
| sg13g2_sdfbbp_1 D C_tun | 20.4 zF | 3.87 | 5.45 | -0.126 | 0.9931 | 0.891 | yes |
| sg13g2_sdfbbp_1 D I_tun | 299 pA | 3.91 | 5.64 | -0.12 | 0.9931 | 0.894 | yes |
| sg13g2_sdfbbp_1 RESET_B C_tun | 20.4 zF | 3.87 | 5.45 | -0.126 | 0.9931 | 0.891 | yes |
| sg13g2_sdfbbp_1 RESET_B I_tun | 420 pA | 3.95 | 5.7 | -0.119 | 0.9931 | 0.896 | yes |
| sg13g2_sdfbbp_1 SCD C_tun | 20.1 zF | 3.88 | 5.45 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_sdfbbp_1 SCD I_tun | 388 pA | 3.92 | 5.66 | -0.121 | 0.9931 | 0.894 | yes |
| sg13g2_sdfbbp_1 SCE C_tun | 40.7 zF | 3.87 | 5.45 | -0.127 | 0.9930 | 0.891 | yes |
| sg13g2_sdfbbp_1 SCE I_tun | 664 pA | 3.89 | 5.6 | -0.122 | 0.9931 | 0.892 | yes |
| sg13g2_sdfbbp_1 SET_B C_tun | 68.6 zF | 3.88 | 5.46 | -0.127 | 0.9930 | 0.89 | yes |
| sg13g2_sdfbbp_1 SET_B I_tun | 1.43e+03 pA | 3.96 | 5.71 | -0.121 | 0.9931 | 0.894 | yes |
| sg13g2_sdfbbp_1 mean leakage | 1.47e+04 pW | 3.87 | 5.82 | 1.18 | 0.8898 | 4.82e-07 | no |

The paper found C_eff^t lognormal with sigma about 1.8 times the mean (its Monte Carlo), for comparison only.

Histograms with the fitted lognormal, written beside this report in the build's reports folder: vary_tt_1p20V_25C_spread.png

Draws: VDD 0.8980 V (sample 14) to 1.3985 V (sample 80); oxide x0.7965 to x1.2245.

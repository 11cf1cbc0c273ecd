# Liberty samples

These files are generated and committed as samples of what the project writes. Do not edit them.
The tables are of the kit's pre-layout netlists and include no layout parasitics.

Each holds the six cells (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1,
sg13g2_dlhq_1 and sg13g2_dllrq_1) at one corner, with their timing, clear and preset, and pulse-width
tables, merged from the per-cell files that `make run` writes:

| file | corner |
|---|---|
| inputleaksheet_tt_1p20V_25C.lib | mos_tt, 1.20 V, 25 C |
| inputleaksheet_ss_1p08V_125C.lib | mos_ss, 1.08 V, 125 C |
| inputleaksheet_ff_1p32V_m40C.lib | mos_ff, 1.32 V, -40 C |

The committed files were written by the `make run` of the three corners at commit 18552b6 (its
simulations run at 43d66cc, whose deck and search code it shares). To rebuild them:

    make run && cp build/lib/inputleaksheet_*.lib liberty/

signoff's rebuilt item holds each committed file to the one the run builds (figures within 1%).

# Liberty samples

These files are generated and committed as samples of what the project writes. Do not edit them.

inputleaksheet_tt_1p20V_25C.lib holds the six cells at tt_1p20V_25C (sg13g2_dfrbp_1, sg13g2_dfrbp_2,
sg13g2_dfrbpq_1, sg13g2_sdfbbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1), merged from the per-cell files
that `make run` writes. The committed file was written by `make run` on commit a6144ac. To rebuild it:

    make run && cp build/lib/inputleaksheet_tt_1p20V_25C.lib liberty/

signoff's rebuilt item holds the committed file to the one the run builds (figures within 1%).

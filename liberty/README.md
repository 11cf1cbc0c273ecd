# Liberty samples

Generated files, committed as samples of what the project writes; do not edit them.

- inputleaksheet_tt_1p20V_25C.lib: sg13g2_dlhq_1 and sg13g2_dfrbp_1 at tt_1p20V_25C, the merge of the
  per-cell files. Rebuild: `make run && cp build/lib/inputleaksheet_tt_1p20V_25C.lib liberty/`.
  signoff's rebuilt check holds it to the file the run builds (figures within 1%).

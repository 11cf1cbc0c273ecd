* A subckt whose rfmode == 0 branch names a card that no model file holds.
.subckt case_nmos d g s b
+ w=0.35u l=0.34u rfmode=0
.include psp_good.lib
.if (rfmode == 0)
    Ncase_nmos d g s b case_absent_psp w=w l=l
.else
    Ncase_nmos d g s b case_nmos_psp_rf w=w l=l
.endif
.ends

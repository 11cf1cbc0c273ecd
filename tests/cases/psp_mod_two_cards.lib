* A subckt whose rfmode == 0 branch names two cards.
.subckt case_nmos d g s b
+ w=0.35u l=0.34u as=0 rfmode=0
.include psp_good.lib
.if (rfmode == 0)
    .if (as <= 1e-50)
        Ncase_nmos d g s b case_nmos_psp w=w l=l
    .else
        Ncase_nmos d g s b case_pmos_psp w=w l=l
    .endif
.else
    Ncase_nmos d g s b case_nmos_psp_rf w=w l=l
.endif
.ends

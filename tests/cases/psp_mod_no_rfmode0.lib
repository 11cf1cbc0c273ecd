* A subckt whose PSP element lines sit in no branch whose condition is rfmode == 0.
.subckt case_nmos d g s b
+ w=0.35u l=0.34u rfmode=0
.include psp_good.lib
.if (rfmode == 1)
    Ncase_nmos d g s b case_nmos_psp_rf w=w l=l
.else
    Ncase_nmos d g s b case_nmos_psp w=w l=l
.endif
.ends

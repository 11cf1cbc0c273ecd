* Two subckts in the kit's form: each picks its PSP card in the rfmode == 0 branch.
.subckt case_nmos d g s b
+ w=0.35u l=0.34u ng=1 as=0 rfmode=0
.include psp_good.lib
.if (rfmode == 0)
    .if (as <= 1e-50)
        Ncase_nmos d g s b case_nmos_psp
          + w=w l=l nf='ng'
    .else
        Ncase_nmos d g s b case_nmos_psp
          + w=w l=l as='as'
    .endif
.else
    Ncase_nmos d g s b case_nmos_psp_rf
      + w=w l=l nf='ng'
.endif
.ends

.subckt case_pmos d g s b
+ w=0.35u l=0.28u rfmode=0
.if (rfmode==1)
    Ncase_pmos d g s b case_pmos_psp_rf w=w l=l
.elseif ( rfmode==0 )
    Ncase_pmos d g s b case_pmos_psp w=w l=l
.endif
.ends

* A PSP card whose type is 2: a card is +1 (NMOS) or -1 (PMOS).
.model case_bad_type psp103va        type          =  2
+ level         =  103.60            swigate       =  1.0

* A PSP card whose line 4 holds toxo without an = sign.
.model case_not_key_value psp103va   type          =  +1
+ level         =  103.60            swigate       =  1.0
+ toxo             2.2e-09

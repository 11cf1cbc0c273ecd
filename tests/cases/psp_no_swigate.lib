* A PSP card without swigate: its gate current is not stated.
.model case_no_swigate psp103va      type          =  +1
+ level         =  103.60            toxo          =  2.2e-09
+ gcoo          =  10.0

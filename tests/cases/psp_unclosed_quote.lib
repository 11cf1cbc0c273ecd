* A PSP card whose quoted expression on line 5 does not close.
.model case_unclosed psp103va        type          =  +1
+ level         =  103.60            swigate       =  1.0
+ gcoo          =  10.0
+ toxo          =  '2.2e-09*case_toxo
+ chibo         =  3.1

* Two small PSP 103 cards in the kit's form: key = value pairs on + continuation lines, a quoted
* expression with spaces, key=value without spaces, a comment between continuation lines.
.model case_nmos_psp psp103va        type          =  +1
+ level         =  103.60            swigate       =  1.0
+ toxo          =  '2.2e-09*case_toxo'
* a comment line does not end the card
+ lov           =  '2.5e-08 -((1-pre_layout)*8.8e-09 ) '           gcoo=10.0

.model case_pmos_psp psp103va        type          =  -1
+ level         =  103.60            swigate       =  0.0
+ igovw         =  1327.0

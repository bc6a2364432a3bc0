* The cells of bench gm
* cgm_core, extracted by Magic
.subckt cgm_core A B
.ends
* rref, extracted by Magic
.subckt rref A B
.ends

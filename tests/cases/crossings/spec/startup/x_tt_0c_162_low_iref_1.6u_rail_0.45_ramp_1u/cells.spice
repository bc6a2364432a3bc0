* The cells of bench startup
* cgm_core, extracted by Magic
.subckt cgm_core A B
.ends
* rref
.subckt rref A B
.ends

* The cells of bench gm
.subckt cgm_core A B
.ends

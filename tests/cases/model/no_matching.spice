* a parameter file without matching constants
.param
+ sw_tox_lv_nom = 4.148e-09

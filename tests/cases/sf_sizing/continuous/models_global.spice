.param
+ sw_tox_lv_nom = 4.0E-09
+ sw_tox_lv_mc = 0
.param
+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}
+ sw_func_tox_lv_ratio = {sw_tox_lv/sw_tox_lv_nom}

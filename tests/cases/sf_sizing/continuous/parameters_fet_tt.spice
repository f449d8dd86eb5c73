.param sw_tox_lv_corner = {4.0e-09+corner_factor*0.0}
.param sw_polycd = {0.0+corner_factor*0.0} + MC_MM_SWITCH*AGAUSS(0,1.5e-09,1)

* one pfet with one bin: W 0.42 to 1 um, L 0.15 to 1 um
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 binunit = 2 epsrox = 3.9 toxe = 3.9E-9
+ cgso = {5.0E-11/sw_func_tox_lv_ratio} cgsl = 1.0E-11 cf = 1.0E-11
+ noib = 0 noic = 0 em = 4.0E7 ef = 1 lintnoi = -1E-7
+ vsat = 1.0E5 lvsat = 0.01 xj = 1.5E-7 ndep = 1.7E17 cit = 1E-5
+ lint = -1E-8 wint = 7E-9
.ends sky130_fd_pr__pfet_01v8

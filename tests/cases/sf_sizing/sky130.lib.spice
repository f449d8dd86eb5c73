* A small typed-in kit for sf_sizing's tests: one corner section, a parameter file and a
* model file with one pfet bin, in the layout of the kit's combined libraries.
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.endl tt

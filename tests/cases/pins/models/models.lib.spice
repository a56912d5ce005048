* Model library for the card reader tests
.lib tt
.param mc_switch=0
.param corner_factor=1
.include params_tt.spice
.include cards.spice
.endl tt

.lib ff
.param corner_factor=1
.include missing.spice
.endl ff

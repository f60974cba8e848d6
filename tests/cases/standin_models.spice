* Stand-in model library for the characteriser's section reader
.lib tt
.param corner_factor=1
.include "parameters_tt.spice"
.endl tt

.lib ss
.param corner_factor=1
.include parameters/missing.spice
.endl ss

.lib ff
.lib other.spice tt
.endl ff

* Model library of a small made-up kit, for the pruning tests
.lib tt
.param corner_factor=1
.include "fet.spice"
.include "../common/other.spice"
.endl tt

.lib ss
.param corner_factor=2
.inc "fet_ss.spice"
.endl ss

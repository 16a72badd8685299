* --------------------------------------------------------------------------
* library.spice   small model library with sections and includes
* --------------------------------------------------------------------------

.lib tt
.param MC_MM_SWITCH=0
.include "params.spice"
.include devices.spice
.lib "extra.spice" tt_extra
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.include "params.spice"
.include devices.spice
.lib "extra.spice" tt_extra
.endl tt_mm

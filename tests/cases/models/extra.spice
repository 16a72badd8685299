* --------------------------------------------------------------------------
* extra.spice   section reached through a nested .lib call
* --------------------------------------------------------------------------

.lib tt_extra
.param extra_factor=1
.model dev_diode d is=1e-15
.endl tt_extra

.lib ss_extra
.param extra_factor=2
.endl ss_extra

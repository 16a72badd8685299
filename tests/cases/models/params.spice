* --------------------------------------------------------------------------
* params.spice   global parameters and options
* --------------------------------------------------------------------------

.param sw_vth = {0.0} + MC_PR_SWITCH*AGAUSS(0,0.01,1)
.param
+ sw_mm_vth = 5e-3 ; threshold mismatch slope
+ MC_PR_SWITCH = 0
.option scale=1.0u

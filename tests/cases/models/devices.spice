* --------------------------------------------------------------------------
* devices.spice   used and unused device definitions
* --------------------------------------------------------------------------

.subckt dev_fet d g s b mult=1
.param l=1 w=1
+ dvth = {sw_vth+sw_mm_vth*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mdev d g s b dev_fet_model l={l} w={w} delvto={dvth}
Xcore d s shared_core
.model dev_fet_model.1 nmos level=54 version=4.5 lmin=0.1 lmax=1 wmin=0.1 wmax=1
.model dev_fet_model.2 nmos level=54 version=4.5
+ lmin=1 lmax=10 wmin=0.1 wmax=1
.ends dev_fet

.subckt shared_core a b
Rcore a b core_res 1k
.ends shared_core

.subckt unused_fet d g s b
Munused d g s b unused_model l=1 w=1
.model unused_model nmos level=54
.ends unused_fet

.model core_res r rsh=1
.model unused_top r rsh=2
.model unused_random r rsh={1+0.01*AGAUSS(0,1.0,1)}

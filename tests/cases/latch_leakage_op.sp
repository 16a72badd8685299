* latch leakage cross-check, operating point of two held states at typical
* ---------------------------------------------------------------------------
* latch_leakage_op.sp   latch states held by nodesets on the storage nodes
* ---------------------------------------------------------------------------

.include "models.spice"
.include "cell.spice"
.temp 25
.options reltol=1e-4 method=gear gmin=1e-18

* D high with the latch closed, shared by both copies
vd        d        0  1.8
vsleep_b  sleep_b  0  0

* each copy on supplies of its own
vhigh_vpwr  high_vpwr  0  1.8
vhigh_vpb   high_vpb   0  1.8
vlow_vpwr   low_vpwr   0  1.8
vlow_vpb    low_vpb    0  1.8

* D&!SLEEP_B&Q and D&!SLEEP_B&!Q
xhigh  d sleep_b 0 0 high_vpb high_vpwr q_high  sky130_fd_sc_hd__lpflow_inputisolatch_1
xlow   d sleep_b 0 0 low_vpb  low_vpwr  q_low   sky130_fd_sc_hd__lpflow_inputisolatch_1

* a_476_47 holds IQ_N and a_629_21 its inverse
.nodeset v(xhigh.a_476_47#)=0    v(xhigh.a_629_21#)=1.8
.nodeset v(xlow.a_476_47#)=1.8   v(xlow.a_629_21#)=0

.control
set num_threads=1
op
let high_p = -1.8*(i(vhigh_vpwr) + i(vhigh_vpb))
let low_p  = -1.8*(i(vlow_vpwr) + i(vlow_vpb))
let high_q = v(q_high)
let low_q  = v(q_low)
print high_p low_p high_q low_q
.endc
.end

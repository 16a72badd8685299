* hand sensitivity {cell} at {corner}
* ---------------------------------------------------------------------------
* sensitivity_hand.sp   X3 threshold moved by a gate source
* ---------------------------------------------------------------------------

.include "{models}"
.temp {temp}
.options {options}

* supplies
vkapwr  kapwr  0  {vdd}
vvpb    vpb    0  {vdd}
vvgnd   vgnd   0  0
vvnb    vnb    0  0

* input ramp and load of the bench
va     a  0  pwl({ramp})
cload  y  0  {load}

* the cell's five kit transistors, flattened
x0  y      a   kapwr  vpb  sky130_fd_pr__pfet_01v8_hvt  w=1e+06u   l=150000u
x1  kapwr  a   y      vpb  sky130_fd_pr__pfet_01v8_hvt  w=1e+06u   l=150000u
x2  y      a   kapwr  vpb  sky130_fd_pr__pfet_01v8_hvt  w=1e+06u   l=150000u
x3  vgnd   g3  y      vnb  sky130_fd_pr__nfet_01v8      w=420000u  l=150000u
x4  y      a   vgnd   vnb  sky130_fd_pr__nfet_01v8      w=420000u  l=150000u

* X3 sees its gate shift volts above A, so its threshold moves by -shift
vshift  g3  a  0

.control
set num_threads=1

* nominal
alter vshift dc = 0
tran {step} {tstop} 0 {step}
meas tran zero_d trig v(a) val={input_level} rise=1 targ v(y) val={output_level} fall=1
print zero_d

* threshold up by dV
alter vshift dc = {plus_shift}
tran {step} {tstop} 0 {step}
meas tran plus_d trig v(a) val={input_level} rise=1 targ v(y) val={output_level} fall=1
print plus_d

* threshold down by dV
alter vshift dc = {minus_shift}
tran {step} {tstop} 0 {step}
meas tran minus_d trig v(a) val={input_level} rise=1 targ v(y) val={output_level} fall=1
print minus_d
.endc
.end

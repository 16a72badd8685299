* latch sweep {cell} {label}
* --------------------------------------------------------------------------
* latch_constraint_sweep.sp   D offsets around one latch constraint
* --------------------------------------------------------------------------

.include "{models}"
.include "{netlist}"
.temp {temp}
.options {options}

* supplies
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* The DC point is solved with the latch open and D at its old level, so Q
* starts at that level in every run.
vsleep_b sleep_b 0 pwl(0 {vdd} {close_start} {vdd} {close_end} 0)
vd       d       0 pwl(0 {data_old} 1 {data_old})
xdut d sleep_b vgnd vnb vpb vpwr q {cell}
cq   q 0 {load}

.control
save v(q) v(d) v(sleep_b)

* --------------------------------------------------------------------------
* one run per lead of D on the closing edge
* --------------------------------------------------------------------------

* The D corners are set through a vector, because $&name prints six digits
* and would round the lead to 10 fs.
foreach lead {leads}
  let wave = vector(6)
  let wave[0] = 0
  let wave[1] = {data_old}
  let wave[2] = {close_middle} - ($lead) - {data_half}
  let wave[3] = {data_old}
  let wave[4] = wave[2] + {data_swing}
  let wave[5] = {data_new}
  alter @vd[pwl] = wave

  * The run goes one step past the window end, because find at= the last
  * time point reports that point as out of interval. The last run's stop
  * is deleted first, because stops otherwise pile up across the loop.
  delete all
  stop after {count}
  tran {step} {run_end} 0 {step}
  echo "probe $lead"

  * stimulus and window
  meas tran t_sleep when v(sleep_b)={half} fall=1
  meas tran t_data  when v(d)={half} {data_edge}=1
  meas tran q_end   find v(q) at={window_end}
  meas tran q_low   min v(q) from=0 to={window_end}
  meas tran q_high  max v(q) from=0 to={window_end}
  print t_sleep t_data q_end q_low q_high

  * Q at the new level, missing when Q never got there
  meas tran t_q when v(q)={half} {data_edge}=1
  print t_q

  destroy all
end
.endc
.end

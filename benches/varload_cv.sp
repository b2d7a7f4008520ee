* varload charge-based C-V over the node swing
.include header.spice
.include ../../../circuits/varload.sp

.param vring=0.58 vctrl=0.43 tsweep=20n

* node sweep, 0 to vring in 20 ns
Vdd vdd 0 {vdd}
Vx x 0 PWL(0 0 {tsweep} {vring})

* load with segment f0 on, f1 and f2 off
Vnode_on x node_on 0
Vctrl_on ctrl_on 0 {vctrl}
Vf0_on f0_on 0 0
Vf1_on f1_on 0 {vdd}
Vf2_on f2_on 0 {vdd}
Xon node_on ctrl_on f0_on f1_on f2_on vdd 0 varload

* load with every segment off
Vnode_off x node_off 0
Vctrl_off ctrl_off 0 {vctrl}
Vf0_off f0_off 0 {vdd}
Vf1_off f1_off 0 {vdd}
Vf2_off f2_off 0 {vdd}
Xoff node_off ctrl_off f0_off f1_off f2_off vdd 0 varload

.option method=trap
.tran 10p {tsweep}

* Each part returns its charge through its own far terminal, so that source's current over the
* sweep rate is the part's dQ/dx as seen from the node. The first point (the operating point,
* no current yet) is dropped. Files: cv_<part>_<vctrl>.txt, columns x in V and C in F.
.control
set wr_singlescale
foreach v 0.28 0.31 0.37 0.43 0.49 0.55 0.58
  alterparam vctrl=$v
  reset
  run
  let last = length(time) - 1
  let rate = (v(x)[last] - v(x)[0])/(time[last] - time[0])
  let node = v(x)[1,last]
  let tuned = i(Vctrl_on)[1,last]/rate
  let segment_on = i(Vf0_on)[1,last]/rate
  let segment_off = i(Vf0_off)[1,last]/rate
  let load_off = i(Vnode_off)[1,last]/rate
  setscale node
  wrdata cv_tuned_{$v}.txt tuned
  wrdata cv_segment_on_{$v}.txt segment_on
  wrdata cv_segment_off_{$v}.txt segment_off
  wrdata cv_load_off_{$v}.txt load_off
  echo "vctrl $v written"
end
.endc
.end

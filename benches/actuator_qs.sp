* actuator_qs: quasi-static and step bench of models/actuator.va
* Run from the project root after `openvaf models/actuator.va -o build/osdi/actuator.osdi`
* (ngspice 45 loads an OSDI model with `pre_osdi` inside .control: pre_ commands run
* before the netlist is parsed, so the model is known when the N instances are read).
*
* Part 1, quasi-static: VR ramps 0 -> 4.5 V in 2 ms, then crosses pull-in slowly, 4.5 ->
* 5.5 V over 500 ms (2 mV/ms: the beam lags a quasi-static fold by about (rate)^(2/3), 5 mV
* here, 210 mV at 0.5 mV/us), then goes on to 10 V and holds. Each variant's charge is integrated on a
* 1 pF node (V(q) = Q / 1 pF), so C = Q / V at any time; pull-in is the ramp voltage at
* which the working beam's C passes 40 fF (C = 24 fF at the fold, 116 fF at the stop).
* Part 2, step: 10 V through 1 Mohm into a working beam; the time at which C reaches
* 110 fF (the stop) is reported.

.option seed=1
.temp 27

.model act_work  actuator variant=0
.model act_up    actuator variant=1
.model act_down  actuator variant=2

* quasi-static ramp, one source for the three variants
VR   ramp 0  PWL(0 0 2m 4.5 502m 5.5 504m 10 506m 10)
VAW  ramp tw 0
VAU  ramp tu 0
VAD  ramp td 0
NW   tw 0 act_work
NU   tu 0 act_up
ND   td 0 act_down
* charge integrators: I into 1 pF, leak 1e15 ohm only for the operating point
FQW  0 qw VAW 1
CQW  qw 0 1p
RQW  qw 0 1e15
FQU  0 qu VAU 1
CQU  qu 0 1p
RQU  qu 0 1e15
FQD  0 qd VAD 1
CQD  qd 0 1p
RQD  qd 0 1e15

* step through 1 Mohm (no routing capacitance: the bare beam)
VS   step 0  PWL(0 0 10n 10)
RS   step ts 1meg
VAS  ts ts2 0
NS   ts2 0 act_work
FQS  0 qs VAS 1
CQS  qs 0 1p
RQS  qs 0 1e15

.control
set num_threads=1
pre_osdi build/osdi/actuator.osdi
tran 1u 506m 0 20u
let cw = v(qw)*1p/(v(ramp)+1e-9)
let cu = v(qu)*1p/(v(ramp)+1e-9)
let cd = v(qd)*1p/(v(ramp)+1e-9)
let cs = v(qs)*1p/(v(ts2)+1e-9)
* capacitances at 1 V (beam up) and at 10 V (held), in fF
meas tran cw_1v  find cw at=0.4444m
meas tran cu_1v  find cu at=0.4444m
meas tran cd_1v  find cd at=0.4444m
meas tran cw_10v find cw at=505.9m
meas tran cu_10v find cu at=505.9m
meas tran cd_10v find cd at=505.9m
meas tran v_pi   find v(ramp) when cw=40f rise=1
meas tran t_stop when cs=110f rise=1
let c_up_ff        = cw_1v*1e15
let c_stuckup_1v_ff = cu_1v*1e15
let c_stuckdown_1v_ff = cd_1v*1e15
let c_work_10v_ff  = cw_10v*1e15
let c_stuckup_10v_ff = cu_10v*1e15
let c_stuckdown_10v_ff = cd_10v*1e15
let v_pullin       = v_pi
let t_stop_us      = t_stop*1e6
echo "c_up_ff = $&c_up_ff"
echo "c_stuckup_1v_ff = $&c_stuckup_1v_ff"
echo "c_stuckdown_1v_ff = $&c_stuckdown_1v_ff"
echo "c_work_10v_ff = $&c_work_10v_ff"
echo "c_stuckup_10v_ff = $&c_stuckup_10v_ff"
echo "c_stuckdown_10v_ff = $&c_stuckdown_10v_ff"
echo "v_pullin = $&v_pullin"
echo "t_stop_us = $&t_stop_us"
quit
.endc
.end

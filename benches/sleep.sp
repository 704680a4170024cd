mintrip power-down current after an actuation, a release and the release timer
.option method=gear klu chgtol=1e-16 trtol=1
* The default charge tolerance (10 fC) is above the charge of the kit cells' internal nodes, and
* with it ngspice took the clock edges in long steps: the gates armed a cycle or two early, or never.
.include spice/mintrip_analog.spice
.include benches/mintrip_seq_gates.inc
.param cpar=5p variant=0
.include benches/driver_common.inc

* Host inputs are bench stimulus: 0.5 ns edges on en and act, and the clock's own, each through
* the 1 kohm of the host sources. The analog blocks' outputs reach the gates as they are.
* A short actuation: act is released before the window, and en falls once drv_on is off, so the
* host clock stops and the release timer and the sleep run without a clock edge.
VVHV vhv_src 0 {vhv}
VVDD vdd_src 0 {vdd}
Vclkgate clk_gate 0 PWL(0 {vdd} 20.2u {vdd} 20.2005u 0)
Ven en_src 0 PWL(0 0 1u 0 1.0005u {vdd} 20u {vdd} 20.0005u 0)
Vact act_src 0 PWL(0 0 9u 0 9.0005u {vdd} 15u {vdd} 15.0005u 0)

.save i(VVHV) i(VVDD) v(out) v(guard) v(vdds) v(drv) v(en) v(armed)
.control
tran 0.5u 500u 0 0.5u
rusage all
write sleep.raw
let supply_current = -(i(VVHV) + i(VVDD))
meas tran sleep_a avg supply_current from=400u to=500u
meas tran out_v find v(out) at=500u
meas tran drv_v max v(drv) from=9u to=20u
meas tran vdds_v find v(vdds) at=500u
let current_na = sleep_a * 1e9
echo "current_na = $&current_na"
.endc
.end

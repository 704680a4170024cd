mintrip power-down current, settled, powered up into sleep and after an actuation
.option method=gear
* KLU factors this matrix in less time than Sparse 1.3
.option klu
.include spice/mintrip_analog.spice
.include benches/mintrip_seq_cosim.inc
.param cpar=5p variant=0
.include benches/driver_common.inc

* POWER-UP INTO SLEEP
* Both supplies rise from 0 V in 2 us with en low, as before the first retune, and the sleep runs
* 3 ms. Nodes that nothing holds settle over milliseconds, so both readings are taken 3 ms into a
* sleep and not in the first few hundred microseconds.
VVHV vhv_src 0 PWL(0 0 2u {vhv})
VVDD vdd_src 0 PWL(0 0 2u {vdd})
Vclkgate clk_gate 0 {vdd}

* WHOLE ACTUATION, RELEASE, SLEEP
* the release timer ends about 200 us after the release, then PD_N falls and the bias stops
Ven en_src 0 PWL(0 0 3000u 0 3000.005u {vdd} 3260u {vdd} 3260.005u 0)
Vact act_src 0 PWL(0 0 3020u 0 3020.005u {vdd} 3250u {vdd} 3250.005u 0)

.save i(VVHV) i(VVDD) v(out) v(guard)
.control
* Steps of at most 1 us, the host clock's own breakpoints: the readings are averages over 100 us
* of a settled sleep, where a step of 0.1 us moved the current by less than 1 nA.
tran 1u 6800u 0 1u
let supply_current = -(i(VVHV) + i(VVDD))

meas tran powerup_a avg supply_current from=2900u to=3000u
let powerup_na = powerup_a * 1e9
echo "current_na = $&powerup_na"

meas tran actuated_a avg supply_current from=6700u to=6800u
meas tran out_v find v(out) at=6800u
meas tran guard_v find v(guard) at=6800u
let actuated_na = actuated_a * 1e9
echo "current_na = $&actuated_na"
.endc
.end

mintrip power-down current after an actuation, a release and the release timer
.option method=gear
* KLU factors this matrix in less time than Sparse 1.3
.option klu
.include spice/mintrip_analog.spice
.include benches/mintrip_seq_cosim.inc
.param cpar=5p variant=0
.include benches/driver_common.inc

VVHV vhv_src 0 {vhv}
VVDD vdd_src 0 {vdd}
Vclkgate clk_gate 0 {vdd}
Ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 260u {vdd} 260.005u 0)
Vact act_src 0 PWL(0 0 20u 0 20.005u {vdd} 250u {vdd} 250.005u 0)

* timer ends about 200 us after the release, then PD_N falls and the bias stops
.save i(VVHV) i(VVDD) v(out) v(guard)
.control
* steps of at most 0.1 us, as in modes.sp: with 0.5 us the current read 0.68 nA below a run at
* 0.02 us, with 0.1 us 0.37 nA
tran 0.1u 800u 0 0.1u
let supply_current = -(i(VVHV) + i(VVDD))
meas tran sleep_a avg supply_current from=700u to=800u
meas tran out_v find v(out) at=800u
meas tran guard_v find v(guard) at=800u
let current_na = sleep_a * 1e9
echo "current_na = $&current_na"
.endc
.end

mintrip modes: VDD ramped with en high, and the clock stopped while integrating
.option method=gear
* KLU factors this matrix in less time than Sparse 1.3
.option klu
.include spice/mintrip_analog.spice
.include benches/mintrip_seq_cosim.inc
.param cpar=5p variant=0
.include benches/driver_common.inc

* VDD ramps 0 to its value in 50 us with en high; act at 80 us; the clock stops at 150 us,
* inside the integration window, and stays stopped
VVHV vhv_src 0 {vhv}
VVDD vdd_src 0 PWL(0 0 50u {vdd})
Vclkgate clk_gate 0 PWL(0 0 50u {vdd} 150u {vdd} 150.005u 0)
Ven en_src 0 PWL(0 0 50u {vdd})
Vact act_src 0 PWL(0 0 80u 0 80.005u {vdd})

.save v(vdd) v(por_n) v(xdut.int) v(out)
.control
* steps of at most 0.1 us, as in modes.sp: with 0.5 us INT read 19 mV below a run at 0.02 us at its
* clamp, with 0.1 us 11 mV, as with the former analog clock
tran 0.1u 500u 0 0.1u
meas tran por_rise when v(por_n)=0.8 rise=1
meas tran por_release_vdd_v find v(vdd) at=por_rise
meas tran int_stopped_clock_v max v(xdut.int) from=150u to=500u
meas tran out_start_v find v(out) at=160u
meas tran out_end_v find v(out) at=499u
let out_drift_v = abs(out_end_v - out_start_v)
echo "por_release_vdd_v = $&por_release_vdd_v"
echo "int_stopped_clock_v = $&int_stopped_clock_v"
echo "out_drift_v = $&out_drift_v"
.endc
.end

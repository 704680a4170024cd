mintrip modes: sleep with the clock stopped and MB on, quick re-wake, act too early
.option method=gear
* KLU factors this matrix in less time than Sparse 1.3
.option klu
.include spice/mintrip_analog.spice
.include benches/mintrip_seq_cosim.inc
.param cpar=5p variant=0
.include benches/driver_common.inc

* 250 us clock stops with MB on; 260 us en falls; 262 us en and the clock return;
* act falls at 258 us and rises at 273 us, inside the release guard, so it must be ignored;
* act falls at 600 us and rises at 620 us for a whole actuation of the returned beam
VVHV vhv_src 0 {vhv}
VVDD vdd_src 0 {vdd}
Vclkgate clk_gate 0 PWL(0 {vdd} 250u {vdd} 250.005u 0 262u 0 262.005u {vdd})
Ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 260u {vdd} 260.005u 0 262u 0 262.005u {vdd})
Vact act_src 0 PWL(0 0 20u 0 20.005u {vdd} 258u {vdd} 258.005u 0 273u 0 273.005u {vdd}
+ 600u {vdd} 600.005u 0 620u 0 620.005u {vdd})

.save v(out) v(drv) v(rel) v(byp) v(guard) v(valid) v(diag)
.control
* steps of at most 0.05 us: the release timer integrates IG's 5 nA over 200 us, and against a run at
* 0.02 us it read 0.18 us short with 0.5 us or 0.1 us, 0.01 us with 0.05 us, as with the former
* analog clock, whose 5 ns edges held the steps short
tran 0.1u 850u 0 0.05u
meas tran out_asleep_v find v(out) at=262u
meas tran stale_drv_v max v(drv) from=262u to=272u
meas tran stale_byp_v max v(byp) from=262u to=272u
meas tran stale_rel_v max v(rel) from=262u to=272u
meas tran early_drv_v max v(drv) from=262u to=600u
meas tran guard_end when v(guard)=0.8 fall=1
meas tran diag_v find v(diag) at=849u
meas tran valid_v find v(valid) at=849u
let guard_after_release_us = (guard_end - 260u) * 1e6
let stale_outputs = (stale_drv_v gt 0.2) + (stale_byp_v gt 0.2) + (stale_rel_v gt 0.2)
let early_act_taken = early_drv_v gt 0.2
let rewake_diag = (diag_v gt 1.2) * (valid_v gt 1.2)
echo "out_asleep_v = $&out_asleep_v"
echo "stale_outputs = $&stale_outputs"
echo "early_act_taken = $&early_act_taken"
echo "guard_after_release_us = $&guard_after_release_us"
echo "rewake_diag = $&rewake_diag"
.endc
.end

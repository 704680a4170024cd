mintrip timing: wake-up to armed, actuation to a valid diagnosis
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
Ven en_src 0 PWL(0 0 2u 0 2.005u {vdd})
Vact act_src 0 PWL(0 0 20u 0 20.005u {vdd})

.save v(en) v(act) v(armed) v(valid)
.control
* both figures are edges of the sequencer's outputs, which set their own breakpoints: the same
* to the last digit at 0.5 us as at 0.1 us and at 0.02 us
tran 0.1u 245u 0 0.5u
meas tran t_en when v(en)=0.8 rise=1
meas tran t_armed when v(armed)=0.8 rise=1
meas tran t_act when v(act)=0.8 rise=1
meas tran t_valid when v(valid)=0.8 rise=1
let armed_us = (t_armed - t_en) * 1e6
let valid_us = (t_valid - t_act) * 1e6
echo "armed_us = $&armed_us"
echo "valid_us = $&valid_us"
.endc
.end

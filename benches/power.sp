mintrip armed power with the output high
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

* MB on from about 240 us: OUT at VHV, sense loop idle, sequencer holding
.save i(VVHV) i(VVDD) v(vhv_src) v(vdd_src) v(out) v(byp)
.control
tran 0.1u 270u 0 0.2u
let supply_power = -(i(VVHV) * v(vhv_src) + i(VVDD) * v(vdd_src))
meas tran power_w avg supply_power from=250u to=270u
meas tran out_v avg v(out) from=250u to=270u
meas tran byp_v find v(byp) at=260u
let armed_uw = power_w * 1e6
echo "armed_uw = $&armed_uw"
.endc
.end

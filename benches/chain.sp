mintrip integrator, trim ladder and comparator in a chain

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF pd 0 1u
XP0 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XP1 il1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XP2 il2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4

* SEQUENCER LEVELS
REN en vdd 1k
RLO lo 0 1k
RHI hi vdd 1k
* int_run rises at 35 us, strobe at 215 us
VRUN run 0 PULSE(0 {vdd} 35u 5n 5n 300u 400u)
RRUN1 run run1 1k
RRUN2 run run2 1k
RRUN3 run run3 1k
RRUN4 run run4 1k
VCK ck 0 PULSE(0 {vdd} 215u 5n 5n 1u 400u)
RCK1 ck clk1 1k
RCK2 ck clk2 1k

* MIRROR OUTPUT
* working: 1.5 x 96 fF x 9 V = 1.30 pC over 60 us after blanking (21.6 nA)
IW 0 int1 PWL(0 0 40u 0 40.1u 21.6n 100u 21.6n 100.1u 0)
* stuck-up behind 5 pF: 8 fF x 9 V x 1.5 = 0.108 pC (1.8 nA)
IS 0 int2 PWL(0 0 40u 0 40.1u 1.8n 100u 1.8n 100.1u 0)
* clamp: 10 uA for 200 us
IC 0 int4 PWL(0 0 10u 0 10.1u 10u 210u 10u 210.1u 0)

* CHAIN
* code 24 (011000), about 0.35 V, the 50 fF threshold at 10 V
XD1 vdd 0 il1 en lo lo lo hi hi lo vth1 mintrip_dac
XD2 vdd 0 il2 en lo lo lo hi hi lo vth2 mintrip_dac
XI1 int1 run1 0 vdd mintrip_integ
XI2 int2 run2 0 vdd mintrip_integ
XC1 vdd 0 int1 vth1 clk1 q1 mintrip_comp
XC2 vdd 0 int2 vth2 clk2 q2 mintrip_comp
XL1N qb1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL1P qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL2N qb2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL2P qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* RESET OFFSET AND CLAMP
* INT3 has no input; INT4 takes 10 uA, each loaded by a comparator input held in reset
XI3 int3 run3 0 vdd mintrip_integ
XI4 int4 run4 0 vdd mintrip_integ
XC3 vdd 0 int3 vth1 lo q3 mintrip_comp
XC4 vdd 0 int4 vth2 lo q4 mintrip_comp

* Gear integration: the trapezoidal rule rings on the comparator's tail node, which floats in reset
.option method=gear

.save v(int1) v(int2) v(int3) v(int4) v(vth1) v(q1) v(q2) v(clk1)

.control
tran 100n 220u
meas tran vint find v(int1) at=215u
meas tran vstuck find v(int2) at=215u
meas tran voffset find v(int3) at=40u
meas tran vclamp max v(int4) from=10u to=215u
meas tran vth find v(vth1) at=215u
meas tran qw find v(q1) at=218u
meas tran qs find v(q2) at=218u
let vint_mv = vint * 1000
let vint_stuck_mv = vstuck * 1000
let reset_offset_mv = voffset * 1000
let clamp_v = vclamp
let vth_v = vth
let q = qw gt 0.7
let q_stuck = qs gt 0.7
echo "vint_mv = $&vint_mv"
echo "vint_stuck_mv = $&vint_stuck_mv"
echo "vth_v = $&vth_v"
echo "reset_offset_mv = $&reset_offset_mv"
echo "clamp_v = $&clamp_v"
echo "q = $&q"
echo "q_stuck = $&q_stuck"
.endc

.end

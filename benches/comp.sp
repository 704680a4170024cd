mintrip comparator at the lowest and highest trim code

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
* IL as the bias makes it: (VHV - 0.5 V) through the same res_high_po string into a diode, then
* through a PMOS mirror into four ladders, so VTH follows VHV and the resistor corner as in the driver
VHVL vhvl 0 {vhv}
XRL01 vhvl rl1 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL02 rl1 rl2 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL03 rl2 rl3 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL04 rl3 rl4 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL05 rl4 rl5 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL06 rl5 rl6 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL07 rl6 rl7 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL08 rl7 rl8 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL09 rl8 rl9 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XRL10 rl9 ril 0 sky130_fd_pr__res_high_po w=0.35 l=1070
XNI1 ril ril 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XNI2 pd ril 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XP0 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XP1 il1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XP2 il2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XP3 il3 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XP4 il4 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4

* LOGIC LEVELS
REN en vdd 1k
RLO lo 0 1k
RHI hi vdd 1k

* CLOCK
* one 1 us strobe to set the latch the wrong way, then the one that is judged
VCK ck 0 PULSE(0 {vdd} 0.5u 5n 5n 1u 3u)
RCK1 ck clk1 1k
RCK2 ck clk2 1k
RCK3 ck clk3 1k
RCK4 ck clk4 1k

* SLICES
* 1, 2: code 0 with INP 5 mV above and below VTH; 3, 4: code 63 likewise
XD1 vdd 0 il1 en lo lo lo lo lo lo vth1 mintrip_dac
XD2 vdd 0 il2 en lo lo lo lo lo lo vth2 mintrip_dac
XD3 vdd 0 il3 en hi hi hi hi hi hi vth3 mintrip_dac
XD4 vdd 0 il4 en hi hi hi hi hi hi vth4 mintrip_dac

* INP stands at VTH plus VSET, first 50 mV on the wrong side, through 100 kohm into the integrator
VS1 s1 0 0
VS2 s2 0 0
VS3 s3 0 0
VS4 s4 0 0
VW1 w1 s1 PWL(0 -50m 1.6u -50m 1.7u 0)
VW2 w2 s2 PWL(0 50m 1.6u 50m 1.7u 0)
VW3 w3 s3 PWL(0 -50m 1.6u -50m 1.7u 0)
VW4 w4 s4 PWL(0 50m 1.6u 50m 1.7u 0)
RS1 w1 inp1 100k
RS2 w2 inp2 100k
RS3 w3 inp3 100k
RS4 w4 inp4 100k
XI1 inp1 en 0 vdd mintrip_integ
XI2 inp2 en 0 vdd mintrip_integ
XI3 inp3 en 0 vdd mintrip_integ
XI4 inp4 en 0 vdd mintrip_integ

XC1 vdd 0 inp1 vth1 clk1 q1 mintrip_comp
XC2 vdd 0 inp2 vth2 clk2 q2 mintrip_comp
XC3 vdd 0 inp3 vth3 clk3 q3 mintrip_comp
XC4 vdd 0 inp4 vth4 clk4 q4 mintrip_comp

* Q LOADS
XL1N qb1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL1P qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL2N qb2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL2P qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL3N qb3 q3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL3P qb3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL4N qb4 q4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL4P qb4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* Gear integration: the trapezoidal rule rings on the tail node, which floats in reset, and can flip
* the latch. The default tolerance also lets the latch take a 1 ns step as it starts to regenerate,
* which decides a 5 mV input wrongly, so reltol is ten times tighter.
.option method=gear reltol=1e-4

.save v(vth1) v(vth2) v(vth3) v(vth4) v(inp1) v(inp2) v(inp3) v(inp4) v(q1) v(q2) v(q3) v(q4) v(clk1)

.control
* LADDER VOLTAGES
op
let vth_min_v = v(vth1)
let vth_max_v = v(vth3)
echo "vth_min_v = $&vth_min_v"
echo "vth_max_v = $&vth_max_v"

* DECISIONS
let p1 = v(vth1) + 0.005
let p2 = v(vth2) - 0.005
let p3 = v(vth3) + 0.005
let p4 = v(vth4) - 0.005
alter vs1 dc = $&p1
alter vs2 dc = $&p2
alter vs3 dc = $&p3
alter vs4 dc = $&p4
* steps of at most 20 ns: against 1 ns steps (the default for a 1n print step) the decisions are
* the same and decision_ns moves by 0.1 ns at most over tt, ss_cold and ff_hot, in 40 % of the time
tran 1n 5u 0 20n
meas tran tdec trig v(clk1) val=0.7 rise=2 targ v(q1) val=0.7 rise=1 td=2u
let decision_ns = tdec * 1e9
echo "decision_ns = $&decision_ns"

* Q after the wrong-side strobe and after the judged one
linearize v(q1) v(q2) v(q3) v(q4)
let wrong = 1600
let right = 4900
let comp_ok = (v(q1)[right] gt 0.7) and (v(q1)[wrong] lt 0.7)
echo "comp_ok = $&comp_ok"
let comp_ok = (v(q2)[right] lt 0.7) and (v(q2)[wrong] gt 0.7)
echo "comp_ok = $&comp_ok"
let comp_ok = (v(q3)[right] gt 0.7) and (v(q3)[wrong] lt 0.7)
echo "comp_ok = $&comp_ok"
let comp_ok = (v(q4)[right] lt 0.7) and (v(q4)[wrong] gt 0.7)
echo "comp_ok = $&comp_ok"
.endc

.end

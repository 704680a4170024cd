mintrip_integ: reset pedestal and integration gain of the drawn block

* SUPPLY
VDD vdd 0 {vdd}

* RUN
* low for 10 us of reset, then a 5 ns edge through 1 kohm as the sequencer drives it
VRUN run 0 PWL(0 0 10u 0 10.005u {vdd})
RRUN1 run run1 1k
RRUN2 run run2 1k

* BLOCKS
* 1 holds no input current and shows the pedestal; 2 integrates 1 nA for 100 us
XI1 int1 run1 0 vdd mintrip_integ
XI2 int2 run2 0 vdd mintrip_integ
IIN2 0 int2 1n

* COMPARATOR INPUT LOADS
XL1 vdd int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2 vdd int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.save v(int1) v(int2)

.control
tran 20n 112u 0 0.5u
meas tran vped find v(int1) at=15u
meas tran vstart find v(int2) at=10.5u
meas tran vend find v(int2) at=110.5u
let pedestal_mv = 1000*vped
echo "pedestal_mv = $&pedestal_mv"
let cint_pf = 1e12*1n*100u/(vend - vstart)
echo "cint_pf = $&cint_pf"
.endc
.end

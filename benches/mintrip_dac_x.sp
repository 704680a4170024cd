mintrip_dac: ladder steps at every bit's carry with 1 uA into IL

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
* 1 uA into IL through a PMOS mirror, as the bias delivers it
IREF pd 0 1u
XP0 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XP1 il pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4

* CODE AND ENABLE
* the control section steps the code; one ladder keeps one mismatch draw for every code
REN en vdd 1k
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
VC0 c0 0 {b0*vdd}
RC0 c0 t0 1k
VC1 c1 0 {b1*vdd}
RC1 c1 t1 1k
VC2 c2 0 {b2*vdd}
RC2 c2 t2 1k
VC3 c3 0 {b3*vdd}
RC3 c3 t3 1k
VC4 c4 0 {b4*vdd}
RC4 c4 t4 1k
VC5 c5 0 {b5*vdd}
RC5 c5 t5 1k

* BLOCK
XD vdd 0 il en t0 t1 t2 t3 t4 t5 vth mintrip_dac

* COMPARATOR INPUT LOAD
XL vdd vth vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
reset
op
let vcode = v(vth)
set v0 = $&vcode
alterparam b0 = 1
reset
op
let vcode = v(vth)
set v1 = $&vcode
alterparam b0 = 0
alterparam b1 = 1
reset
op
let vcode = v(vth)
set v2 = $&vcode
alterparam b0 = 1
reset
op
let vcode = v(vth)
set v3 = $&vcode
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 1
reset
op
let vcode = v(vth)
set v4 = $&vcode
alterparam b0 = 1
alterparam b1 = 1
reset
op
let vcode = v(vth)
set v7 = $&vcode
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
reset
op
let vcode = v(vth)
set v8 = $&vcode
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
op
let vcode = v(vth)
set v15 = $&vcode
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
reset
op
let vcode = v(vth)
set v16 = $&vcode
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
reset
op
let vcode = v(vth)
set v31 = $&vcode
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 1
reset
op
let vcode = v(vth)
set v32 = $&vcode
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
reset
op
let vcode = v(vth)
set v62 = $&vcode
alterparam b0 = 1
reset
op
let vcode = v(vth)
set v63 = $&vcode
let lsb = ($v63 - $v0)/63
let vth_lo_v = $v0
let vth_hi_v = $v63
echo "vth_lo_v = $&vth_lo_v"
echo "vth_hi_v = $&vth_hi_v"
let worst = 0
let step = abs(($v1 - $v0)/lsb - 1)
if step > worst
  let worst = step
end
let step = abs(($v2 - $v1)/lsb - 1)
if step > worst
  let worst = step
end
let step = abs(($v4 - $v3)/lsb - 1)
if step > worst
  let worst = step
end
let step = abs(($v8 - $v7)/lsb - 1)
if step > worst
  let worst = step
end
let step = abs(($v16 - $v15)/lsb - 1)
if step > worst
  let worst = step
end
let step = abs(($v32 - $v31)/lsb - 1)
if step > worst
  let worst = step
end
let step = abs(($v63 - $v62)/lsb - 1)
if step > worst
  let worst = step
end
echo "dnl_lsb = $&worst"
.endc
.end

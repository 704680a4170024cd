mintrip drive bench: three level shifters, output stage and reference
* SUPPLIES
VDDS vdds 0 {vdd}
RDD vdds vdd 10
VHVS vhvs 0 {vhv}
RHV vhvs vhv 10

* SEQUENCER SIGNALS
* actuation: rel, drv_on 1 us later, byp at 217 us, release, rel 1 us after; then a cal cycle
VREL relsrc 0 PWL(0 0 5u 0 5.005u {vdd} 261u {vdd} 261.005u 0)
RREL relsrc rel 1k
VDRV drvsrc 0 PWL(0 0 6u 0 6.005u {vdd} 260u {vdd} 260.005u 0)
RDRV drvsrc ina 1k
VBYP bypsrc 0 PWL(0 0 223u 0 223.005u {vdd} 260u {vdd} 260.005u 0)
RBYP bypsrc inc 1k
VARM armsrc 0 PWL(0 0 300u 0 300.005u {vdd} 351u {vdd} 351.005u 0)
RARM armsrc arm 1k
VRON ronsrc 0 PWL(0 0 301u 0 301.005u {vdd} 350u {vdd} 350.005u 0)
RRON ronsrc inb 1k

* LEVEL SHIFTERS
VIA vhv vha 0
VIB vhv vhb 0
VIC vhv vhc 0
XA vha 0 ina gp mintrip_lshift
XB vhb 0 inb gr mintrip_lshift
XC vhc 0 inc gb mintrip_lshift

* SENSE NODE
* a PMOS diode from VHV with a 1 uA sink stands in for the sense mirror: it sources only, as M1 does
XSD sn sn vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
RSN sn 0 9meg
VIR sn snr 0

* OUTPUT STAGE AND REFERENCE
XO vhv sn gp gb rel out 0 vdd mintrip_out
XR vhv snr gr arm 0 vdd mintrip_ref

* LOAD
.model act_work actuator variant=0
RSER out act 1meg
CPAR act 0 5p
NACT act 0 act_work

.save v(vhv) v(vdd) v(sn) v(snr) v(out) v(act) v(rel) v(ina) v(inb) v(inc) v(arm) v(gp) v(gb) v(gr)
.save i(VIA) i(VIB) i(VIC) i(VIR)
.save v(xa.c1) v(xa.c2) v(xa.s) v(xb.c1) v(xb.c2) v(xb.s) v(xc.c1) v(xc.c2) v(xc.s)
.save v(xo.ng) v(xr.top) v(xr.mid) v(xr.armb)
.save @m.xo.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xo.xmb.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
tran 5n 360u 0 50n

* MN DELAY AND OVERLAP
let half = 0.5*v(vdd)[0]
meas tran trel when v(rel)=$&half fall=1 td=250u
meas tran tng when v(xo.ng)=$&half rise=1 td=250u
let mn_delay_us = (tng - trel)*1e6
echo "mn_delay_us = $&mn_delay_us"
let imn = abs(@m.xo.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let ipb = abs(@m.xo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xo.xmb.msky130_fd_pr__pfet_g5v0d10v5[id])
let both = 0.5*(imn + ipb - abs(imn - ipb))
let overlap_na = vecmax(both)*1e9
echo "overlap_na = $&overlap_na"

* SETTLED OUTPUT
meas tran vout find v(out) at=255u
meas tran vhvo find v(vhv) at=255u
let out_err_mv = (vout - vhvo)*1e3
echo "out_err_mv = $&out_err_mv"

* CLAMP AND CURRENT PER SHIFTER
let clampa = v(vhv) - v(gp)
let clampb = v(vhv) - v(gr)
let clampc = v(vhv) - v(gb)
meas tran clamp_v find clampa at=200u
meas tran clamp_v find clampc at=250u
meas tran clamp_v find clampb at=340u
meas tran ia find i(VIA) at=200u
meas tran ic find i(VIC) at=250u
meas tran ib find i(VIB) at=340u
let lshift_ua = ia*1e6
echo "lshift_ua = $&lshift_ua"
let lshift_ua = ic*1e6
echo "lshift_ua = $&lshift_ua"
let lshift_ua = ib*1e6
echo "lshift_ua = $&lshift_ua"

* TURN-OFF
meas tran tdrv when v(ina)=$&half fall=1 td=250u
meas tran toffa when clampa=0.5 fall=1 td=250u
meas tran toffc when clampc=0.5 fall=1 td=250u
let gate_off_ns = (toffa - tdrv)*1e9
echo "gate_off_ns = $&gate_off_ns"
let gate_off_ns = (toffc - tdrv)*1e9
echo "gate_off_ns = $&gate_off_ns"

* REFERENCE CHARGE
meas tran qref integ i(VIR) from=299u to=345u
meas tran vtop find v(xr.top) at=345u
let ref_charge_ff = qref/vtop*1e15
echo "ref_charge_ff = $&ref_charge_ff"
let vupper = abs(v(xr.top) - v(xr.mid))
let mim_max_v = vecmax(vupper)
echo "mim_max_v = $&mim_max_v"

* GATE-SOURCE STRESS
let vg1 = vecmax(abs(v(vhv) - v(xa.c1)))
let vg2 = vecmax(abs(v(xa.c1) - v(xa.c2)))
let vg3 = vecmax(abs(v(xa.c2) - v(gp)))
let vg4 = vecmax(abs(v(ina) - v(xa.s)))
let vg5 = vecmax(abs(v(vhv) - v(xb.c1)))
let vg6 = vecmax(abs(v(xb.c1) - v(xb.c2)))
let vg7 = vecmax(abs(v(xb.c2) - v(gr)))
let vg8 = vecmax(abs(v(inb) - v(xb.s)))
let vg9 = vecmax(abs(v(vhv) - v(xc.c1)))
let vg10 = vecmax(abs(v(xc.c1) - v(xc.c2)))
let vg11 = vecmax(abs(v(xc.c2) - v(gb)))
let vg12 = vecmax(abs(v(inc) - v(xc.s)))
let vg13 = vecmax(abs(v(gp) - v(sn)))
let vg15 = vecmax(abs(v(gb) - v(vhv)))
let vg16 = vecmax(abs(v(xo.ng)))
let vg17 = vecmax(abs(v(gr) - v(snr)))
let vg19 = vecmax(abs(v(xr.armb)))
let vg20 = vecmax(abs(v(xr.armb) - v(xr.mid)))
let vgs_max_v = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 15 16 17 19 20
  let vgk = vg$k
  if vgk > vgs_max_v
    let vgs_max_v = vgk
  end
end
echo "vgs_max_v = $&vgs_max_v"
.endc
.end

mintrip drive bench: level shifters, output stage and reference on the regulated sense node
* KLU factors this matrix in less time than Sparse 1.3
.option klu
* SUPPLIES
VDDS vdds 0 {vdd}
RDD vdds vdd 10
VHVS vhvs 0 {vhv}
RHV vhvs vhv 10

* SEQUENCER SIGNALS
* cal cycle first, as the production trim runs after wake-up: keep low and int_run high with ref_arm,
* ref_on 1 us later, the strobe 180 us after ref_arm, ref_on low 2 us later and ref_arm after it.
* Then an actuation: rel, drv_on 1 us later, keep low and int_run high 35 us after drv_on, the strobe
* at 215 us, byp at 217 us, release, rel 1 us after.
VARM armsrc 0 PWL(0 0 5u 0 5.005u {vdd} 188u {vdd} 188.005u 0)
RARM armsrc arm 1k
VRON ronsrc 0 PWL(0 0 6u 0 6.005u {vdd} 187u {vdd} 187.005u 0)
RRON ronsrc inb 1k
VREL relsrc 0 PWL(0 0 195u 0 195.005u {vdd} 451u {vdd} 451.005u 0)
RREL relsrc rel 1k
VDRV drvsrc 0 PWL(0 0 196u 0 196.005u {vdd} 450u {vdd} 450.005u 0)
RDRV drvsrc ina 1k
VBYP bypsrc 0 PWL(0 0 413u 0 413.005u {vdd} 450u {vdd} 450.005u 0)
RBYP bypsrc inc 1k
VKEEP keepsrc 0 PWL(0 {vdd} 5u {vdd} 5.005u 0 188u 0 188.005u {vdd} 231u {vdd} 231.005u 0 451u 0 451.005u {vdd})
RKEEP keepsrc keep 1k
VRUN runsrc 0 PWL(0 0 5u 0 5.005u {vdd} 188u {vdd} 188.005u 0 231u 0 231.005u {vdd} 451u {vdd} 451.005u 0)
RRUN runsrc run 1k
VPD pdsrc 0 {vdd}
RPD pdsrc pd_n 1k

* LEVEL SHIFTERS
VIA vhv vha 0
VIB vhv vhb 0
VIC vhv vhc 0
XA vha 0 ina gp mintrip_lshift
XB vhb 0 inb gr mintrip_lshift
XC vhc 0 inc gb mintrip_lshift

* BIAS, SENSE AND INTEGRATOR
* SN is held at VR by the sense block, as in the driver. IL feeds a 0.5 Mohm ladder and IG the
* release timer's capacitor.
XBIAS vdd vhv 0 pd_n nb nbc vr il ig hv_ok mintrip_bias
XLD il 0 0 sky130_fd_pr__res_high_po w=0.35 l=500
XTM ig 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XSENSE vhv sn int vr nb nbc keep 0 sn mintrip_sense
XINTEG int run 0 vdd mintrip_integ
VIR sn snr 0

* OUTPUT STAGE AND REFERENCE
XO vhv sn gp gb rel out 0 vdd mintrip_out
XR vhv snr gr arm 0 vdd mintrip_ref

* REFERENCE AT THE OTHER SUPPLY
* A second driver slice in cal, at 8.0 V where the corner sets 10.0 V and at 10.0 V where it sets
* 8.0 V, so that the reference is read at both ends of the supply range at every corner.
VHVS2 vhvs2 0 {vhv > 9 ? 8.0 : 10.0}
RHV2 vhvs2 vhv2 10
XBIAS2 vdd vhv2 0 pd_n nb2 nbc2 vr2 il2 ig2 hv_ok2 mintrip_bias
XLD2 il2 0 0 sky130_fd_pr__res_high_po w=0.35 l=500
XTM2 ig2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XSENSE2 vhv2 sn2 int2 vr2 nb2 nbc2 keep 0 sn2 mintrip_sense
XINTEG2 int2 run 0 vdd mintrip_integ
XA2 vhv2 0 0 gp2 mintrip_lshift
XB2 vhv2 0 inb gr2 mintrip_lshift
XC2 vhv2 0 0 gb2 mintrip_lshift
XO2 vhv2 sn2 gp2 gb2 0 out2 0 vdd mintrip_out
VIR2 sn2 snr2 0
XR2 vhv2 snr2 gr2 arm 0 vdd mintrip_ref

* CHARGE METERS
* The current into each reference is integrated on 1 pF inside the simulation, so 1 V reads 1 pC.
* meas integ over the saved points moved by 9 % between 20 ns and 2 ns maximum steps, where this
* meter moves by under 0.1 %.
BQ 0 qm I = time > 4u ? i(VIR) : 0
CQ qm 0 1p
RQ qm 0 1e15
BQ2 0 qm2 I = time > 4u ? i(VIR2) : 0
CQ2 qm2 0 1p
RQ2 qm2 0 1e15

* LOAD
.model act_work actuator variant=0
RSER out act 1meg
CPAR act 0 5p
NACT act 0 act_work

.save v(vhv) v(vdd) v(sn) v(snr) v(out) v(act) v(rel) v(ina) v(inb) v(inc) v(arm) v(gp) v(gb) v(gr)
.save i(VIA) i(VIB) i(VIC) i(VIR)
.save v(xa.c1) v(xa.c2) v(xa.s) v(xb.c1) v(xb.c2) v(xb.s) v(xc.c1) v(xc.c2) v(xc.s)
.save v(xo.ng) v(xr.top) v(xr.mid) v(xr.armb) v(qm)
.save v(vhv2) v(sn2) v(snr2) v(gr2) v(xr2.top) v(xr2.mid) v(xr2.armb) v(qm2)
.save @m.xo.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xo.xmb.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
* steps of at most 100 ns: MN delay within 0.06 us and the charges within 0.06 fF of 20 ns steps
tran 5n 460u 0 100n

* MN DELAY AND OVERLAP
let half = 0.5*v(vdd)[0]
meas tran trel when v(rel)=$&half fall=1 td=440u
meas tran tng when v(xo.ng)=$&half rise=1 td=440u
let mn_delay_us = (tng - trel)*1e6
echo "mn_delay_us = $&mn_delay_us"
let imn = abs(@m.xo.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let ipb = abs(@m.xo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xo.xmb.msky130_fd_pr__pfet_g5v0d10v5[id])
let both = 0.5*(imn + ipb - abs(imn - ipb))
let overlap_na = vecmax(both)*1e9
echo "overlap_na = $&overlap_na"

* SETTLED OUTPUT
meas tran vout find v(out) at=445u
meas tran vhvo find v(vhv) at=445u
let out_err_mv = (vout - vhvo)*1e3
echo "out_err_mv = $&out_err_mv"

* CLAMP AND CURRENT PER SHIFTER
let clampa = v(vhv) - v(gp)
let clampb = v(vhv) - v(gr)
let clampc = v(vhv) - v(gb)
meas tran clamp_v find clampa at=390u
meas tran clamp_v find clampc at=440u
meas tran clamp_v find clampb at=45u
meas tran ia find i(VIA) at=390u
meas tran ic find i(VIC) at=440u
meas tran ib find i(VIB) at=45u
* a name of its own for each figure: a measure that fails then prints an empty figure, never the
* one before it
let lshift_a = ia*1e6
echo "lshift_ua = $&lshift_a"
let lshift_c = ic*1e6
echo "lshift_ua = $&lshift_c"
let lshift_b = ib*1e6
echo "lshift_ua = $&lshift_b"

* TURN-OFF
meas tran tdrv when v(ina)=$&half fall=1 td=440u
meas tran toffa when clampa=0.5 fall=1 td=440u
meas tran toffc when clampc=0.5 fall=1 td=440u
let gate_off_a = (toffa - tdrv)*1e9
echo "gate_off_ns = $&gate_off_a"
let gate_off_c = (toffc - tdrv)*1e9
echo "gate_off_ns = $&gate_off_c"

* REFERENCE CHARGE
* Each reference's charge over the voltage it reached, at VHV and at the other supply, as the
* integrator sees it in the trim: taken from ref_arm to the strobe, less what the same reference
* takes from SN over an actuation's window while it is idle. Both reach INT through M1.
* The MIM pair alone, in series, is printed beside it.
let ctop = @c.xr.xct.c1[capacitance]
let cmid = @c.xr.xcm.c1[capacitance]
let ref_mim_ff = 1e15*ctop*cmid/(ctop + cmid)
meas tran ref_vhv_a find v(vhv) at=185u
meas tran q0a find v(qm) at=4u
meas tran q1a find v(qm) at=185u
meas tran q2a find v(qm) at=231u
meas tran q3a find v(qm) at=411u
meas tran vtop_a find v(xr.top) at=185u
let ref_idle_a = 1e3*(q3a - q2a)
let ref_charge_a = 1e3*((q1a - q0a) - (q3a - q2a))/vtop_a
echo "ref_vhv_v = $&ref_vhv_a"
echo "ref_idle_fc = $&ref_idle_a"
echo "ref_charge_ff = $&ref_charge_a"
meas tran ref_vhv_b find v(vhv2) at=185u
meas tran q0b find v(qm2) at=4u
meas tran q1b find v(qm2) at=185u
meas tran q2b find v(qm2) at=231u
meas tran q3b find v(qm2) at=411u
meas tran vtop_b find v(xr2.top) at=185u
let ref_idle_b = 1e3*(q3b - q2b)
let ref_charge_b = 1e3*((q1b - q0b) - (q3b - q2b))/vtop_b
echo "ref_vhv_v = $&ref_vhv_b"
echo "ref_idle_fc = $&ref_idle_b"
echo "ref_charge_ff = $&ref_charge_b"
echo "ref_mim_ff = $&ref_mim_ff"
let vupper = vecmax(abs(v(xr.top) - v(xr.mid)))
let vupper2 = vecmax(abs(v(xr2.top) - v(xr2.mid)))
let mim_max_v = vupper
if vupper2 > mim_max_v
  let mim_max_v = vupper2
end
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
let vg21 = vecmax(abs(v(gr2) - v(snr2)))
let vg22 = vecmax(abs(v(xr2.armb) - v(xr2.mid)))
let vgs_max_v = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 15 16 17 19 20 21 22
  let vgk = vg$k
  if vgk > vgs_max_v
    let vgs_max_v = vgk
  end
end
echo "vgs_max_v = $&vgs_max_v"
.endc
.end

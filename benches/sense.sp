mintrip_sense: actuation settling, stuck readings, load steps and the cal reference

* RIG
* One sense block with its bias nodes made locally, the output switch, the routing and the integrator.
.subckt rig VHV VDD GPS MNS KPS RSS SN OUT CP INT cp=0.5p
XS VHV SN INT VR NB NBC KEEP 0 SN mintrip_sense

INB VDD NB 1u
XMNB NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
INBC VDD NBC 0.5u
XMNC NBC NBC NCS 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XMNS NCS NCS 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
RVR VHV VR 500k
IVR VR 0 2u

RGP GPS GP 10k
XMP OUT GP SN VHV sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
RMN MNS MNG 1k
XMN OUT MNG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
RBIAS OUT CP 1meg
CPAR CP 0 {cp}

RKP KPS KEEP 1k
RRS RSS RST 1k
XCI INT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRS INT RST 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends rig

* SUPPLIES AND SEQUENCE
* actuation (drv_on) at 10 us, keep low and int_run high at 45 us, strobe at 225 us
VHV vhv 0 {vhv}
VDD vdd 0 {vdd}
VGP gps 0 PWL(0 {vhv} 10u {vhv} 10.05u {vhv-4})
VGON gon 0 {vhv-4}
VMN mns 0 PWL(0 1.8 9u 1.8 9.005u 0)
VMOFF moff 0 0
VKP kps 0 PWL(0 1.8 45u 1.8 45.005u 0)
VKON kon 0 1.8
VRS rss 0 PWL(0 1.8 45u 1.8 45.005u 0)

.model act_work actuator variant=0
.model act_up actuator variant=1
.model act_down actuator variant=2

* ACTUATION CASES
XW05 vhv vdd gps mns kps rss snw05 outw05 cpw05 intw05 rig cp=0.5p
XW50 vhv vdd gps mns kps rss snw50 outw50 cpw50 intw50 rig cp=5p
XU05 vhv vdd gps mns kps rss snu05 outu05 cpu05 intu05 rig cp=0.5p
XU50 vhv vdd gps mns kps rss snu50 outu50 cpu50 intu50 rig cp=5p
XD05 vhv vdd gps mns kps rss snd05 outd05 cpd05 intd05 rig cp=0.5p
XD50 vhv vdd gps mns kps rss snd50 outd50 cpd50 intd50 rig cp=5p
NW05 cpw05 0 act_work
NW50 cpw50 0 act_work
NU05 cpu05 0 act_up
NU50 cpu50 0 act_up
ND05 cpd05 0 act_down
ND50 cpd50 0 act_down

* LOAD STEPS
* switch on and 5 pF behind 1 Mohm throughout; the load steps up at 20 us and back at 120 us
XL1 vhv vdd gon moff kon kon snl1 outl1 cpl1 intl1 rig cp=5p
XL2 vhv vdd gon moff kon kon snl2 outl2 cpl2 intl2 rig cp=5p
XL3 vhv vdd gon moff kon kon snl3 outl3 cpl3 intl3 rig cp=5p
RL1 snl1 ld1 100k
RL2 snl2 ld2 100k
RL3 snl3 ld3 100k
IL1 ld1 0 PWL(0 0 20u 0 20.01u 10n 120u 10n 120.01u 0)
IL2 ld2 0 PWL(0 0 20u 0 20.01u 1u 120u 1u 120.01u 0)
IL3 ld3 0 PWL(0 0 20u 0 20.01u 10u 120u 10u 120.01u 0)

* CAL
* Production trim: MP off, OUT held low, nothing on SN but the reference. The block wakes at 5 us
* with SN left near VHV by the sleep, KEEP falls at 45 us and the reference closes at 46 us.
VHVC vhvc 0 {vhv}
VIS vhvc vhvs 0
XCAL vhvs sncal intcal vrcal nbcal nbccal keepcal 0 sncal mintrip_sense
INBCAL vdd nbcal PWL(0 0 5u 0 5.2u 1u)
XCNB nbcal nbcal 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
INBCCAL vdd nbccal PWL(0 0 5u 0 5.2u 0.5u)
XCNC nbccal nbccal ncscal 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XCNS ncscal ncscal 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
RVRC vhvc vrcal 500k
IVRC vrcal 0 PWL(0 0 5u 0 5.2u 2u)
VKC kc 0 PWL(0 0 5u 0 5.005u 1.8 45u 1.8 45.005u 0)
RKC kc keepcal 1k
VRC rc 0 PWL(0 1.8 45u 1.8 45.005u 0)
RRC rc rstcal 1k
VQ intcal intcap 0
XCIC intcap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRSC intcal rstcal 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMPC outcal vhvc sncal vhvc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMNC outcal vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

VGR gr 0 PWL(0 {vhv} 46u {vhv} 46.05u {vhv-4})
RGR gr grg 10k
VQR sncal refsw 0
XSR reftop grg refsw vhvc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 reftop refmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2 refmid 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
VAR arm 0 PWL(0 1.8 44u 1.8 44.005u 0)
RAR arm armg 1k
XDT reftop armg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XDM refmid armg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ic v(sncal)={vhv}

.save v(snw05) v(snw50) v(snu05) v(snu50) v(snd05) v(snd50)
.save v(intw05) v(intw50) v(intu05) v(intu50) v(intd05) v(intd50)
.save v(snl1) v(snl2) v(snl3) v(vhvc) v(sncal) v(vrcal) v(intcal) i(vq) i(vqr) i(vis)

.control
tran 20n 226u 0 250n

* SN OF THE STUCK SWITCHES OVER THE WINDOW
foreach case u05 u50 d05 d50
  meas tran hi max v(sn$case) from=45u to=225u
  meas tran lo min v(sn$case) from=45u to=225u
  let sn_err_mv = 1000*(hi - lo)
  echo "sn_err_mv = $&sn_err_mv"
end

* SN OF THE WORKING SWITCH BACK BY THE STROBE
foreach case w05 w50
  meas tran before find v(sn$case) at=9u
  meas tran after find v(sn$case) at=225u
  let sn_return_mv = 1000*abs(after - before)
  echo "sn_return_mv = $&sn_return_mv"
end

* INT AT THE STROBE
meas tran iw05 find v(intw05) at=225u
meas tran iw50 find v(intw50) at=225u
meas tran iu05 find v(intu05) at=225u
meas tran iu50 find v(intu50) at=225u
meas tran id05 find v(intd05) at=225u
meas tran id50 find v(intd50) at=225u
let int_work_mv = 1000*iw05
echo "int_work_mv = $&int_work_mv"
let int_work_mv = 1000*iw50
echo "int_work_mv = $&int_work_mv"
let int_stuck_mv = 1000*iu05
echo "int_stuck_mv = $&int_stuck_mv"
let int_stuck_mv = 1000*iu50
echo "int_stuck_mv = $&int_stuck_mv"
let int_stuck_mv = 1000*id05
echo "int_stuck_mv = $&int_stuck_mv"
let int_stuck_mv = 1000*id50
echo "int_stuck_mv = $&int_stuck_mv"
let stuck_delta_mv = 1000*(iu50 - iu05)
echo "stuck_delta_mv = $&stuck_delta_mv"

* INT SLOPE AFTER INT_RUN
* from 1 us after the reset opens, past its kick, over the next 4 us; the 5 pF case minus the
* 0.5 pF case is M1's current still unsettled at int_run
foreach case u05 u50 d05 d50
  meas tran int_a find v(int$case) at=46u
  meas tran int_b find v(int$case) at=50u
  let int_slope_mv_us = 1000*(int_b - int_a)/4
  echo "int_slope_mv_us = $&int_slope_mv_us"
end
meas tran su05a find v(intu05) at=46u
meas tran su05b find v(intu05) at=50u
meas tran su50a find v(intu50) at=46u
meas tran su50b find v(intu50) at=50u
let int_slope_delta_mv_us = 1000*((su50b - su50a) - (su05b - su05a))/4
echo "int_slope_delta_mv_us = $&int_slope_delta_mv_us"

let stuck_high = iu05
if iu50 > stuck_high
  let stuck_high = iu50
end
if id05 > stuck_high
  let stuck_high = id05
end
if id50 > stuck_high
  let stuck_high = id50
end
let work_low = iw05
if iw50 < work_low
  let work_low = iw50
end
let margin_mv = 1000*(work_low - stuck_high)
echo "margin_mv = $&margin_mv"

* LOAD STEPS
* time from each edge until SN stays within 2 mV of its settled value
foreach k 1 2 3
  meas tran up_end find v(snl$k) at=118u
  meas tran dn_end find v(snl$k) at=225u
  meas tran up_pk min v(snl$k) from=20u to=120u
  let err_up = abs(v(snl$k) - up_end)
  let err_dn = abs(v(snl$k) - dn_end)
  * a step that never settles within 2 mV keeps these 1 s defaults and reads about 1e6 us
  let up_t = 1
  let dn_t = 1
  meas tran up_t when err_up=2m cross=last from=20u to=118u
  meas tran dn_t when err_dn=2m cross=last from=120u to=225u
  let step_settle_us = (up_t - 20u)*1e6
  echo "step_settle_us = $&step_settle_us"
  let step_release_us = (dn_t - 120u)*1e6
  echo "step_release_us = $&step_release_us"
  let step_dip_mv = 1000*(up_end - up_pk)
  echo "step_dip_mv = $&step_dip_mv"
end

* CAL
meas tran sn_wake find v(sncal) at=25u
meas tran vr_wake find v(vrcal) at=25u
let cal_settle_mv = 1000*(sn_wake - vr_wake)
echo "cal_settle_mv = $&cal_settle_mv"
meas tran sn_open find v(sncal) at=45u
meas tran sn_strobe find v(sncal) at=225u
let cal_drift_mv = 1000*(sn_strobe - sn_open)
echo "cal_drift_mv = $&cal_drift_mv"
meas tran q_int integ i(vq) from=45u to=225u
meas tran q_ref integ i(vqr) from=45u to=225u
let cal_ff = 1e15*q_int/1.5/sn_strobe
echo "cal_ff = $&cal_ff"
let cal_ref_ff = 1e15*q_ref/sn_strobe
echo "cal_ref_ff = $&cal_ref_ff"
let cal_err_pct = 100*(cal_ff/cal_ref_ff - 1)
echo "cal_err_pct = $&cal_err_pct"
meas tran i_idle avg i(vis) from=30u to=44u
meas tran vhv_idle find v(vhvc) at=30u
let idle_vhv_uw = 1e6*i_idle*vhv_idle
echo "idle_vhv_uw = $&idle_vhv_uw"
.endc
.end

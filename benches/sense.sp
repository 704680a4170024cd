mintrip_sense: actuation settling, stuck-up reading and load steps

* RIG
* One sense block with its bias nodes made locally, the output switch, the routing and the integrator.
.subckt rig VHV VDD GPS MNS KPS RSS SN OUT CP INT cp=0.5p
XS VHV SN INT VR NB NBC KEEP 0 mintrip_sense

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
NW05 cpw05 0 act_work
NW50 cpw50 0 act_work
NU05 cpu05 0 act_up
NU50 cpu50 0 act_up
XD05 vhv vdd gps mns kps rss snd05 outd05 cpd05 intd05 rig cp=0.5p
XD50 vhv vdd gps mns kps rss snd50 outd50 cpd50 intd50 rig cp=5p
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

.save v(xw05.vr) v(xw50.vr) v(snw05) v(snw50) v(snu05) v(snu50) v(snd05) v(snd50) v(intw05) v(intw50) v(intu05) v(intu50)
.save v(snl1) v(snl2) v(snl3)

.control
tran 20n 226u 0 250n

* SN OVER THE WINDOW
* A stuck switch passes (Cpar + Cact) x dSN through M1, so SN must hold still from the end of blanking to the strobe.
foreach c u05 u50 d05 d50
  meas tran sn_hi max v(sn$c) from=45u to=225u
  meas tran sn_lo min v(sn$c) from=45u to=225u
  let sn_err_mv = 1000*(sn_hi - sn_lo)
  echo "sn_err_mv = $&sn_err_mv"
end

* working switch: SN back at VR by the strobe
meas tran vr_w05 find v(xw05.vr) at=225u
meas tran sn_w05 find v(snw05) at=225u
let sn_return_mv = 1000*abs(sn_w05 - vr_w05)
echo "sn_return_mv = $&sn_return_mv"
meas tran vr_w50 find v(xw50.vr) at=225u
meas tran sn_w50 find v(snw50) at=225u
let sn_return_mv = 1000*abs(sn_w50 - vr_w50)
echo "sn_return_mv = $&sn_return_mv"

meas tran u50_sag min v(snu50) from=10u to=45u
meas tran u50_idle find v(snu50) at=9u
let sn_sag_mv = 1000*(u50_idle - u50_sag)
echo "sn_sag_mv = $&sn_sag_mv"

* INT AT THE STROBE
meas tran iw05 find v(intw05) at=225u
meas tran iw50 find v(intw50) at=225u
meas tran iu05 find v(intu05) at=225u
meas tran iu50 find v(intu50) at=225u
let int_work_mv = 1000*iw05
echo "int_work_mv = $&int_work_mv"
let int_work_mv = 1000*iw50
echo "int_work_mv = $&int_work_mv"
let int_stuck_mv = 1000*iu05
echo "int_stuck_mv = $&int_stuck_mv"
let int_stuck_mv = 1000*iu50
echo "int_stuck_mv = $&int_stuck_mv"
let stuck_delta_mv = 1000*(iu50 - iu05)
echo "stuck_delta_mv = $&stuck_delta_mv"
let margin_mv = 1000*(iw05 - iu05)
if (iw50 - iu50) < (iw05 - iu05)
  let margin_mv = 1000*(iw50 - iu50)
end
echo "margin_mv = $&margin_mv"

* LOAD STEPS
* time from each edge until SN stays within 2 mV of its settled value
foreach k 1 2 3
  meas tran up_end find v(snl$k) at=118u
  meas tran dn_end find v(snl$k) at=225u
  meas tran up_pk min v(snl$k) from=20u to=120u
  let err_up = abs(v(snl$k) - up_end)
  let err_dn = abs(v(snl$k) - dn_end)
  meas tran up_t when err_up=2m cross=last from=20u to=118u
  meas tran dn_t when err_dn=2m cross=last from=120u to=225u
  let step_settle_us = (up_t - 20u)*1e6
  echo "step_settle_us = $&step_settle_us"
  let step_release_us = (dn_t - 120u)*1e6
  echo "step_release_us = $&step_release_us"
  let step_dip_mv = 1000*(up_end - up_pk)
  echo "step_dip_mv = $&step_dip_mv"
end
.endc
.end

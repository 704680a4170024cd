mintrip_sense: actuation settling, stuck readings, load steps and the cal reference
* KLU factors this matrix in less time than Sparse 1.3
.option klu

* RIG
* The driver's own blocks, wired as in mintrip_analog, with the routing behind OUT. The sense block's
* supply, SN at the reference and INT at the integrator are ports, so that the cal case can put
* current probes there. mintrip_pwr sits outside the rig: the cases that stay awake share one, whose
* PD_N is a steady logic level. The sequencer's outputs come from the sources below through 1 kohm.
* VDDS feeds only the sequencer. One case's IL feeds the ladder that sets the comparators' VTH.
.subckt rig VHV VHVS VDD PD_N IG IL DRVS RELS KEEPS RUNS ARMS REFONS SN SNR INT INTC OUT CP cp=0.5p
XBIAS VDD VHV 0 PD_N NB NBC VR IL IG HV_OK mintrip_bias
XLSA VHV 0 DRV GP mintrip_lshift
XLSB VHV 0 REFON GR mintrip_lshift
XLSC VHV 0 BYP GB mintrip_lshift
XOUT VHV SN GP GB REL OUT 0 VDD mintrip_out
XSENSE VHVS SN INT VR NB NBC KEEP 0 SN mintrip_sense
XREF VHV SNR GR ARM 0 VDD mintrip_ref
XINTEG INTC RUN 0 VDD mintrip_integ

RDRV DRVS DRV 1k
RREL RELS REL 1k
RKEEP KEEPS KEEP 1k
RRUN RUNS RUN 1k
RARM ARMS ARM 1k
RREFON REFONS REFON 1k
RBYP BYP 0 1k

RBIAS OUT CP 1meg
CPAR CP 0 {cp}
.ends rig

* ACTUATION RIG
* The comparator's input is part of INT. Its clock is held low: the strobe is not given.
.subckt rigc VHV VDD PD_N IG IL DRVS RELS KEEPS RUNS VTH SN INT OUT CP cp=0.5p
XR VHV VHV VDD PD_N IG IL DRVS RELS KEEPS RUNS 0 0 SN SN INT INT OUT CP rig cp={cp}
XCOMP VDD 0 INT VTH CLK Q mintrip_comp
RCLK CLK 0 1k
.ends rigc

* SUPPLIES AND SEQUENCE
* Stimulus for the sequencer's outputs: rel at 9 us, drv_on at 10 us, keep low and int_run high at
* 45 us. The strobe at 225 us is not given, so that INT is read there without the comparator's kick.
VHV vhv 0 {vhv}
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
VREL rel 0 PWL(0 0 9u 0 9.005u {vdd})
VDRV drv 0 PWL(0 0 10u 0 10.005u {vdd})
VKEEP keep 0 PWL(0 {vdd} 45u {vdd} 45.005u 0)
VRUN run 0 PWL(0 0 45u 0 45.005u {vdd})

.model act_work actuator variant=0
.model act_up actuator variant=1
.model act_down actuator variant=2

* POWER CONTROL OF THE CASES THAT STAY AWAKE
VEN en 0 {vdd}
REN en enr 1k
XPWR vdd 0 enr lo igw05 vdds pornr pdn guard mintrip_pwr

* THRESHOLD
* code 24 from the host through 1 kohm, about 0.35 V
RT5 t5 lo 1k
RT4 t4 vdd 1k
RT3 t3 vdd 1k
RT2 t2 lo 1k
RT1 t1 lo 1k
RT0 t0 lo 1k
XDAC vdd 0 ilw05 pdn t0 t1 t2 t3 t4 t5 vth mintrip_dac

* ACTUATION CASES
XW05 vhv vdd pdn igw05 ilw05 drv rel keep run vth snw05 intw05 outw05 cpw05 rigc cp=0.5p
XW50 vhv vdd pdn igw50 ilw50 drv rel keep run vth snw50 intw50 outw50 cpw50 rigc cp=5p
XU05 vhv vdd pdn igu05 ilu05 drv rel keep run vth snu05 intu05 outu05 cpu05 rigc cp=0.5p
XU50 vhv vdd pdn igu50 ilu50 drv rel keep run vth snu50 intu50 outu50 cpu50 rigc cp=5p
XD05 vhv vdd pdn igd05 ild05 drv rel keep run vth snd05 intd05 outd05 cpd05 rigc cp=0.5p
XD50 vhv vdd pdn igd50 ild50 drv rel keep run vth snd50 intd50 outd50 cpd50 rigc cp=5p
NW05 cpw05 0 act_work
NW50 cpw50 0 act_work
NU05 cpu05 0 act_up
NU50 cpu50 0 act_up
ND05 cpd05 0 act_down
ND50 cpd50 0 act_down

* LOAD STEPS
* The switch is on, KEEP high and INT in reset throughout, with 5 pF behind 1 Mohm. The actuator's
* current is stimulus on OUT through 100 kohm: it steps up at 20 us and back at 120 us.
XL1 vhv vhv vdd pdn igl1 ill1 hi hi hi lo lo lo snl1 snl1 intl1 intl1 outl1 cpl1 rig cp=5p
XL2 vhv vhv vdd pdn igl2 ill2 hi hi hi lo lo lo snl2 snl2 intl2 intl2 outl2 cpl2 rig cp=5p
XL3 vhv vhv vdd pdn igl3 ill3 hi hi hi lo lo lo snl3 snl3 intl3 intl3 outl3 cpl3 rig cp=5p
RL1 outl1 ld1 100k
RL2 outl2 ld2 100k
RL3 outl3 ld3 100k
IL1 ld1 0 PWL(0 0 20u 0 20.01u 10n 120u 10n 120.01u 0)
IL2 ld2 0 PWL(0 0 20u 0 20.01u 1u 120u 1u 120.01u 0)
IL3 ld3 0 PWL(0 0 20u 0 20.01u 10u 120u 10u 120.01u 0)

* CAL
* Production trim: MP off, OUT held low, nothing on SN but the reference. The driver wakes with en
* at 5 us with SN left near VHV by the sleep, keep rises once it is armed, about 5 us later, and at
* 45 us keep falls as int_run and ref_arm rise; ref_on follows at 46 us. VIS, VQ and VQR are
* current probes.
VENC enc 0 PWL(0 0 5u 0 5.005u {vdd})
VKC keepc 0 PWL(0 0 10u 0 10.005u {vdd} 45u {vdd} 45.005u 0)
VARC armc 0 PWL(0 0 45u 0 45.005u {vdd})
VRON refonc 0 PWL(0 0 46u 0 46.005u {vdd})
RENC enc encr 1k
XPWRC vdd 0 encr lo igcal vddsc porncal pdncal guardc mintrip_pwr
VIS vhv vhvs 0
VQR sncal refsw 0
VQ intcal intcap 0
XCAL vhv vhvs vdd pdncal igcal ilcal lo lo keepc run armc refonc sncal refsw intcal intcap outcal cpcal rig cp=0.5p
.ic v(sncal)={vhv}

.save v(snw05) v(snw50) v(snu05) v(snu50) v(snd05) v(snd50)
.save v(intw05) v(intw50) v(intu05) v(intu50) v(intd05) v(intd50)
.save v(snl1) v(snl2) v(snl3) v(vhv) v(sncal) v(xcal.vr) v(intcal) i(vq) i(vqr) i(vis)
.save v(xcal.xsense.g) v(xcal.xsense.f)

.control
tran 20n 226u 0 250n

* SN OF THE STUCK SWITCHES OVER THE WINDOW
* a name of its own for each figure: a measure that fails then prints an empty figure, never the
* one before it
meas tran hi_u05 max v(snu05) from=45u to=225u
meas tran lo_u05 min v(snu05) from=45u to=225u
let sn_err_u05 = 1000*(hi_u05 - lo_u05)
echo "sn_err_mv = $&sn_err_u05"
meas tran hi_u50 max v(snu50) from=45u to=225u
meas tran lo_u50 min v(snu50) from=45u to=225u
let sn_err_u50 = 1000*(hi_u50 - lo_u50)
echo "sn_err_mv = $&sn_err_u50"
meas tran hi_d05 max v(snd05) from=45u to=225u
meas tran lo_d05 min v(snd05) from=45u to=225u
let sn_err_d05 = 1000*(hi_d05 - lo_d05)
echo "sn_err_mv = $&sn_err_d05"
meas tran hi_d50 max v(snd50) from=45u to=225u
meas tran lo_d50 min v(snd50) from=45u to=225u
let sn_err_d50 = 1000*(hi_d50 - lo_d50)
echo "sn_err_mv = $&sn_err_d50"

* SN OF THE WORKING SWITCH BACK BY THE STROBE
meas tran before_w05 find v(snw05) at=9u
meas tran after_w05 find v(snw05) at=225u
let sn_return_w05 = 1000*abs(after_w05 - before_w05)
echo "sn_return_mv = $&sn_return_w05"
meas tran before_w50 find v(snw50) at=9u
meas tran after_w50 find v(snw50) at=225u
let sn_return_w50 = 1000*abs(after_w50 - before_w50)
echo "sn_return_mv = $&sn_return_w50"

* INT AT THE STROBE
meas tran iw05 find v(intw05) at=225u
meas tran iw50 find v(intw50) at=225u
meas tran iu05 find v(intu05) at=225u
meas tran iu50 find v(intu50) at=225u
meas tran id05 find v(intd05) at=225u
meas tran id50 find v(intd50) at=225u
let int_work_w05 = 1000*iw05
echo "int_work_mv = $&int_work_w05"
let int_work_w50 = 1000*iw50
echo "int_work_mv = $&int_work_w50"
let int_stuck_u05 = 1000*iu05
echo "int_stuck_mv = $&int_stuck_u05"
let int_stuck_u50 = 1000*iu50
echo "int_stuck_mv = $&int_stuck_u50"
let int_stuck_d05 = 1000*id05
echo "int_stuck_mv = $&int_stuck_d05"
let int_stuck_d50 = 1000*id50
echo "int_stuck_mv = $&int_stuck_d50"
let stuck_delta_mv = 1000*(iu50 - iu05)
echo "stuck_delta_mv = $&stuck_delta_mv"

* INT SLOPE AFTER INT_RUN
* from 1 us after the reset opens, past its kick, over the next 4 us; the 5 pF case minus the
* 0.5 pF case is M1's current still unsettled at int_run
meas tran int_a_u05 find v(intu05) at=46u
meas tran int_b_u05 find v(intu05) at=50u
let int_slope_u05 = 1000*(int_b_u05 - int_a_u05)/4
echo "int_slope_mv_us = $&int_slope_u05"
meas tran int_a_u50 find v(intu50) at=46u
meas tran int_b_u50 find v(intu50) at=50u
let int_slope_u50 = 1000*(int_b_u50 - int_a_u50)/4
echo "int_slope_mv_us = $&int_slope_u50"
meas tran int_a_d05 find v(intd05) at=46u
meas tran int_b_d05 find v(intd05) at=50u
let int_slope_d05 = 1000*(int_b_d05 - int_a_d05)/4
echo "int_slope_mv_us = $&int_slope_d05"
meas tran int_a_d50 find v(intd50) at=46u
meas tran int_b_d50 find v(intd50) at=50u
let int_slope_d50 = 1000*(int_b_d50 - int_a_d50)/4
echo "int_slope_mv_us = $&int_slope_d50"
let int_slope_delta_mv_us = int_slope_u50 - int_slope_u05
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
* a step that never settles within 2 mV keeps the 1 s defaults and reads about 1e6 us
meas tran up_end_1 find v(snl1) at=118u
meas tran dn_end_1 find v(snl1) at=225u
meas tran up_pk_1 min v(snl1) from=20u to=120u
let err_up_1 = abs(v(snl1) - up_end_1)
let err_dn_1 = abs(v(snl1) - dn_end_1)
let up_t_1 = 1
let dn_t_1 = 1
meas tran up_t_1 when err_up_1=2m cross=last from=20u to=118u
meas tran dn_t_1 when err_dn_1=2m cross=last from=120u to=225u
let step_settle_1 = (up_t_1 - 20u)*1e6
echo "step_settle_us = $&step_settle_1"
let step_release_1 = (dn_t_1 - 120u)*1e6
echo "step_release_us = $&step_release_1"
let step_dip_1 = 1000*(up_end_1 - up_pk_1)
echo "step_dip_mv = $&step_dip_1"
meas tran up_end_2 find v(snl2) at=118u
meas tran dn_end_2 find v(snl2) at=225u
meas tran up_pk_2 min v(snl2) from=20u to=120u
let err_up_2 = abs(v(snl2) - up_end_2)
let err_dn_2 = abs(v(snl2) - dn_end_2)
let up_t_2 = 1
let dn_t_2 = 1
meas tran up_t_2 when err_up_2=2m cross=last from=20u to=118u
meas tran dn_t_2 when err_dn_2=2m cross=last from=120u to=225u
let step_settle_2 = (up_t_2 - 20u)*1e6
echo "step_settle_us = $&step_settle_2"
let step_release_2 = (dn_t_2 - 120u)*1e6
echo "step_release_us = $&step_release_2"
let step_dip_2 = 1000*(up_end_2 - up_pk_2)
echo "step_dip_mv = $&step_dip_2"
meas tran up_end_3 find v(snl3) at=118u
meas tran dn_end_3 find v(snl3) at=225u
meas tran up_pk_3 min v(snl3) from=20u to=120u
let err_up_3 = abs(v(snl3) - up_end_3)
let err_dn_3 = abs(v(snl3) - dn_end_3)
let up_t_3 = 1
let dn_t_3 = 1
meas tran up_t_3 when err_up_3=2m cross=last from=20u to=118u
meas tran dn_t_3 when err_dn_3=2m cross=last from=120u to=225u
let step_settle_3 = (up_t_3 - 20u)*1e6
echo "step_settle_us = $&step_settle_3"
let step_release_3 = (dn_t_3 - 120u)*1e6
echo "step_release_us = $&step_release_3"
let step_dip_3 = 1000*(up_end_3 - up_pk_3)
echo "step_dip_mv = $&step_dip_3"

* CAL
* SN's swing in the cal state, from the sink's turn-on with KEEP to ref_on
meas tran cal_sn_hi max v(sncal) from=10.005u to=46u
meas tran cal_sn_lo min v(sncal) from=10.005u to=46u
let cal_sn_pp_mv = 1000*(cal_sn_hi - cal_sn_lo)
echo "cal_sn_pp_mv = $&cal_sn_pp_mv"
meas tran sn_wake find v(sncal) at=25u
meas tran vr_wake find v(xcal.vr) at=25u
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
meas tran vhv_idle find v(vhv) at=30u
let idle_vhv_uw = 1e6*i_idle*vhv_idle
echo "idle_vhv_uw = $&idle_vhv_uw"
.endc
.end

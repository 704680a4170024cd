mintrip_sense: loop gain of the SN loop and of the output-cascode loop

* RIG
* The driver's own blocks, wired as in mintrip_analog, with the SN loop broken at the sense block's
* input SNS: 1 GH from SN to SNS holds the operating point and 1 F feeds the stimulus, so
* T = -v(SN)/v(SNS). The cascode loop is not broken: it is taken from the follower response of D2
* to SN as T = H / (1 - H). The sequencer's outputs are stimulus, DC levels from {vdd} through 1 kohm.
* VDDS feeds only the sequencer. The comparator's input is part of INT, with its clock held low. One
* case's IL feeds the ladder that sets the comparators' VTH.
.subckt rig VHV VDD SN CP SNS VTH IL PD_N cp=0.5p iload=10n drv=1 rel=1 keep=0 run=0 arm=0 refon=0 byp=0
XPWR VDD 0 EN DRV IG VDDS POR_N PD_N GUARD mintrip_pwr
XBIAS VDD VHV 0 PD_N NB NBC VR IL IG HV_OK mintrip_bias
XLSA VHV 0 DRV GP mintrip_lshift
XLSB VHV 0 REFON GR mintrip_lshift
XLSC VHV 0 BYP GB mintrip_lshift
XOUT VHV SN GP GB REL OUT 0 VDD mintrip_out
XSENSE VHV SN INT VR NB NBC KEEP 0 SNS mintrip_sense
XREF VHV SN GR ARM 0 VDD mintrip_ref
XINTEG INT RUN 0 VDD mintrip_integ
XCOMP VDD 0 INT VTH CLK Q mintrip_comp

* LOOP BREAK
LBRK SN SNS 1G
CINJ SNS INJ 1
VINJ INJ 0 DC 0 AC 1

* SEQUENCER LEVELS
VEN ENS 0 {vdd}
REN ENS EN 1k
VDRV DRVS 0 {drv*vdd}
RDRV DRVS DRV 1k
VREL RELS 0 {rel*vdd}
RREL RELS REL 1k
VKEEP KEEPS 0 {keep*vdd}
RKEEP KEEPS KEEP 1k
VRUN RUNS 0 {run*vdd}
RRUN RUNS RUN 1k
VARM ARMS 0 {arm*vdd}
RARM ARMS ARM 1k
VREFON REFONS 0 {refon*vdd}
RREFON REFONS REFON 1k
VBYP BYPS 0 {byp*vdd}
RBYP BYPS BYP 1k
RCLK CLK 0 1k

* ROUTING AND LOAD
* The actuator's current is a DC sink on OUT, so it flows through MP as in the driver.
RBIAS OUT CP 1meg
CPAR CP 0 {cp}
RLOAD OUT LD 100k
ILOAD LD 0 {iload}
.ends rig

VHV vhv 0 {vhv}
VDD vdd 0 {vdd}

* THRESHOLD
* code 24 from the host through 1 kohm, about 0.35 V
RT5 t5 0 1k
RT4 t4 vdd 1k
RT3 t3 vdd 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
XDAC vdd 0 ila pdna t0 t1 t2 t3 t4 t5 vth mintrip_dac

* LIGHTEST AND HEAVIEST LOAD, 0.5 pF AND 5 pF, IN THE WINDOW
* KEEP low. RUN is held low in every case, so that INT sits at the window start's 0 V through the
* integrator's own reset: with RUN high INT rests on the clamp near 1.8 V at DC, beyond any reading.
XA vhv vdd sna cpa snsa vth ila pdna rig cp=0.5p iload=10n
XB vhv vdd snb cpb snsb vth ilb pdnb rig cp=5p iload=10n
XC vhv vdd snc cpc snsc vth ilc pdnc rig cp=0.5p iload=10u
XD vhv vdd snd cpd snsd vth ild pdnd rig cp=5p iload=10u

* BLANKING AT 10 nA, AND THE CAL STATE (MP OFF, OUT HELD LOW, NOTHING BUT THE KEEPER ON SN)
XE vhv vdd sne cpe snse vth ile pdne rig cp=0.5p iload=10n keep=1
XF vhv vdd snf cpf snsf vth ilf pdnf rig cp=5p iload=10n keep=1
XG vhv vdd sng cpg snsg vth ilg pdng rig cp=0.5p iload=0 keep=1 drv=0 rel=0

.control
ac dec 40 10 100meg

* SN LOOP
* a name of its own for each case: a measure that fails then prints an empty figure, never the
* one before it
let tdb_a = db(-v(sna)/v(snsa))
let tph_a = 180/pi*cph(-v(sna)/v(snsa))
meas ac fc_a when tdb_a=0 fall=last
meas ac phc_a find tph_a at=fc_a
let pm_a = 180 + phc_a
if pm_a > 180
  let pm_a = pm_a - 360
end
echo "phase_margin_deg = $&pm_a"
let unity_a = fc_a/1e3
echo "unity_gain_khz = $&unity_a"
let tdb_b = db(-v(snb)/v(snsb))
let tph_b = 180/pi*cph(-v(snb)/v(snsb))
meas ac fc_b when tdb_b=0 fall=last
meas ac phc_b find tph_b at=fc_b
let pm_b = 180 + phc_b
if pm_b > 180
  let pm_b = pm_b - 360
end
echo "phase_margin_deg = $&pm_b"
let unity_b = fc_b/1e3
echo "unity_gain_khz = $&unity_b"
let tdb_c = db(-v(snc)/v(snsc))
let tph_c = 180/pi*cph(-v(snc)/v(snsc))
meas ac fc_c when tdb_c=0 fall=last
meas ac phc_c find tph_c at=fc_c
let pm_c = 180 + phc_c
if pm_c > 180
  let pm_c = pm_c - 360
end
echo "phase_margin_deg = $&pm_c"
let unity_c = fc_c/1e3
echo "unity_gain_khz = $&unity_c"
let tdb_d = db(-v(snd)/v(snsd))
let tph_d = 180/pi*cph(-v(snd)/v(snsd))
meas ac fc_d when tdb_d=0 fall=last
meas ac phc_d find tph_d at=fc_d
let pm_d = 180 + phc_d
if pm_d > 180
  let pm_d = pm_d - 360
end
echo "phase_margin_deg = $&pm_d"
let unity_d = fc_d/1e3
echo "unity_gain_khz = $&unity_d"
let tdb_e = db(-v(sne)/v(snse))
let tph_e = 180/pi*cph(-v(sne)/v(snse))
meas ac fc_e when tdb_e=0 fall=last
meas ac phc_e find tph_e at=fc_e
let pm_e = 180 + phc_e
if pm_e > 180
  let pm_e = pm_e - 360
end
echo "phase_margin_deg = $&pm_e"
let unity_e = fc_e/1e3
echo "unity_gain_khz = $&unity_e"
let tdb_f = db(-v(snf)/v(snsf))
let tph_f = 180/pi*cph(-v(snf)/v(snsf))
meas ac fc_f when tdb_f=0 fall=last
meas ac phc_f find tph_f at=fc_f
let pm_f = 180 + phc_f
if pm_f > 180
  let pm_f = pm_f - 360
end
echo "phase_margin_deg = $&pm_f"
let unity_f = fc_f/1e3
echo "unity_gain_khz = $&unity_f"
let tdb_g = db(-v(sng)/v(snsg))
let tph_g = 180/pi*cph(-v(sng)/v(snsg))
meas ac fc_g when tdb_g=0 fall=last
meas ac phc_g find tph_g at=fc_g
let pm_g = 180 + phc_g
if pm_g > 180
  let pm_g = pm_g - 360
end
echo "phase_margin_deg = $&pm_g"
let unity_g = fc_g/1e3
echo "unity_gain_khz = $&unity_g"

* CASCODE LOOP
let hc = v(xa.xsense.d2)/v(sna)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let cascode_margin_deg = 180 + phcc
echo "cascode_margin_deg = $&cascode_margin_deg"
let cascode_unity_khz = fcc/1e3
echo "cascode_unity_khz = $&cascode_unity_khz"
let hc = v(xb.xsense.d2)/v(snb)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let cascode_margin_deg = 180 + phcc
echo "cascode_margin_deg = $&cascode_margin_deg"
let cascode_unity_khz = fcc/1e3
echo "cascode_unity_khz = $&cascode_unity_khz"
let hc = v(xc.xsense.d2)/v(snc)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let cascode_margin_deg = 180 + phcc
echo "cascode_margin_deg = $&cascode_margin_deg"
let cascode_unity_khz = fcc/1e3
echo "cascode_unity_khz = $&cascode_unity_khz"
let hc = v(xd.xsense.d2)/v(snd)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let cascode_margin_deg = 180 + phcc
echo "cascode_margin_deg = $&cascode_margin_deg"
let cascode_unity_khz = fcc/1e3
echo "cascode_unity_khz = $&cascode_unity_khz"
.endc
.end

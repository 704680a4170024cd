mintrip_sense: loop gain of the SN loop and of the output-cascode loop

* RIG
* The SN loop is broken at the OTA's sense input: 1 GH from SN to SNS holds the operating point and
* 1 F feeds the stimulus, so T = -v(SN)/v(SNS). The cascode loop is not broken: it is taken from the
* follower response of D2 to SN as T = H / (1 - H).
.subckt rig VHV VDD SN CP SNS cp=0.5p iload=10n keep=0 gp=-4
XS VHV SN INT VR NB NBC KEEP 0 SNS mintrip_sense
LBRK SN SNS 1G
CINJ SNS INJ 1
VINJ INJ 0 DC 0 AC 1
VKEEP KEEP 0 {keep}

INB VDD NB 1u
XMNB NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
INBC VDD NBC 0.5u
XMNC NBC NBC NCS 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XMNS NCS NCS 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
RVR VHV VR 500k
IVR VR 0 2u

VGP GP VHV {gp}
XMP OUT GP SN VHV sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
RBIAS OUT CP 1meg
CPAR CP 0 {cp}
RLOAD SN LD 100k
ILOAD LD 0 {iload}

XCI INT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
VINT INT 0 0.3
.ends rig

VHV vhv 0 {vhv}
VDD vdd 0 {vdd}

* LIGHTEST AND HEAVIEST LOAD, 0.5 pF AND 5 pF, KEEP LOW
XA vhv vdd sna cpa snsa rig cp=0.5p iload=10n
XB vhv vdd snb cpb snsb rig cp=5p iload=10n
XC vhv vdd snc cpc snsc rig cp=0.5p iload=10u
XD vhv vdd snd cpd snsd rig cp=5p iload=10u

* KEEP HIGH AT 10 nA, AND THE CAL STATE (MP OFF, NOTHING BUT THE KEEPER ON SN)
XE vhv vdd sne cpe snse rig cp=0.5p iload=10n keep=1.8
XF vhv vdd snf cpf snsf rig cp=5p iload=10n keep=1.8
XG vhv vdd sng cpg snsg rig cp=0.5p iload=0 keep=1.8 gp=0

.control
ac dec 40 10 100meg

* SN LOOP
foreach case a b c d e f g
  let tsn = -v(sn$case)/v(sns$case)
  let tdb = db(tsn)
  let tph = 180/pi*cph(tsn)
  meas ac fc when tdb=0 fall=last
  meas ac phc find tph at=fc
  let phase_margin_deg = 180 + phc
  if phase_margin_deg > 180
    let phase_margin_deg = phase_margin_deg - 360
  end
  echo "phase_margin_deg = $&phase_margin_deg"
  let unity_gain_khz = fc/1e3
  echo "unity_gain_khz = $&unity_gain_khz"
end

* CASCODE LOOP
let hc = v(xa.xs.d2)/v(sna)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let cascode_margin_deg = 180 + phcc
echo "cascode_margin_deg = $&cascode_margin_deg"
let cascode_unity_khz = fcc/1e3
echo "cascode_unity_khz = $&cascode_unity_khz"
let hc = v(xb.xs.d2)/v(snb)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let cascode_margin_deg = 180 + phcc
echo "cascode_margin_deg = $&cascode_margin_deg"
let cascode_unity_khz = fcc/1e3
echo "cascode_unity_khz = $&cascode_unity_khz"
let hc = v(xc.xs.d2)/v(snc)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let cascode_margin_deg = 180 + phcc
echo "cascode_margin_deg = $&cascode_margin_deg"
let cascode_unity_khz = fcc/1e3
echo "cascode_unity_khz = $&cascode_unity_khz"
let hc = v(xd.xs.d2)/v(snd)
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

mintrip_sense: loop gain of the SN loop and of the output-cascode loop

* RIG
* The loop is not broken: VR carries a 1 V AC stimulus, and each loop gain is taken from its closed-loop
* follower response H as T = H / (1 - H) (SN against VR for the SN loop, D2 against SN for the cascode).
.subckt rig VHV VDD SN CP cp=0.5p iload=10n
XS VHV SN INT VR NB NBC 0 0 mintrip_sense

INB VDD NB 1u
XMNB NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
INBC VDD NBC 0.5u
XMNC NBC NBC NCS 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XMNS NCS NCS 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
VAC VHV VRTOP DC 0 AC 1
RVR VRTOP VR 500k
IVR VR 0 2u

VGP GP VHV -4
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

* LIGHTEST AND HEAVIEST LOAD, 0.5 pF AND 5 pF
XA vhv vdd sna cpa rig cp=0.5p iload=10n
XB vhv vdd snb cpb rig cp=5p iload=10n
XC vhv vdd snc cpc rig cp=0.5p iload=10u
XD vhv vdd snd cpd rig cp=5p iload=10u

.control
ac dec 40 100 100meg

* case a
let hsn = v(sna)/v(xa.vr)
let tsn = hsn/(1 - hsn)
let tdb = db(tsn)
let tph = 180/pi*cph(tsn)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let phase_margin_deg = 180 + phc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fc/1e3
echo "unity_gain_khz = $&unity_gain_khz"
let hc = v(xa.xs.d2)/v(sna)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let phase_margin_deg = 180 + phcc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fcc/1e3
echo "unity_gain_khz = $&unity_gain_khz"

* case b
let hsn = v(snb)/v(xb.vr)
let tsn = hsn/(1 - hsn)
let tdb = db(tsn)
let tph = 180/pi*cph(tsn)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let phase_margin_deg = 180 + phc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fc/1e3
echo "unity_gain_khz = $&unity_gain_khz"
let hc = v(xb.xs.d2)/v(snb)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let phase_margin_deg = 180 + phcc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fcc/1e3
echo "unity_gain_khz = $&unity_gain_khz"

* case c
let hsn = v(snc)/v(xc.vr)
let tsn = hsn/(1 - hsn)
let tdb = db(tsn)
let tph = 180/pi*cph(tsn)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let phase_margin_deg = 180 + phc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fc/1e3
echo "unity_gain_khz = $&unity_gain_khz"
let hc = v(xc.xs.d2)/v(snc)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let phase_margin_deg = 180 + phcc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fcc/1e3
echo "unity_gain_khz = $&unity_gain_khz"

* case d
let hsn = v(snd)/v(xd.vr)
let tsn = hsn/(1 - hsn)
let tdb = db(tsn)
let tph = 180/pi*cph(tsn)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let phase_margin_deg = 180 + phc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fc/1e3
echo "unity_gain_khz = $&unity_gain_khz"
let hc = v(xd.xs.d2)/v(snd)
let tc = hc/(1 - hc)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fcc when tcdb=0 fall=last
meas ac phcc find tcph at=fcc
let phase_margin_deg = 180 + phcc
echo "phase_margin_deg = $&phase_margin_deg"
let unity_gain_khz = fcc/1e3
echo "unity_gain_khz = $&unity_gain_khz"
.endc
.end

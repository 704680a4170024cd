* mintrip_sense: OTA-regulated cascode PMOS sense mirror, 1 : 1.5 (design review R1, R2).
* M1 delivers the actuation current into SN; an HV-domain OTA drives the shared gate G so that SN sits at
* VR (VHV - 1.0 V) whatever the current, so SN does not creep as the current falls (a bare diode's Vsg
* falls as log(1/t)). M2 (1.5 x M1) copies the current through the cascode MC into INT. MC's gate is the
* gate is driven by a second, slow OTA (OTA2) that holds M2's drain D2 at SN, so M2's Vds equals M1's: the
* drain-extended devices show a strong DIBL (beta read 2.8 with D2 0.85 V below SN).
* KEEP high: a keeper of about 3 nA on SN biases M1 so the loop holds SN between actuations; it is off
* during integration. In sleep (NB = 0) the OTA has no tail current: its PMOS load leaks G up to VHV, so
* M1 and M2 are off; OTA2's load leaks MC's gate up the same way (design review R13).
* Ports: VHV SN INT VR NB NBC KEEP VSS (NBC unused in this cut: the tail is not cascoded).
.subckt mintrip_sense VHV SN INT VR NB NBC KEEP VSS
* --- mirror: units of W=5 L=4 (20 um2 each: 2.7 mV sigma Vt a unit; long L for output resistance and
* weak-inversion matching); M1 = 2 units, M2 = 3 units gives beta = 1.5 by unit count
XM1A SN G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM1B SN G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2A D2 G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2B D2 G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2C D2 G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
* output cascode: W=15 carries up to 15 uA with Vsg near 1.2 V; L=1 keeps its gate load small. Its Vsd is
* 8 to 9 V, where the kit's model gives a large impact-ionisation current into the well (1.5 x Id at 8.5 V):
* the well is tied to its source D2 (an n-well of its own), so that current is drawn from D2 too and INT
* receives exactly M2's current
XMC INT GC D2 D2 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6
* --- OTA: NMOS pair (SN on the diode side, so G rises when SN rises), PMOS mirror load, NB tail
* pair W=4 L=2: 0.5 uA each in moderate inversion (gm about 12 uS), Vgs about 0.9 V
XNA XA SN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XNB G VR T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
* load W=2 L=4: low gm against the pair's, leaks G to VHV when the tail is off
XPA XA XA VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XPB G XA VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
* tail: the bias block's 1 uA unit sink (W=2 L=2 at NB)
XNT T NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
* compensation: G is the dominant pole through CC (2 pF, 31.6 um square) with RZ in series: the zero at
* 1/(RZ CC) damps the two-integrator loop (G and a capacitive SN). First cut: at 10 nA and 1 uA the SN step
* settles within 5 mV; at 10 uA of load it still rings by +/-0.2 V (open, see the design notes)
XRZ G GZ VSS sky130_fd_pr__res_high_po w=0.35 l=323
XCC GZ VHV sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* --- OTA2: holds D2 at SN through MC's gate GC. MC is a source follower from GC to D2, so this loop has one
* slow pole at GC: OTA2's gm / CC2 (about 0.3 Mrad/s) stays below MC's gm / C(D2) down to a few nA
* pair W=4 L=2 as in the main OTA; tail W=2 L=20 at NB: about 0.1 uA, a low gm for a slow loop
XNC XC SN T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XND GC D2 T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XPC XC XC VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XPD GC XC VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XNT2 T2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
* CC2: 1 pF from GC to VHV (dominant pole of OTA2's loop)
XCC2 GC VHV sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* --- keeper: about 3.6 nA on SN while KEEP is high. The current is set by five W=0.42 L=20 sinks in series
* at NB (about 1/280 of the 1 uA unit), switched by K0 (gate KEEP, 1.8 V logic). An NMOS with 9 V across it
* at nA carried 3.4 x its current by impact ionisation into the substrate, so KT, an NMOS cascode whose gate
* is the OTA's tail T (about 6.8 V), takes the top 3 V and K0 sees about 5 V (2 % extra). KEEP low leaves
* K0's leakage (about 20 pA at 27 C) on SN
XKT SN T KS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XK0 KS KEEP K1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XK1 K1 NB K2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK2 K2 NB K3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK3 K3 NB K4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK4 K4 NB K5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK5 K5 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends mintrip_sense

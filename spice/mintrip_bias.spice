* mintrip_bias: beta-multiplier bias with start-up, power-down and the HV_OK detector
*
* Ports
*   VDD VHV VSS  supplies (1.62..1.98 V, 8..10 V, 0)
*   PD_N   1.8 V logic, low = sleep: every current off, NB NBC IL HV_OK at 0, VR at VHV
*   NB     gate of the HV unit sink (nfet_g5v0d10v5 W=2 L=2, source VSS): 1.0 uA per unit
*   NBC    gate of a same-size HV cascode above a unit sink: NB + about 0.45 V
*   VR     VHV - 1.0 V (2 x 0.25 uA.. see below), drives MOS gates only; VHV in sleep
*   IL     1.00 uA sourced from VDD into the trim ladder, compliance 0..0.75 V
*   HV_OK  1.8 V logic: high once VHV > about 6.5 V, low again below about 6.0 V
*
* Core: weak-inversion beta multiplier, I0 = n UT ln(8) / RBM = 0.5 uA at tt (PTAT).
* Every output is a copy of I0 in unit PMOS (pfet_01v8_lvt W=4 L=2, 0.5 uA each):
*   IL 2 units, NB feed 2 units, NBC feed 1 unit, HV_OK comparator load 1 unit.
* VR branch: 2 HV unit sinks (2 x 1.0 uA) under an HV cascode pull 2.0 uA from VHV
* through RVR1 (500 k: VR = VHV - 1.0 V) and RVR2 (500 k more: VR2 = VHV - 2.0 V, the
* gate of the HV_OK divider's top switch). VHV - VR = 4 I0 RVR1 = 4 n UT ln(8) RVR1/RBM:
* a ratio of two res_high_po, so the resistors' corner drops out (PTAT remains, R6/R15).
* HV_OK: 36 Mohm res_high_po divider switched at its top (0.28 uA at 10 V, nothing in
* sleep, every divider node at 0 V in sleep) into a current comparator whose threshold is
* the core's own NG (an nfet of MN1's size loaded by one unit I0); hysteresis by shorting
* the divider's bottom segment while HV_OK is low.
* Sleep: PG to VDD, NG NB NBC to VSS, X (start-up) precharged to VDD; the start-up kick
* (MSU1 while X is still high) pulls PG down as PD_N rises; MSU3 then discharges X once NG
* has risen, so the start-up draws nothing when running.
*
* Resistors: res_high_po w = 0.35 um, R = 997 ohm/um (l + 0.247) + 0.72 k (head), tt.

.subckt mintrip_bias VDD VHV VSS PD_N NB NBC VR IL IG HV_OK RBM_L=149.5 RDT_L=3309 RDB_L=3000 RDH_L=270

*** power-down control (VDD domain)
* PDB = not PD_N; L = 0.5 keeps the always-on pair's leakage low at ff 85 C
XIPN  PDB PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XIPP  PDB PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

*** beta multiplier core (I0 = 0.5 uA per branch)
* PMOS mirror, lvt: Vsg 0.52 V at 0.5 uA leaves PG at 1.1 V, MN2 saturated at 1.62 V
XMP1  PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XMP2  NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* MN1 diode: W/L = 2 keeps 0.5 uA in weak inversion, L = 2 for matching and low CLM
XMN1  NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* MN2 = 8 x MN1 (separate instances): dVgs = n UT ln 8, about 75 mV across RBM
XMN2A PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2B PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2C PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2D PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2E PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2F PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2G PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2H PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* RBM sets I0: length trimmed in simulation for 0.5 uA at tt 27 C
XRBM  RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=RBM_L

*** start-up (no static current)
* precharge X to VDD in sleep; minimum device, it only charges a few fF
XSU0  X PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* kick: while X is high after PD_N rises, MSU1-MSU2 pull PG down (all PMOS on)
XSU1  PG X SUK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSU2  SUK PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* once NG is up, MSU3 discharges X and holds it low: the kick ends
XSU3  X NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

*** power-down switches
* PG to VDD in sleep: every PMOS copy off
XPD1  PG PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* NG, NB, NBC to VSS in sleep: every sink off, VR floats to VHV
XPD2  NG PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XPD3  NB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XPD4  NBC PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

*** IL: 2 unit PMOS = 1.00 uA into the ladder
XIL1  IL PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XIL2  IL PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6

*** IG: about 5 nA sink, 1/100 of MN1 by geometry
XIG1  IG NG IG1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.5
XIG2  IG1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.5

*** NB: 1.0 uA (2 units) into a diode of the users' unit sink (HV W=2 L=2)
XNF1  NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XNF2  NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* the reference unit: same W, L as the users' sinks, so NB copies 1.0 uA into each
XMNB  NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** NBC: 0.5 uA (1 unit) into a half HV unit (same current density as NB's diode)
*** stacked on an lvt diode: NBC = NB + dVt(body) + Vgs(lvt) = NB + about 0.45 V
XNCF  NBC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* half unit: W=1 L=2 at 0.5 uA has the Vgs of the unit at 1 uA
XMNC  NBC NBC NCS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
* wide lvt diode in weak inversion: about 0.4 V, the cascode's Vds headroom
XMNS  NCS NCS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1

*** VR branch from VHV: 2.0 uA through RVR1 (VR) and RVR2 (VR2)
* RVR1: 500 k, 2 x 250 k segments (matched to RBM's width): VHV - VR = 1.0 V at 2.0 uA
XRV1A VHV RV1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRV1B RV1 VR VSS sky130_fd_pr__res_high_po w=0.35 l=250
* RVR2: 500 k more, VR2 = VHV - 2.0 V gates the divider's top switch (Vsg 2 V when on)
XRV2A VR RV2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRV2B RV2 VR2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
* HV cascode (2 units wide for 2 uA): holds 6..8 V off the sinks, Vgs <= 1.5 V
XVCA  VR2 NBC VCS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
* two unit sinks on NB: 2 x 1.0 uA
XVS1  VCS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVS2  VCS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** HV_OK divider: VHV -> top switch -> 10 x 3.3 M -> TAP -> RDB -> RDH -> VSS
* top switch, HV PMOS: off (gate at VHV) in sleep, so every divider node sits at 0 V
XDTS  DT VR2 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* top string: 33 Mohm, 0.28 uA at 10 V (<= 0.3 uA); ten segments model its distributed C
XD01  DT  D1 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD02  D1  D2 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD03  D2  D3 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD04  D3  D4 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD05  D4  D5 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD06  D5  D6 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD07  D6  D7 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD08  D7  D8 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD09  D8  D9 VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
XD10  D9  TAP VSS sky130_fd_pr__res_high_po w=0.35 l=RDT_L
* bottom: TAP = NG's value at VHV = 6.5 V with RDH shorted (HV_OK low)
XDB   TAP DH VSS sky130_fd_pr__res_high_po w=0.35 l=RDB_L
* hysteresis segment: in series once HV_OK is high, so VHV must fall to about 6.0 V
XDH   DH VSS VSS sky130_fd_pr__res_high_po w=0.35 l=RDH_L
* its short while HV_OK is low (Vds < 30 mV, Ron << RDH)
XDHS  DH HVOKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

*** HV_OK comparator: TAP against NG, as currents
* input: MN1's size at MN1's current, so the trip point is TAP = NG
XCN   CO TAP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* load: one unit I0
XCP   CO PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* CO to VDD in sleep (reads "VHV low" as the bias wakes)
XCPD  CO PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* HOR = NOR(CO, PDB): long devices limit the crowbar while CO moves slowly
XOP1  HO1 CO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XOP2  HOR PDB HO1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XON1  HOR CO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XON2  HOR PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
* HVOKB (hysteresis switch gate) and the HV_OK output, L = 0.5 for sleep leakage
XB1N  HVOKB HOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB1P  HVOKB HOR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XB2N  HV_OK HVOKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB2P  HV_OK HVOKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

.ends mintrip_bias

.subckt mintrip_bias VDD VHV VSS PD_N NB NBC VR IL IG HV_OK RBM_L=149.5 RDT_L=914 RDB_L=902 RDH_L=81 RZ_L=443 RIL_L=1070

* POWER-DOWN CONTROL
* L = 0.5 keeps this always-on pair's leakage low at ff 85 C
XIPN  PDB PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XIPP  PDB PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* BETA MULTIPLIER
* I0 = n UT ln(8) / RBM = 0.5 uA a branch, PTAT; every output below is a copy of I0 in unit PMOS
* lvt mirror: Vsg 0.52 V at 0.5 uA leaves MN2 saturated at 1.62 V
XMP1  PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XMP2  NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* W/L = 2 keeps 0.5 uA in weak inversion, L = 2 for matching and low CLM
XMN1  NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* 8 x MN1 as separate instances: about 75 mV across RBM
XMN2A PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2B PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2C PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2D PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2E PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2F PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2G PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN2H PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* length set in simulation for 0.5 uA at tt 27 C
XRBM  RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=RBM_L

* START-UP
* X is precharged in sleep; the kick pulls PG down as PD_N rises and ends once NG is up, so the
* start-up draws nothing while running
XSU0  X PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* With PD_N rising together with VDD nothing precharged X and the core stayed off. This weak pull-up
* is on while NBC is low and passes a few nA once NBC sits 0.4 to 0.8 V below VDD.
XSU4  X NG SU4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16
XSU5  SU4 NG SU5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16
XSU6  SU5 NG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16
XSU1  PG X SUK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSU2  SUK PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSU3  X NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1

* POWER-DOWN SWITCHES
XPD1  PG PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XPD2  NG PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XPD3  NB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XPD4  NBC PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* CTAT CURRENT
* The PNP's Vbe is copied onto RZ by a follower whose Vgs is cancelled by a diode of the same
* density stacked on the PNP, so no loop is needed. RZ and the other res_high_po cancel in every
* ratio below, which leaves Vbe, falling about 0.3 %/K, against the beta multiplier's rising PTAT.
XCB1  CB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XCFD  CB CB QE VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XQ1   VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
* three units of the diode: about 1.5 uA at the diode's density
XCFA  CP CB RZ VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XCFB  CP CB RZ VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XCFC  CP CB RZ VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XRZ   RZ VSS VSS sky130_fd_pr__res_high_po w=0.35 l=RZ_L
XCD0  CP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XPD5  CP PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* CB goes low in sleep: held at VDD, the followers would pass VDD / RZ and feed the PNP
XPD6  CB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* FLAT CURRENT, VR SINK GATE NZ
* 0.5 uA PTAT plus 1.5 uA CTAT, the mix at which VHV - VR is the same at 0 C and 85 C
XZP1  NZ PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XZC1  NZ CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
XMZA  NZ NZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZB  NZ NZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD7  NZ PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* FLAT CURRENT, RELEASE TIMER GATE NT
* CTAT alone: it offsets the narrow IG sinks' own rise with temperature and the MIM corner
XTC1  NT CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.6 as=4.6 pd=32.6 ps=32.6
* three MN1 units at 1.5 uA: the density that the IG sinks were sized against
XMTA  NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMTB  NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMTC  NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XPD8  NT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* LADDER CURRENT IL
* (VHV - 0.5 V) / RIL: the threshold scales with the actuation voltage VR = VHV - 1 V within 2 %
* from 8 to 10 V, and RIL cancels the ladder's corner and temperature. Ten segments, 1 uA at 10 V.
XRL01 VHV RL1 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL02 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL03 RL2 RL3 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL04 RL3 RL4 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL05 RL4 RL5 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL06 RL5 RL6 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL07 RL6 RL7 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL08 RL7 RL8 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL09 RL8 RL9 VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
XRL10 RL9 RLB VSS sky130_fd_pr__res_high_po w=0.35 l=RIL_L
* 5 V switch: it holds VHV off the 1.8 V diode in sleep, with no current through it then
XILS  RLB PD_N NI VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XNI1  NI NI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XNI2  PI NI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XPD9  NI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XPI   PI PI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XIL1  IL PI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6

* RELEASE TIMER SINK IG
* W/L of MN1 / 170 in three series devices: 5 nA, since the narrow channel carries more than its ratio
XIG1  IG NT IG1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11
XIG2  IG1 NT IG2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11
XIG3  IG2 NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11

* NB
XNF1  NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XNF2  NB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* the users' unit sink as a diode, so each of them copies 1.0 uA
XMNB  NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NBC
* NB + about 0.45 V: a half unit at half current stacked on an lvt diode
XNCF  NBC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XMNC  NBC NBC NCS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XMNS  NCS NCS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1

* VR
* 2.0 uA of flat current through RVR1 gives VR = VHV - 1.0 V; RVR2 gives VR2 = VHV - 2.0 V for the divider's switch
XRV1A VHV RV1 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRV1B RV1 VR VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRV2A VR RV2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRV2B RV2 VR2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
* Four PMOS diodes, each in its own well, drop 3.7 to 4.7 V so that the NMOS cascode below sees at
* most about 4 V at 10 V. At 7 V its impact ionisation had added 90% to the branch current.
XVD1 VD1 VD1 VR2 VR2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
* returns VD1 to VHV in sleep; it shares the branch current with XVD1
XRVD VR2 VD1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XVD2 VD2 VD2 VD1 VD1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XVD3 VD3 VD3 VD2 VD2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XVD4 VD4 VD4 VD3 VD3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
* cascode two units wide for 2 uA
XVCA VD4 NBC VCS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
* The start-up kick sends a burst of tens of uA through every PMOS copy for about 50 ns. On the sink
* gate it pulled the diode chain down and put 5.9 V on XDTS's gate-source, so the sinks see NZ
* through a 0.4 us low-pass.
XRZF NZ NZF VSS sky130_fd_pr__res_high_po w=0.35 l=500
XCZF VSS NZF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XVS1 VCS NZF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVS2 VCS NZF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HV_OK DIVIDER
* the switch is off in sleep (VD1 at VHV), so every divider node sits at 0 V. Its gate is one diode
* below VR2 because the VR branch is starved below about 7 V, where VR2 alone gave it too little drive.
XDTS  DT VD1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* Four own-well PMOS diodes hold XDTS's gate-source near 4.5 V against slow excursions, such as a VHV
* step while awake, and pass pA at the 3 V of normal operation. They did not hold the start-up
* burst (6.7 V at ff_hot): the low-pass on the sinks' gate NZF stops that.
XGC1  GC1 GC1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XGC2  GC2 GC2 GC1 GC1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XGC3  GC3 GC3 GC2 GC2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XGC4  VD1 VD1 GC3 GC3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* 9.1 Mohm in ten segments to model its distributed capacitance: 1 uA at 10 V. A 33 Mohm string
* lagged a 0.1 V/us ramp by 0.7 V.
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
* TAP reaches NG at VHV = 6.4 V (tt) with RDH shorted
XDB   TAP DH VSS sky130_fd_pr__res_high_po w=0.35 l=RDB_L
* hysteresis, in series once HV_OK is high: about 0.5 V
XDH   DH VSS VSS sky130_fd_pr__res_high_po w=0.35 l=RDH_L
XDHS  DH HVOKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* HV_OK COMPARATOR
* MN1's size against one unit I0, so it trips at TAP = NG
XCN   CO TAP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XCP   CO PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* reads VHV low while the bias wakes
XCPD  CO PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* NOR(CO, PDB), long devices limit the crowbar while CO moves slowly
XOP1  HO1 CO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XOP2  HOR PDB HO1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XON1  HOR CO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XON2  HOR PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
* output buffers, L = 0.5 for sleep leakage
XB1N  HVOKB HOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB1P  HVOKB HOR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XB2N  HV_OK HVOKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB2P  HV_OK HVOKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

.ends mintrip_bias

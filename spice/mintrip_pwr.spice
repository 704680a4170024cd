.subckt mintrip_pwr VDD VSS EN DRV IG VDDS POR_N PD_N GUARD

* EN INPUT
* L = 0.5 on every always-on gate, for leakage at ff 85 C
XE1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XE1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XE2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XE2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* PD_N = EN OR GUARD
XP1P PO1 ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XP2P PDB GUARD PO1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XP1N PDB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XP2N PDB GUARD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XP3N PD_N PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XP3P PD_N PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* HEADER DELAY
* HD rises at once with EN and falls slowly through the starved NMOS pair, so the header opens a few
* hundred ns after POR_N has fallen. Long devices are two L = 10 in series: the kit's L = 20 bins fail
* their parameter check at ss.
XHDP HD ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XHDN HD ENB HDS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
XHDM HDS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
XHDC HD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XHGN HG HD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XHGP HG HD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* HEADER AND CLAMP
* W = 20: VDDS within 10% in under 0.2 us into 20 pF
XHP VDDS HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* weak, so its overlap with the header as HG moves costs little
XHC VDDS HG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5

* SUPPLY DIVIDERS
* 1 Mohm each, switched off with EN; VDD tap at 0.6, VDDS tap at 2/3
XRD1 VDB VD1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD2 VD1 VD2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD3 VD2 VD3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD4 VD3 VD4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD5 VD4 VD5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD6 VD5 VD6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD7 VD6 VD7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD8 VD7 VD8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD9 VD8 VD9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRD10 VD9 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XSVD VDB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XRS1 SDB VS1 VSS sky130_fd_pr__res_high_po w=0.35 l=333.4
XRS2 VS1 VS2 VSS sky130_fd_pr__res_high_po w=0.35 l=333.4
XRS3 VS2 VDDS VSS sky130_fd_pr__res_high_po w=0.35 l=333.4
XSVS SDB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5

* VDD LEVEL
* VA and VB meet when RA carries five times the current of RB, so UT ln 40 stands across RP and
* VDD = Vbe + (RB / RP) UT ln 40, about 1.36 V. The rising UT term and the falling Vbe hold the level
* between 1.35 V at ss 0 C and 1.37 V at ff 85 C.
XLS VLT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RA 400 kohm, RB 2 Mohm, RP 300 kohm, in 100 kohm units
XRA1 VLT LA1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRA2 LA1 LA2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRA3 LA2 LA3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRA4 LA3 VA VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB1 VLT LB1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB2 LB1 LB2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB3 LB2 LB3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB4 LB3 LB4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB5 LB4 LB5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB6 LB5 LB6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB7 LB6 LB7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB8 LB7 LB8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB9 LB8 LB9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB10 LB9 LB10 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB11 LB10 LB11 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB12 LB11 LB12 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB13 LB12 LB13 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB14 LB13 LB14 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB15 LB14 LB15 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB16 LB15 LB16 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB17 LB16 LB17 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB18 LB17 LB18 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB19 LB18 LB19 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRB20 LB19 VB VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRP1 VB LP1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRP2 LP1 LP2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XRP3 LP2 VBE VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XQA VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
* eight units as separate instances
XQBA VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQBB VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQBC VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQBD VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQBE VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQBF VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQBG VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQBH VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
* comparator, D high while VA is above VB
* The divider multiplies the comparator's offset by about 8 into VDD, so the pair is large and the
* load long, for a mismatch of about 15 mV in the level.
XVA AM VA VT VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
XVB D VB VT VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
* lvt for headroom at ss 0 C and 1.3 V
XVL1 AM AM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XVL2 D AM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XVT VT VA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
* The second stage has the load's W/L and sinks half the tail, so VOK turns at the pair's balance and
* not at an inverter threshold, which would add 0.1 to 0.2 V of VDD.
XVOP VOK D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4
XVS VOK VA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
* D high and VOK low in sleep
XVPU D ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XVOD VOK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* VDDS LEVEL
* 2/3 VDDS against 0.6 VDD: SB falls once VDDS is above 0.9 VDD
XCT CT ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XCA SB VS2 CT VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XCB CM VD6 CT VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XCL1 CM CM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
XCL2 SB CM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
* SB high in sleep, so the gates below see no floating input
XCPU SB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XSON SOK SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSOP SOK SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* POWER-ON RESET
XN1P OKB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XN2P OKB VOK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XN3P OKB SOK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XN1N OKB ENI N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XN2N N1 VOK N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XN3N N2 SOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
* DL charges slowly once every condition holds (about 1 us) and is discharged at once when one fails
XDLP DL OKB DLS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XDLQ DLS OKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XDLN DL OKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDLC DL VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XR1N PRB DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XR1P PRB DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XR2N POR_N PRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XR2P POR_N PRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* RELEASE TIMER
* IG is the timer node: charged to VDD while DRV is high, discharged by the bias's 5 nA sink after
XD1N DRVB DRV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD1P DRVB DRV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XTC IG DRVB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
* 1 pF: 200 us at 5 nA for a 1 V drop
XTM IG VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* trip near 0.75 V, about 200 us below VDD at 5 nA; the long NMOS limits the crowbar as IG crosses
XT1N TB IG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XT1P TB IG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
* feedback: once TB rises, IG is pulled to VSS, so the crossing is fast and the node never rests at the trip point
XTF IG TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XT2N GUARD TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XT2P GUARD TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

.ends mintrip_pwr

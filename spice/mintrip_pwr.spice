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
* 1 Mohm each, switched off with EN; VDD taps at 0.5 and 0.6, VDDS tap at 2/3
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
* VD5 = 0.5 VDD turns MD on against its load near VDD = 1.35 V (1.25 to 1.41 V over corners); D high below
XMD D VD5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XMDL D ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XVON VOK D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XVOP VOK D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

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

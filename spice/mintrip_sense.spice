.subckt mintrip_sense VHV SN INT VR NB NBC KEEP VSS SNS

* MIRROR
* units of W=5 L=4: long L for output resistance and weak-inversion matching; M1 = 2 units, M2 = 3 units sets beta = 1.5
XM1A SN G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM1B SN G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2A D2 G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2B D2 G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2C D2 G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6

* OUTPUT CASCODE
* Two devices in series, each well tied to its own source, so that impact-ionisation and GIDL currents
* return through the drains and INT receives exactly M2's current. MC2's gate sits on the OTA's tail
* stack (T2, about 5.2 V at 10 V), which splits the 8 V drop so that neither device sees 8 V gate-drain.
XMC1 C2 GC D2 D2 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6
XMC2 INT T2 C2 C2 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6

* SN REGULATION OTA
XNA XA SNS T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB G VR T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA XA XA VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB F XA VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPF G VR F F sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; compensation cascode, own well; short for headroom under PB

* G CLAMP
* With a stuck switch M1 has nothing to feed in the window, so the OTA drives G to its rail. Eight
* copies of PF take over below F and keep PF saturated: if PF cuts off, F jumps to VHV and CM
* lifts SN with it. They drain into T2, not VSS: 9 V of gate-drain drew several nA of GIDL from G.
XGL1 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGL2 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGL3 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGL4 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGL5 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGL6 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGL7 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGL8 T2 VR G G sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail stack: two PMOS diodes drop about 2.6 V so that the NBC cascode stays below 4 V of Vds
XTD1 T1 T1 T T sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD2 T2 T2 T1 T1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC T2 NBC TS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail floor: three units of about 10 nA, two L=20 devices in series each
XTF1 TS NB TF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF2 TS NB TF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF3 TS NB TF3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF4 TF1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF5 TF2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF6 TF3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* adaptive tail: follows M1's current, so the OTA's slew rate follows the load
XMA AD G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAD AD AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAT1 TS AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAT2 TS AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAT3 TS AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMPENSATION
* CM returns SN into F, the low-impedance source of PF, and not into G. A Miller capacitor from G to
* SN turns positive once M1 is nearly off: SN rises, the OTA raises G and the capacitor lifts SN
* further, which is what left SN climbing through the window with a stuck switch.
XCM F SN sky130_fd_pr__cap_mim_m3_1 w=26 l=26   ; 1.4 pF keeps the crossover low with M1 at a few nA

* PF BIAS
* BP sources about 20 nA into F and BGC takes the same current back from G, so PF carries more than
* PB while the OTA's balance is unchanged. At PB's current alone, 1/gm of PF was comparable to the
* impedance of CM near the crossover at light load. F then followed SN, and the compensation current
* no longer reached G.
* BF holds BD at PB's drain-source voltage, so that BP matches BGC and SN keeps its offset.
* The cascodes sit on T because on T2 they saw 5 V of drain-source, and their impact-ionisation
* current rose with G and loaded it.
XBD BF BG VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF BG VR BF BF sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP F BG VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDC BG T BS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS1 BS1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBGC G T BS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS2 BS2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASCODE OTA
XNC XC SN T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND GC D2 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC XC XC VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD GC XC VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD1 T4 T4 T3 T3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD2 T5 T5 T4 T4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCC T5 NBC CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS CS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; about 40 nA for a slow loop
XCC2 GC VHV sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* GC clamp: a PMOS diode from GC into D2, off in operation (GC below D2). The operating point otherwise
* finds a state with GC at VHV and D2 held low by the cascode's GIDL against M2's few nA. Its well goes
* to VHV: a well on GC forward-biases from D2 and drains M2's current into GC.
XCL D2 D2 GC VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SINK
* PS copies NA's current against two thirds of the tail, so the sink starts about 25 mV above VR
* and carries nothing at balance. KEEP can then cut it off at the window start without upsetting SN.
* Ratios are made of equal units: in weak inversion these devices' current barely follows W.
XPS YC XA VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSC Y T YC YC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; holds PS near PA's drain-source voltage
XOF1 Y NB OF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOF2 Y NB OF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOF3 OF1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOF4 OF2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOA1 Y AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOA2 Y AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD Y Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink gain of twelve: a wake leaves SN near VHV, and the sink must bring it to VR before act
* KEEP switches the middle of the stack: its gate swing lands on KH and KE, and MKH, held at T2,
* shields SN from it
XMKH SN T2 KH VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMKE KH KEEP KE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; long: its off-current is integrated
XMK1 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK5 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK6 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK7 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK8 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK9 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK10 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK11 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK12 KE Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KEEPER
* about 4 nA: five W=0.42 L=20 sinks in series at NB; KT takes the drop from SN
XKT SN T1 KS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK0 KS KEEP K1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1 K1 NB K2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2 K2 NB K3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 K3 NB K4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4 K4 NB K5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5 K5 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends mintrip_sense

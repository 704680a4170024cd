.subckt mintrip_sense VHV SN INT VR NB NBC KEEP VSS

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
XNA XA SN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XNB G VR T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XPA XA XA VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XPB G XA VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4

* tail stack: two PMOS diodes drop about 2.6 V so that the NBC cascode stays below 4 V of Vds
XTD1 T1 T1 T T sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XTD2 T2 T2 T1 T1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XTC T2 NBC TS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1

* tail floor: about 30 nA at light load
XTF TS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=14

* adaptive tail: M1's current over 40, so the OTA's slew rate follows the load
XMA AD G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6.7
XAD AD AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
XAT TS AD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4

* COMPENSATION
* CM from G to SN: M1 acts as a diode at high frequency, and the loop's unity gain is gm(OTA) / CM
XCM G SN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CASCODE OTA
XNC XC SN T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XND GC D2 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XPC XC XC VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XPD GC XC VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XCD1 T4 T4 T3 T3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XCD2 T5 T5 T4 T4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XCC T5 NBC CS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XCS CS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10   ; about 40 nA for a slow loop
XCC2 GC VHV sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* GC clamp: a PMOS diode from GC into D2, off in operation (GC below D2). The operating point otherwise
* finds a state with GC at VHV and D2 held low by the cascode's GIDL against M2's few nA. Its well goes
* to VHV: a well on GC forward-biases from D2 and drains M2's current into GC.
XCL D2 D2 GC VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1

* KEEPER
* about 4 nA: five W=0.42 L=20 sinks in series at NB; KT takes the drop from SN
XKT SN T1 KS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XK0 KS KEEP K1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XK1 K1 NB K2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK2 K2 NB K3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK3 K3 NB K4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK4 K4 NB K5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XK5 K5 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
.ends mintrip_sense

.subckt mintrip_lshift VHV VSS IN G

* CLAMP
* one VHV well, so D2 and D3 carry body effect: 4.0 V at 0.4 uA (tt), 3.7 V at ff 85 C, 4.1 V at ss 0 C
XD1 C1 C1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 C2 C2 C1 VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 G G C2 VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-UP
* 4.5 Mohm returns G to VHV with no current while IN is low. It takes 0.9 uA at the clamp and tracks RS,
* so the diodes keep at least 0.15 uA at ss 8 V. Its own substrate capacitance sets the turn-off
* (0.4 to 0.75 us to MB off), so it is drawn at the minimum width and split to spread that load.
XRU1 VHV U1 VSS sky130_fd_pr__res_high_po w=0.35 l=1500
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.35 l=1500
XRU3 U2 G VSS sky130_fd_pr__res_high_po w=0.35 l=1500

* SINK
* (IN - Vgs) / RS: 1.4 uA at tt, 0.97 uA at ss 1.62 V, 1.98 uA at ff 1.98 V.
* The sink sits in its own p-well (deep n-well) tied to S: its impact-ionisation current at 5 V then
* returns through RS and stays inside the regulated current instead of adding 20% at 10 V.
XMS G IN S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=660

.ends mintrip_lshift

.subckt mintrip_ref VHV SN GR ARM VSS VDD

* SWITCH
* Own n-well on SN. While GR falls the switch passes most of TOP's charge in saturation at about
* 9 V, and its impact-ionisation current leaves through the well: on VHV that current was missing
* from SN's charge (about 35 fC at tt and 10 V), on SN it is counted with the rest.
* RSW, about 137 kohm, limits the current from SN to about 65 uA if GR falls fast.
XSW SWD GR SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSW SWD TOP VSS sky130_fd_pr__res_high_po w=0.35 l=150

* REFERENCE
* 85.8 fF each, 42.9 fF in series. SN also charges about 7 fF more: RSW's substrate capacitance at
* both ends (about 2.6 fF each), the drains of XSW, XMT1 and XMMD, and MID's junction seen through
* XCT. The drain-well junction of XSW takes no net charge from SN, since both its sides return there.
XCT TOP MID sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4

* DISCHARGE
* stacked pair: its leakage at 9 V is drawn from SN and integrated for the whole window in cal
XMT1 TOP ARMB TD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 TD ARMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MID is returned through TOP, so it follows only once TOP has fallen below it and the upper cap never
* sees more than its share of the charged voltage; drain on TOP keeps the gate within 4.5 V of its source
XMMD TOP ARMB MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ARM INVERTER
XAP ARMB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XAN ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

.ends mintrip_ref

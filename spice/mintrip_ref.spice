.subckt mintrip_ref VHV SN GR ARM VSS VDD

* SWITCH
* Well on VHV. Off, the switch sees VHV from gate to drain, and its GIDL (0.5 pC over a window at tt and
* 10 V) leaves through the well: a well on SN put it on INT in every actuation.
* While GR falls the switch passes TOP's charge in saturation at up to 9 V, and its impact-ionisation
* current comes from the well, not from SN: 30 fC at tt and 10 V, 5 fC at 8 V. At L = 1.5 um the
* reference reads 2.1 fF apart at the two ends of the supply, against 3.2 fF at L = 0.5 um.
* RSW, about 137 kohm, limits the current from SN to about 65 uA if GR falls fast.
XSW SWD GR SN VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSW SWD TOP VSS sky130_fd_pr__res_high_po w=0.35 l=150

* REFERENCE
* 90.3 fF each, 45.2 fF in series, for 50.0 fF at tt and 10 V, where the trim is made. SN also charges
* RSW's substrate capacitance at both ends, the junctions on SWD, TOP and MID, and the switch's
* channel, about 5 fF more at 10 V and 7 fF at 8 V.
XCT TOP MID sky130_fd_pr__cap_mim_m3_1 w=6.57 l=6.57
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.57 l=6.57

* DISCHARGE
* stacked pair: its leakage at 9 V is drawn from SN and integrated for the whole window in cal
XMT1 TOP ARMB TD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 TD ARMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MID is returned through TOP, so it follows only once TOP has fallen below it and the upper cap never
* sees more than its share of the charged voltage; drain on TOP keeps the gate within 4.5 V of its source
XMMD TOP ARMB MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ARM INVERTER
* minimum devices: it drives only the three discharge gates, whose edges need not be fast against the cal sequence's 1 us steps
XAP ARMB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XAN ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

.ends mintrip_ref

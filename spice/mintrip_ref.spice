.subckt mintrip_ref VHV SN GR ARM VSS VDD

* SWITCH
* RSW takes the 9 V while TOP charges, so the switch stays in triode. In saturation at 9 V its
* impact ionisation fed about 10% of TOP's charge from the well instead of from SN.
XSW SWD GR SN VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSW SWD TOP VSS sky130_fd_pr__res_high_po w=0.35 l=150

* REFERENCE
* 95.7 fF each, so that with RSW's and the junctions' capacitance on TOP the reference is 50 fF
XCT TOP MID sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77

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

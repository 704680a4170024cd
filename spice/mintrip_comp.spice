.subckt mintrip_comp VDD VSS INP INN CLK Q

* CLOCK
XCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* CLKD clocks the latch. Its weak pull-up starts the reset only after CLKB has closed the
* output gates.
XCDN CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCDP CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1

* PREAMPLIFIER
* The tail only switches a fixed current, about 2.8 uA at tt, so the pair stays in weak inversion
* through the strobe. A latch fed straight from INP and INN takes its pair's source up to VDD after
* the decision and kicks tens of mV into both 2 pF nodes.
XPT PS PG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
* lvt for headroom at VTH = 0.75 V and VDD = 1.62 V, 64 um2 each for 1.9 mV of pair offset
* (1 sigma)
XP1 A1 INP PS VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XP2 A2 INN PS VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* loads of about 210 kohm in six segments: 0.3 V across them at tt, a gain of about 6
XRA1 A1 RA1 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRA4 RA3 RA4 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRA5 RA4 RA5 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRA6 RA5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRB1 A2 RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=34
XRB6 RB5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34

* PREAMPLIFIER ENABLE
* On from CLK rising until the latch has decided after CLK falls. The latch then fires on the CLK
* edge itself after a whole strobe of settling, and nothing in the cell hangs on a delay of its own.
* Every PMOS that is off while CLK is low has L = 0.35 here and below. At ff and 85 C a 0.84/0.15
* PMOS leaks 37 nA, a 0.84/0.35 one less than 1 pA.
XN1P N1 RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XN2P N1 SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XN1N N1 RN G1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2N G1 SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3P N2 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XN4P N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XN3N N2 CLKB G2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4N G2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5P PG N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XN5N PG N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* LATCH
* The preamplifier inverts, so A2 drives the X1 side. The latch's own offset is divided by the
* preamplifier's gain, so L = 1 is enough.
XMT TS CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XM1 X1 A2 TS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 X2 A1 TS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt so that X need not rise above TS before the latch starts
XM3 O1 O2 X1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XM4 O2 O1 X2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XM5 O1 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM6 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1

* RESET
XR1 X1 CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2 X2 CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR3 O1 CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR4 O2 CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT GATES
* NAND with CLKB, so that the SR latch is closed before CLKD starts the reset. While X and O
* discharge, the losing O node can rise for a moment and would flip Q.
XB1P RN O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XB1Q RN CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XB1N RN O1 B1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB1M B1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB2P SN O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XB2Q SN CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XB2N SN O2 B2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB2M B2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* NAND SR LATCH
XL1P Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XL2P Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XL1N Q SN L1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XL2N L1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XL3P QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XL4P QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XL3N QB RN L2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XL4N L2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.ends mintrip_comp

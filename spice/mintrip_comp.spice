.subckt mintrip_comp VDD VSS INP INN CLK Q

* CLOCK
XCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

* TAIL
* Weak on purpose. A strong tail drives the pair into triode at VTH = 0.1 V, and the latch then misses
* a 5 mV input.
XMT TS CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* lvt for headroom at VTH = 0.75 V and VDD = 1.62 V, 3 um2 each for matching
XM1 X1 INP TS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 X2 INN TS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
XM3 O1 O2 X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM4 O2 O1 X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM5 O1 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM6 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* RESET
XR1 X1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2 X2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR3 O1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR4 O2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT INVERTERS
XB1N RN O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1P RN O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2N SN O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2P SN O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* NAND SR LATCH
XL1P Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL2P Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL1N Q SN L1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XL2N L1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XL3P QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL4P QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL3N QB RN L2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XL4N L2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.ends mintrip_comp

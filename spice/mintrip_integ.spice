.subckt mintrip_integ INT RUN VSS VDD

* RUN COMPLEMENT
XIN1 RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP1 RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* second stage drives the dummy a gate delay after the switch opens, so the dummy takes the switch's charge
XIN2 RUND RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP2 RUND RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* INTEGRATION CAPACITOR
* 31.6 um square, 2 pF
XCI INT VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* RESET SWITCH
* minimum L for the least channel charge
XSW INT RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummy, drain and source on INT
XDM INT RUND INT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLAMP
* sense PMOS off below VDD; its current is mirrored 20 times into the INT sink, so 10 uA needs only 0.5 uA of sense
XCS NG VDD INT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
* thick-oxide mirror: at Vgs = 0 it leaks far less than a 1.8 V device, which would discharge Cint in the window
XCD NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XCM INT NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends mintrip_integ

.subckt mintrip_out VHV SN GP GB REL OUT VSS VDD

* DRIVE
* MP passes the 7 to 9 uA actuation current at Vsg 3 V with under 0.1 V drop; minimum L keeps SN's load small
XMP OUT GP SN VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MB only has to hold OUT at VHV against leakage once the beam is down
XMB OUT GB VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN discharges OUT through the 1 Mohm load, 10 uA at most
XMN OUT NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MN TURN-ON DELAY
* REL high discharges D at once, so MN is off within a few ns. REL low recharges D through RD and
* MN turns on about 0.5 RD CD later, 1.3 us at ff 85 C, without a clock.
XDP DP REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XRD DP D VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XDN D REL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* GATE BUFFER
* long first stage limits the crowbar while D ramps slowly
XB1P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2
XB1N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XB2P NG DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2N NG DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends mintrip_out

mintrip startup bench: bias from power-down, supplies ramped and PD_N rising
* Gear: with the trapezoidal rule the probe's current rings from step to step on the ladder's capacitance.
* KLU factors this matrix in less time than Sparse 1.3
.option method=gear klu

* RIG
* The bias with the blocks that it feeds, wired as in mintrip_analog: the power control takes IG and
* makes PD_N from EN, the sense block takes NB, NBC and VR, and the ladder takes IL. KEEP and RUN
* are low, as before the sequencer is armed, so INT sits in the integrator's reset. The host's EN
* and code come from the sources below through 1 kohm. IL reaches the ladder through a current probe.
.subckt rig VHV VDD ENS IL ILP
XPWR VDD 0 EN DRV IG VDDS POR_N PD_N GUARD mintrip_pwr
XBIAS VDD VHV 0 PD_N NB NBC VR IL IG HV_OK mintrip_bias
XSENSE VHV SN INT VR NB NBC KEEP 0 SN mintrip_sense
XINTEG INT RUN 0 VDD mintrip_integ
XDAC VDD 0 ILP PD_N T0 T1 T2 T3 T4 T5 VTH mintrip_dac

REN ENS EN 1k
RDRV DRV 0 1k
RKEEP KEEP 0 1k
RRUN RUN 0 1k
RT0 T0 VDD 1k
RT1 T1 VDD 1k
RT2 T2 VDD 1k
RT3 T3 VDD 1k
RT4 T4 VDD 1k
RT5 T5 VDD 1k
.ends rig

* SUPPLY RAMP, EN FOLLOWING VDD
VDA vdas 0 PWL(0 0 1u 0 11u {vdd})
RDA vdas vda 10
VHA vhas 0 PWL(0 0 1u 0 11u {vhv})
RHA vhas vha 10
XA vha vda vdas ila ilpa rig
VILA ila ilpa 0

* EN RISING ON STEADY SUPPLIES
VDB vdbs 0 PWL(0 0 1u 0 11u {vdd})
RDB vdbs vdb 10
VHB vhbs 0 PWL(0 0 1u 0 11u {vhv})
RHB vhbs vhb 10
VEB enb 0 PWL(0 0 30u 0 30.005u {vdd})
XB vhb vdb enb ilb ilpb rig
VILB ilb ilpb 0

.save i(vila) i(vilb) v(ila) v(ilb)

.control
* every node starts at 0 V
tran 5n 60u 0 20n uic

* IL through its probe, and the ladder's top, which follows IL behind the ladder's own RC
let ila = i(vila)
let final = ila[length(ila)-1]
let outside = abs(ila - final) gt (0.05*final)
let t_a = vecmax(outside*time)
let ilb = i(vilb)
let final = ilb[length(ilb)-1]
let outside = abs(ilb - final) gt (0.05*final)
let t_b = vecmax(outside*time)
let vla = v(ila)
let final = vla[length(vla)-1]
let outside = abs(vla - final) gt (0.05*final)
let t_la = vecmax(outside*time)
let vlb = v(ilb)
let final = vlb[length(vlb)-1]
let outside = abs(vlb - final) gt (0.05*final)
let t_lb = vecmax(outside*time)

* from VDD reaching 90% (10 us) and from EN rising (30 us), PD_N following through the power control;
* settled before VDD is up counts as 0
let time_us = (t_a - 10u)*1e6
if time_us < 0
  let time_us = 0
end
echo "time_us = $&time_us"
let time_us = (t_b - 30u)*1e6
echo "time_us = $&time_us"
let ladder_us = (t_la - 10u)*1e6
if ladder_us < 0
  let ladder_us = 0
end
echo "ladder_us = $&ladder_us"
let ladder_us = (t_lb - 30u)*1e6
echo "ladder_us = $&ladder_us"
.endc
.end

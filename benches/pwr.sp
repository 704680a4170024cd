mintrip always-on power control: wake, sleep, VDD ramp and release timer

* SUPPLY
* VDD ramps up in 20 us with en already high at the pad
VDD vdd 0 PWL(0 0 20u {vdd})

* HOST AND SEQUENCER
* en follows VDD up, falls at 40 us, rises at 60 us, falls again at 300 us during the release timer
VEN ens 0 PWL(0 0 20u {vdd} 40u {vdd} 40.005u 0 60u 0 60.005u {vdd} 300u {vdd} 300.005u 0)
REN ens en 1k
* drv_on high from 80 us to 280 us
VDRV drvs 0 PULSE(0 {vdd} 80u 5n 5n 200u 1m)
RDRV drvs drv 1k

* SEQUENCER LOAD ON VDDS
* 20 pF and 3.6 uA while clocking
CS vdds 0 20p
RS vdds 0 500k

* BIAS STAND-IN
* 5 nA sink on IG, only while PD_N is high, as mintrip_bias delivers it
IGR 0 ngr 5n
XGD ngr ngr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10
XGS igs ngr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10
XGE ig pd_n igs 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1

XPWR vdd 0 en drv ig vdds por_n pd_n guard mintrip_pwr

.save v(vdd) v(en) v(drv) v(ig) v(vdds) v(por_n) v(pd_n) v(guard) v(xpwr.hg) i(VDD)

.control
* power-up from every node at 0 V, so no operating point is solved with VDD at 0
tran 10n 700u uic

* VDD RAMP
let vfinal = v(vdd)[length(v(vdd)) - 1]
let vhalf = 0.5 * vfinal
let v90 = 0.9 * vfinal
meas tran t_por when v(por_n)=$&vhalf rise=1
meas tran por_vdd_v find v(vdd) at=t_por
let t_vdd12 = 20u * 1.2 / vfinal
meas tran por_low_max_v max v(por_n) from=0 to=$&t_vdd12

* EN FALL
meas tran t_por_fall when v(por_n)=$&vhalf fall=1 td=30u
meas tran t_hdr_open when v(xpwr.hg)=$&vhalf rise=1 td=30u
meas tran vdds_sleep find v(vdds) at=55u
let por_fall_ns = (t_por_fall - 40u) * 1e9
let header_delay_ns = (t_hdr_open - t_por_fall) * 1e9
let vdds_sleep_mv = vdds_sleep * 1000
echo "por_fall_ns = $&por_fall_ns"
echo "header_delay_ns = $&header_delay_ns"
echo "vdds_sleep_mv = $&vdds_sleep_mv"

* EN RISE
meas tran t_pdn when v(pd_n)=$&vhalf rise=1 td=55u
meas tran t_vdds when v(vdds)=$&v90 rise=1 td=55u
meas tran t_por_rise when v(por_n)=$&vhalf rise=1 td=55u
let pd_n_ns = (t_pdn - 60u) * 1e9
let vdds_rise_us = (t_vdds - 60u) * 1e6
let por_delay_us = (t_por_rise - t_vdds) * 1e6
echo "pd_n_ns = $&pd_n_ns"
echo "vdds_rise_us = $&vdds_rise_us"
echo "por_delay_us = $&por_delay_us"

* RELEASE TIMER
meas tran t_guard when v(guard)=$&vhalf fall=1 td=100u
meas tran t_pdn_off when v(pd_n)=$&vhalf fall=1 td=100u
let guard_us = (t_guard - 280u) * 1e6
let pd_n_hold_us = (t_pdn_off - 300u) * 1e6
echo "guard_us = $&guard_us"
echo "pd_n_hold_us = $&pd_n_hold_us"

* SLEEP
meas tran ivdd avg i(VDD) from=600u to=700u
let sleep_na = -ivdd * 1e9
echo "sleep_na = $&sleep_na"
.endc

.end

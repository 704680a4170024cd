mintrip bias bench: VR, output currents, IG and the HV_OK threshold
* SUPPLIES
VDDS vdds 0 {vdd}
RDD vdds vdd 10
VHVS vhvs 0 {vhv}
RHV vhvs vhv 10
VPDS pds 0 {vdd}
RPD pds pd_n 1k

* STEADY INSTANCE
X1 vdd vhv 0 pd_n nb nbc vr il ig hv_ok mintrip_bias
* users' unit sink on NB and NBC
XL1 dl1 nbc ls1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XL2 ls1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
VL1 vdd dl1 0
* ladder, 0.5 Mohm
VLD il ild 0
XLD ild 0 0 sky130_fd_pr__res_high_po w=0.35 l=500
* release timer node held at a fixed level
VIG igs 0 1.0
RIG igs ig 1k
* VR drives gates only: an OTA input pair
XVR1 vhv vr tl 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XVR2 vhv vr tl 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XVT tl nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* RAMPED INSTANCES
* VHV ramps at 1 V/ms (slow) and 0.1 V/us (fast) with the bias already awake
VHS hss 0 PWL(0 0 0.1m 0 8.6m 8.5)
RHS hss hs 10
X2 vdd hs 0 pd_n nb2 nbc2 vr2 il2 ig2 hvok2 mintrip_bias
XLD2 il2 0 0 sky130_fd_pr__res_high_po w=0.35 l=500
VHF hfs 0 PWL(0 0 0.1m 0 0.185m 8.5)
RHF hfs hf 10
X3 vdd hf 0 pd_n nb3 nbc3 vr3 il3 ig3 hvok3 mintrip_bias
XLD3 il3 0 0 sky130_fd_pr__res_high_po w=0.35 l=500

.save v(vhv) v(vr) v(hs) v(hf) v(hvok2) v(hvok3) i(VL1) i(VLD) i(VIG) v(vdd)

.control
* HV_OK ON RAMPS
tran 0.5u 8.6m 0 2u
let half = 0.5*v(vdd)[0]
meas tran hv_ok_rise_slow_v find v(hs) when v(hvok2)=$&half rise=1
meas tran hv_ok_rise_fast_v find v(hf) when v(hvok3)=$&half rise=1

* VR AT 10 V AND 8 V
alter VHVS dc=10
op
let vhv_minus_vr_10v = v(vhv) - v(vr)
let il_ua = i(VLD)*1e6
let nb_ua = i(VL1)*1e6
echo "vhv_minus_vr_10v = $&vhv_minus_vr_10v"
echo "il_ua = $&il_ua"
echo "nb_ua = $&nb_ua"
set il10 = "$&il_ua"
set vr10 = "$&v(vr)"
alter VHVS dc=8
op
let vhv_minus_vr_8v = v(vhv) - v(vr)
echo "vhv_minus_vr_8v = $&vhv_minus_vr_8v"
* IL should scale with the actuation voltage VR, 7/9 from 10 V to 8 V
let il_8v_over_10v = i(VLD)*1e6 / $il10
let il_tracking_pct = 100*(il_8v_over_10v / (v(vr) / $vr10) - 1)
echo "il_tracking_pct = $&il_tracking_pct"

* IG ACROSS THE TIMER RANGE
alter VHVS dc=10
foreach vnode 0.5 1.0 1.8
  alter VIG dc=$vnode
  op
  let ig_na = -i(VIG)*1e9
  echo "ig_na = $&ig_na"
end
alter VPDS dc=0
op
let ig_sleep_na = -i(VIG)*1e9
echo "ig_sleep_na = $&ig_sleep_na"
.endc
.end

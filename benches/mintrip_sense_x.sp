mintrip_sense: mirror ratio of the drawn block at 1 uA and 8 uA of load

* SUPPLIES AND BIASES
* NB and NBC come from diode replicas of the bias block's outputs, VR sits 1.0 V below VHV
VHV vhv 0 {vhv}
VDD vdd 0 {vdd}
VR vhv vr 1.0
INB vdd nb 1u
XMNB nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
INBC vdd nbc 0.5u
XMNC nbc nbc ncs 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XMNS ncs ncs 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
VKEEP keep 0 0

* BLOCK
* SNS is tied to SN as the top level ties it; INT is held at 0.3 V through VINT
XS vhv sn int vr nb nbc keep 0 sn mintrip_sense
VINT int 0 0.3

* LOAD
* The output switch is on into 1 Mohm and 5 pF of routing, as in the driver. The load current
* steps from 1 uA to 8 uA at 300 us through 100 kohm. A bare capacitor on SN instead sets the loop
* ringing at ff_hot, and the averaged currents then measure the ringing rather than the mirror.
XMP out gp sn vhv sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
VGP vhv gp 4
RBIAS out cp 1meg
CP cp 0 5p
RLOAD sn ld 100k
ILOAD ld 0 PWL(0 1u 300u 1u 301u 8u)

.save i(vint) v(sn) v(vr)

.control
tran 0.5u 600u 0 2u
meas tran iout1 avg i(vint) from=250u to=300u
meas tran iout8 avg i(vint) from=550u to=600u
meas tran sn1 avg v(sn) from=250u to=300u
meas tran vr1 avg v(vr) from=250u to=300u
let ratio = iout1/1u
echo "ratio = $&ratio"
let ratio = iout8/8u
echo "ratio = $&ratio"
let sn_err_mv = 1000*(sn1 - vr1)
echo "sn_err_mv = $&sn_err_mv"
.endc
.end

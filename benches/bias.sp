mintrip bias bench
VDDS vdds 0 {vdd}
RDD vdds vdd 10
VHVS vhv 0 {vhv}
VPD pd_n 0 {vdd}
X1 vdd vhv 0 pd_n nb nbc vr il ig hv_ok mintrip_bias
RIL il 0 500k
.control
op
print v(vr) v(nb) v(nbc) v(il) v(hv_ok)
.endc
.end

mintrip startup bench: bias from power-down, supplies ramped and PD_N rising
* SUPPLY RAMP, PD_N FOLLOWING VDD
VDA vdas 0 PWL(0 0 1u 0 11u {vdd})
RDA vdas vda 10
VHA vhas 0 PWL(0 0 1u 0 11u {vhv})
RHA vhas vha 10
RPA vdas pda 1k
XA vda vha 0 pda nba nbca vra ila iga hvoka mintrip_bias
XLA ila 0 0 sky130_fd_pr__res_high_po w=0.35 l=500
XNA vda nba 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* PD_N RISING ON STEADY SUPPLIES
VDB vdbs 0 PWL(0 0 1u 0 11u {vdd})
RDB vdbs vdb 10
VHB vhbs 0 PWL(0 0 1u 0 11u {vhv})
RHB vhbs vhb 10
VPB pdbs 0 PWL(0 0 30u 0 30.005u {vdd})
RPB pdbs pdb 1k
XB vdb vhb 0 pdb nbb nbcb vrb ilb igb hvokb mintrip_bias
XLB ilb 0 0 sky130_fd_pr__res_high_po w=0.35 l=500
XNB vdb nbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

.save v(ila) v(ilb) v(vda) v(pdb)

.control
* every node starts at 0 V
tran 5n 60u 0 20n uic

* IL read as the ladder voltage, which is linear in it
let vla = v(ila)
let final = vla[length(vla)-1]
let outside = abs(vla - final) gt (0.05*final)
let t_a = vecmax(outside*time)
let vlb = v(ilb)
let final = vlb[length(vlb)-1]
let outside = abs(vlb - final) gt (0.05*final)
let t_b = vecmax(outside*time)

* from VDD reaching 90% (10 us) and from PD_N rising (30 us); settled before VDD is up counts as 0
let time_us = (t_a - 10u)*1e6
if time_us < 0
  let time_us = 0
end
echo "time_us = $&time_us"
let time_us = (t_b - 30u)*1e6
echo "time_us = $&time_us"
.endc
.end

mintrip sequencer reset from VDDS at 0 V, gate netlist on transistors
.option method=gear klu chgtol=1e-16 trtol=1
* The default charge tolerance (10 fC) is above the charge of the kit cells' internal nodes, and
* with it ngspice took the clock edges in long steps: the gates armed a cycle or two early, or never.
.include spice/mintrip_analog.spice
.include benches/mintrip_seq_gates.inc
.param cpar=5p variant=0
.include benches/driver_common.inc

* Host inputs are bench stimulus: 0.5 ns edges on en and act, and the clock's own, each through
* the 1 kohm of the host sources. The analog blocks' outputs reach the gates as they are.
* VDD ramps with en low, so VDDS stays at 0 V; the clock runs from 5.5 us; en rises at 6 us, falls
* at 14 us once the sequencer holds armed, keep and the trim code, and rises again at 17 us
VVHV vhv_src 0 {vhv}
VVDD vdd_src 0 PWL(0 0 5u {vdd})
Vclkgate clk_gate 0 PWL(0 0 5.5u 0 5.5005u {vdd})
Ven en_src 0 PWL(0 0 6u 0 6.0005u {vdd} 14u {vdd} 14.0005u 0 17u 0 17.0005u {vdd})
Vact act_src 0 0

.save v(vdd) v(vdds) v(armed) v(drv) v(rel) v(keep) v(run) v(arm) v(refon) v(stb) v(byp)
+ v(diag) v(valid) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.control
tran 50n 25u 0 0.25u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let outputs_high = 0
let outputs_peak_v = 0
let dac_errors = 0

* VDDS ASLEEP
meas tran vdds_asleep find v(vdds) at=16.9u
let vdds_asleep_mv = vdds_asleep * 1000
echo "vdds_asleep_mv = $&vdds_asleep_mv"

* EACH WAKE
* Outputs are read up to 0.2 us before armed rises, because keep rises on the same clock edge.
foreach wake 1 2
  if $wake = 1
    let start = 0
    let t_en = 6u
  else
    let start = 17u
    let t_en = 17u
  end
  meas tran t_armed when v(armed)=$&half rise=$wake
  let armed_us = (t_armed - t_en) * 1e6
  echo "armed_us = $&armed_us"
  let stop = t_armed - 0.2u
  foreach output drv rel keep run arm refon stb byp armed diag valid
    meas tran peak max v($output) from=$&start to=$&stop
    if peak gt half
      echo "$output high before armed, wake $wake"
      let outputs_high = outputs_high + 1
    end
    if peak gt outputs_peak_v
      let outputs_peak_v = peak
    end
  end
  let read = t_armed + 1u
  foreach bit d4 d3 d2 d1 d0
    meas tran level find v($bit) at=$&read
    let dac_errors = dac_errors + (level gt half)
  end
  meas tran level find v(d5) at=$&read
  let dac_errors = dac_errors + (level lt half)
end
echo "outputs_high = $&outputs_high"
echo "outputs_peak_v = $&outputs_peak_v"
echo "dac_errors = $&dac_errors"
.endc
.end

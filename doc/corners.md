# Corners and crossings

The sign-off corners are tt, ss_cold (ss, 0 C, VDD 1.62 V, VHV 8.0 V, resistors and capacitors
high) and ff_hot (ff, 85 C, VDD 1.98 V, VHV 10.0 V, resistors and capacitors low); every row of
`signoff/mintrip.toml` runs at all three unless it says otherwise. Before we counted the corners as
closed, we ran each block's shortest bench once at the crossings, where the transistors and the
passives or the supplies pull apart:

| corner | process | temperature | VDD | VHV | resistors, capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 0 C | 1.62 V | 8.0 V | high |
| ff_hot_lowsup | ff | 85 C | 1.62 V | 8.0 V | low |
| ss_passives_low | ss | 0 C | 1.62 V | 8.0 V | low |
| ff_passives_high | ff | 85 C | 1.98 V | 10.0 V | high |

The crossings are defined in `signoff/crossings.toml` and run outside CI by

    make crossings

which runs the bias, drive, sense, chain, comp, pwr and startup benches there and writes
`build/crossings/table.md` through `scripts/crossings_table.py`. The table below is that file
from the run on commit db573b4, with the sense block, integrator, ladder and comparator extracted
from their layouts and the other blocks on their schematics. Each cell is the worst value, or the
range of values, of the row at that corner, and a missed value is in bold.

| row | limits | ss_cold | ff_hot_lowsup | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| cal_sn_swing | at most 10 mV | **1852 (missed)** | **1097 (missed)** | **1541 (missed)** | **1850 (missed)** |
| chain_decision | at least 1  | 1 | 1 | 1 | 1 |
| chain_decision_stuck | at most 0  | 0 | 0 | 0 | 0 |
| comp_decision | at least 1  | 1 | 1 | 1 | 1 |
| guard_time | at least 130, at most 280 us | 222.7 | 164.7 | 175.8 | 231.5 |
| header_delay | at least 100 ns | 533.1 | 372.6 | 426.1 | 344.2 |
| hv_ok_fast | at least 5.5, at most 7 V | 6.649 | 5.753 | 6.725 | 5.732 |
| hv_ok_slow | at least 5.5, at most 7 V | 6.617 | 5.781 | 6.751 | 5.627 |
| lshift_clamp | at least 3.5, at most 4.5 V | 4.031 | 3.514 to 3.514 | 4.048 to 4.048 | 3.672 to 3.672 |
| lshift_current | at most 2 uA | 0.9669 to 0.9675 | 1.403 to 1.405 | 1.261 to 1.265 | 1.509 to 1.511 |
| mn_delay | at least 1 us | 1.866 | 1.253 | 1.086 | 2.209 |
| out_settled | at least -20, at most 20 mV | -0.007 | -0.029 | 0 | 0.007 |
| por_vdd_block | at least 1.3 V | 1.584 | 1.53 | 1.552 | 1.586 |
| ref_charge | at least 47, at most 53 fF | **59.1 to 60.26 (missed)** | **41.45 to 44.21 (missed)** | **44.61 to 45.53 (missed)** | **55.37 to 58.85 (missed)** |
| ref_mim_stress | at most 5.5 V | 4.6 | 4.626 | 4.581 | 4.617 |
| release_sink | at least 3, at most 8 nA | 4.495 to 4.617 | 5.298 to 5.403 | 5.656 to 5.8 | 4.244 to 4.332 |
| reset_offset | at least -2, at most 2 mV | 0.07387 | 0.1055 | 0.1469 | 0.1494 |
| sense_margin | at least 250 mV | 370 | 460.6 | 468 | 449.7 |
| sense_settling | at most 2 mV | **16.18 to 31.02 (missed)** | **15.67 to 24.89 (missed)** | **14.73 to 31.15 (missed)** | **19.93 to 23.98 (missed)** |
| startup | at most 5 us | 1.908 to 2.245 | 0.9475 to 1.111 | 1.305 to 1.496 | 1.39 to 2.095 |
| stuck_delta | at least -54, at most 54 mV | 38.91 | 38.21 | 37.95 | 48.65 |
| vr_drop_10v | at least 0.9, at most 1.1 V | 0.9892 | 0.9327 | 0.987 | 0.9588 |
| vr_drop_8v | at least 0.9, at most 1.1 V | 0.9883 | 0.9183 | 0.9862 | 0.9431 |
| vth_top | at most 0.75 V | 0.5386 | 0.5629 | 0.5341 | 0.7414 |

## What the crossings found

- Every block works at every crossing: the bias starts, the level shifters clamp, the output
  stage and its delay hold, the chain and the comparator decide, and the power block resets and
  times the release. VTH at the top code stays at or below 0.74 V, since IL follows VHV and the
  resistor corner.
- The level shifter's clamp falls to 3.51 V at ff_hot_lowsup, against a floor of 3.5 V. It is met,
  with 14 mV to spare.
- The reference's charge follows the MIM corner: 41.5 to 45.5 fF with capacitors low and 55.4 to
  60.3 fF with them high, at 8.0 and 10.0 V. The kit's MIM corners are 1.778 and 2.231 fF/um2
  against 2.00, so a MIM reference cannot hold 47 to 53 fF, and the row stays listed. The trim
  takes the reference as it is, and the threshold row is judged at the sign-off corners.
- The stuck-switch difference at 5 pF is met at every crossing (38 to 49 mV), now that the sense
  bench runs on the driver's own blocks.
- The sense node's settling (15 to 31 mV against 2 mV) and SN's swing in the cal state (1.1 to
  1.9 V against 10 mV) miss as they do at the sign-off corners; both are listed.

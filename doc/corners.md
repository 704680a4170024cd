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

    make crossings CROSSING_BENCHES="bias drive sense chain pwr startup"

which writes `build/crossings/table.md` through `scripts/crossings_table.py`. The table below is
that file from the run on commit 945b4a7, on the schematics, with the bias of that commit (flat VR
sink, VHV-referenced ladder current). Each cell is the worst value, or the range of values, of
the row at that corner; a missed value is in bold.

| row | corner | figure | limits | verdict | spread |
|---|---|---|---|---|---|
| chain_decision | ss_cold | 1 | at least 1 | met | 4 values from 1 to 1 |
| chain_decision_stuck | ss_cold | 0 | at most 0 | met | 4 values from 0 to 0 |
| guard_time | ff_hot_lowsup | 164.668 us | at least 130, at most 280 | met | 4 values from 164.67 to 231.54 |
| header_delay | ff_passives_high | 343.4 ns | at least 100 | met | 4 values from 343.4 to 533.26 |
| hv_ok_fast | ff_passives_high | 5.733579 V | at least 5.5, at most 7 | met | 4 values from 5.7336 to 6.7327 |
| hv_ok_slow | ff_passives_high | 5.626976 V | at least 5.5, at most 7 | met | 4 values from 5.627 to 6.751 |
| lshift_clamp | ff_hot_lowsup | 3.51385 V | at least 3.5, at most 4.5 | met | 9 values from 3.5139 to 4.0475 |
| lshift_current | ff_passives_high | 1.51063 uA | at most 2 | met | 12 values from 0.96562 to 1.5106 |
| mn_delay | ss_passives_low | 1.1009 us | at least 1 | met | 4 values from 1.1009 to 2.2467 |
| out_settled | ff_passives_high | -3.803 mV | at least -20, at most 20 | met | 4 values from -3.803 to -2.575 |
| por_vdd_block | ff_hot_lowsup | 1.300524 V | at least 1.3 | met | 4 values from 1.3005 to 1.4973 |
| ref_charge | ss_cold | 68.0354 fF | at least 47, at most 53 | missed | 4 values from 46.428 to 68.035, 4 outside |
| ref_mim_stress | ff_passives_high | 4.57819 V | at most 5.5 | met | 4 values from 3.5117 to 4.5782 |
| release_sink | ff_passives_high | 4.24369 nA | at least 3, at most 8 | met | 12 values from 4.2437 to 5.8001 |
| reset_offset | ff_passives_high | 0.0925536 mV | at least -2, at most 2 | met | 4 values from 0.032283 to 0.092554 |
| sense_margin | ss_cold | 410.204 mV | at least 250 | met | 4 values from 410.2 to 525.16 |
| sense_settling | ff_hot_lowsup | 46.609 mV | at most 2 | missed | 16 values from 9.652 to 46.609, 16 outside |
| startup | ss_cold | 2.09965 us | at most 5 | met | 8 values from 0.9431 to 2.0997 |
| stuck_delta | ff_hot_lowsup | 76.5381 mV | at least -54, at most 54 | missed | 4 values from 40.379 to 76.538, 2 outside |
| vr_drop_10v | ff_hot_lowsup | 0.939958 V | at least 0.9, at most 1.1 | met | 4 values from 0.93996 to 0.98937 |
| vr_drop_8v | ff_hot_lowsup | 0.92517 V | at least 0.9, at most 1.1 | met | 4 values from 0.92517 to 0.98845 |

## What the crossings found

- Every block works at every crossing: the bias starts, the level shifters clamp, the output
  stage and its delay hold, the chain decides, and the power block resets and times the release.
- The level shifter's clamp falls to 3.51 V at ff_hot_lowsup, against a floor of 3.5 V. It is met,
  with 14 mV to spare.
- The reference's charge follows the MIM corner: 46.4 to 47.0 fF with capacitors low and 58.1 to
  68.0 fF with them high. The kit's MIM corners are 1.778 and 2.231 fF/um2 against 2.00, so a MIM
  reference cannot hold 47 to 53 fF, and the row stays listed. At ss with capacitors high there is
  a further 9 fF that the ff corner with capacitors high does not show; its cause is not found yet.
- The sense node's settling (10 to 47 mV against 2 mV) and the stuck-switch difference at 5 pF
  (68 and 77 mV against 54 mV at the fast crossings) miss as they do at the sign-off corners; both
  are listed.

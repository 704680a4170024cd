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
that file from the run on commit 945b4a7 (made again by the script's present version from the same
run's values), on the schematics, with the bias of that commit (flat VR
sink, VHV-referenced ladder current). Each cell is the worst value, or the range of values, of
the row at that corner; a missed value is in bold. The bias, the sense block and the comparator
changed after this run (a low-pass on the VR sinks' gate, the CTAT gate's level in sleep, IL 3%
lower; the sense loop's compensation; the comparator's preamplifier), and the whole crossings run
was not made again; the sign-off corners were, in CI.

| row | limits | ss_cold | ff_hot_lowsup | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| chain_decision | at least 1  | 1 | 1 | 1 | 1 |
| chain_decision_stuck | at most 0  | 0 | 0 | 0 | 0 |
| guard_time | at least 130, at most 280 us | 222.7 | 164.7 | 175.8 | 231.5 |
| header_delay | at least 100 ns | 533.3 | 371.9 | 425.5 | 343.4 |
| hv_ok_fast | at least 5.5, at most 7 V | 6.658 | 5.752 | 6.733 | 5.734 |
| hv_ok_slow | at least 5.5, at most 7 V | 6.617 | 5.781 | 6.751 | 5.627 |
| lshift_clamp | at least 3.5, at most 4.5 V | 4.031 to 4.031 | 3.514 to 3.514 | 4.048 to 4.048 | 3.672 to 3.672 |
| lshift_current | at most 2 uA | 0.9656 to 0.9684 | 1.404 to 1.405 | 1.26 to 1.263 | 1.51 to 1.511 |
| mn_delay | at least 1 us | 1.864 | 1.253 | 1.101 | 2.247 |
| out_settled | at least -20, at most 20 mV | -2.724 | -3.197 | -2.575 | -3.803 |
| por_vdd_block | at least 1.3 V | 1.497 | 1.301 | 1.454 | 1.393 |
| ref_charge | at least 47, at most 53 fF | **68.04 (missed)** | **46.43 (missed)** | **46.98 (missed)** | **58.07 (missed)** |
| ref_mim_stress | at most 5.5 V | 3.541 | 3.624 | 3.512 | 4.578 |
| release_sink | at least 3, at most 8 nA | 4.495 to 4.617 | 5.298 to 5.403 | 5.656 to 5.8 | 4.244 to 4.332 |
| reset_offset | at least -2, at most 2 mV | 0.03923 | 0.03228 | 0.06212 | 0.09255 |
| sense_margin | at least 250 mV | 410.2 | 485 | 525.2 | 500.1 |
| sense_settling | at most 2 mV | **10.48 to 27.87 (missed)** | **23.5 to 46.61 (missed)** | **9.652 to 27.35 (missed)** | **20.55 to 28.63 (missed)** |
| startup | at most 5 us | 1.812 to 2.1 | 0.9431 to 1.017 | 1.229 to 1.448 | 1.41 to 1.964 |
| stuck_delta | at least -54, at most 54 mV | 40.38 | **76.54 (missed)** | 47.71 | **67.66 (missed)** |
| vr_drop_10v | at least 0.9, at most 1.1 V | 0.9894 | 0.94 | 0.9871 | 0.9701 |
| vr_drop_8v | at least 0.9, at most 1.1 V | 0.9885 | 0.9252 | 0.9863 | 0.9538 |

The comparator's bench came later, once the comparator was redrawn, on commit 6ca030c with the
comparator, the ladder and the integrator extracted from their layouts:

    signoff sim signoff/crossings.toml comp --corner ss_cold,ff_hot_lowsup,ss_passives_low,ff_passives_high \
        -j 4 --out build/crossings/comp
    python3 scripts/crossings_table.py build/crossings/comp/spec/values.csv build/crossings/comp.log

| row | limits | ss_cold | ff_hot_lowsup | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| comp_decision | at least 1  | 1 | 1 | 1 | 1 |
| vth_top | at most 0.75 V | 0.5386 | 0.5629 | 0.5341 | 0.7414 |

## What the crossings found

- Every block works at every crossing: the bias starts, the level shifters clamp, the output
  stage and its delay hold, the chain and the comparator decide, and the power block resets and
  times the release. VTH at the top code stays at or below 0.74 V, since IL follows VHV and the
  resistor corner.
- The level shifter's clamp falls to 3.51 V at ff_hot_lowsup, against a floor of 3.5 V. It is met,
  with 14 mV to spare.
- The reference's charge follows the MIM corner: 46.4 to 47.0 fF with capacitors low and 58.1 to
  68.0 fF with them high. The kit's MIM corners are 1.778 and 2.231 fF/um2 against 2.00, so a MIM
  reference cannot hold 47 to 53 fF, and the row stays listed. At ss with capacitors high there is
  a further 9 fF that the ff corner with capacitors high does not show; its cause is not found yet.
- The sense node's settling (10 to 47 mV against 2 mV) and the stuck-switch difference at 5 pF
  (68 and 77 mV against 54 mV at the fast crossings) miss as they do at the sign-off corners; both
  are listed.

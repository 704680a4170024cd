# mintrip datasheet

mintrip is a SKY130 hard macro that drives one electrostatic MEMS switch of a wearable patch's
antenna tuner to its high-voltage supply VHV (8.0 to 10.0 V) and reports, on every actuation,
whether the beam pulled in. The actuation current is mirrored (1:1.5) into a 2 pF integrator that
is held in reset for a 35 us blanking time, while the routing capacitance charges through the
switch's series resistance. Only the later pull-in charge, about 100 fF times the actuation
voltage, is integrated. At 215 us a comparator compares the integrator voltage INT with a
threshold VTH from a 6-bit resistor ladder, which is trimmed in production against an on-chip
50 fF reference. The bit is latched at 217 us, and OUT is then taken to VHV itself. Between
retunes the macro sleeps with its bias off and its sequencer unpowered.

## Block diagram

```
VHV ──┬──────────────────────────┬──────────────────────────────────────────────┐
      │ sense: OTA-regulated     │ cascode PMOS mirror 1:1.5 ──► INT ──► comp ──► diag
      │ SN held at VHV - 1 V     │                      integ 2 pF      ▲
lshift A ──GP──► out: MP (SN to OUT), MB (VHV to OUT), MN ──► OUT ──► Rser ──► switch
lshift C ──GB──┘                                                        │
lshift B ──GR──► ref: 2 x 90 fF MIM in series onto SN         dac: trim[5:0] ──► VTH
bias: beta multiplier, VR, NB, NBC, IL, IG, HV_OK    pwr: PD_N, POR_N, VDDS header, release timer
seq (SystemVerilog on VDDS, 1 MHz): en act cal trim[5:0] ──► armed diag valid
```

The sense block, integrator, ladder and comparator are drawn (Magic, from the kit's device
generators) and are simulated from their extracted netlists. The bias, level shifters, output
stage, reference and power control are schematics. The sequencer is a routed block of the kit's
sky130_fd_sc_hd cells on the switched supply VDDS.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VHV | supply | 8.0 to 10.0 V | actuation supply |
| VDD | supply | 1.62 to 1.98 V | logic and analog supply |
| VSS | supply | 0 V | ground and substrate |
| OUT | output | VHV | to the switch's bias resistor; low in sleep |
| clk | input | VDD | 1 MHz sequencer clock; may stop at any time |
| rst_n | input | VDD | host reset, active low |
| en | input | VDD | wake; low puts the macro to sleep without the clock |
| act | input | VDD | actuation request, asynchronous; held high for as long as the switch is to stay down |
| cal | input | VDD | production trim mode, sampled when act rises |
| trim[5:0] | input | VDD | threshold code, static |
| armed | output | VDD | ready for act |
| diag | output | VDD | 1 when the beam pulled in, valid while valid is high |
| valid | output | VDD | diag is valid, until act falls |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VHV | 8.0 | 10.0 | 10.0 | V |
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 85 | C |
| clk | | 1 | | MHz |
| switch series resistance | 0.2 | 1 | 2 | Mohm |
| routing capacitance | 0.5 | | 5 | pF |

The switch is a parallel-plate actuator of 16.1 fF up and 116.1 fF down that pulls in at 5.0 V
and reaches its stop 58 us after a 10 V step through 1 Mohm. The rows below are judged at 1 Mohm.
The range of series resistance is covered on the model only, and 2 Mohm is outside what the
35 us blanking time can serve (see below).

## Sequence

Counts are clock cycles of the 1 MHz clock after the event; all are parameters of the sequencer.

| event | response |
|---|---|
| en rises | bias and VDDS come up, POR_N releases the sequencer once VDD and VDDS are up; armed after 3 counted cycles with HV_OK high and GUARD low |
| act rises (armed) | rel rises (MN off) after the 2-flop synchroniser; drv_on (MP on) one cycle later |
| drv_on + 35 | blanking ends: the keeper is released and INT leaves reset |
| drv_on + 215 | strobe, one cycle |
| drv_on + 217 | diag latched, valid rises, byp rises (MB takes OUT to VHV) |
| act falls | drv_on, byp and ref_on fall; one cycle later rel falls and MN turns on after at least 1 us of its own delay; int_run and ref_arm fall |
| release guard | drv_on falling starts the release timer, which holds armed low for 130 to 280 us so that the beam has returned (60 to 115 us) before the next actuation; it keeps running in sleep, so a quick re-wake still waits |
| en falls | POR_N resets the sequencer at once, without the clock; the header then opens VDDS, MN pulls OUT low |

In cal mode (production trim at 10.0 V and 27 C) MP and MB stay off and OUT stays low. The keeper
sets SN, the 50 fF reference is switched onto SN once INT runs, and its charge alone is integrated
and strobed at the same counts. The trim procedure (`scripts/trim.py`) reads VTH across the codes
for a starting code, then searches by the comparator's bit for the lowest code that reads the
reference as 0, and sets the code one above it.

## Results at each corner

The corners are tt (27 C, VDD 1.8 V, VHV 10.0 V), ss_cold (0 C, 1.62 V, 8.0 V, passives at their
slow end) and ff_hot (85 C, 1.98 V, 10.0 V, passives at their fast end). Where a row sets its own
VHV, that value is used. "extracted core" means that the sense block, integrator, ladder and
comparator are simulated from their extracted netlists and the other blocks from their
schematics. A range is the least and greatest of the values at that corner (variants, routings,
voltages or samples).

<!-- corner results: generated by scripts/datasheet_table.py -->

From `signoff run signoff/mintrip.toml in .ci/run on a clean clone, 2026-12-24, commit 619cf77, 8 cores shared with other simulations, wall time 3077 s, CPU time 18527 s`.

| row | limit | unit | tt | ss_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|---|
| diagnosis | >= 1 |  | 1 | 1 | 1 | extracted core | met |
| diagnosis_tt | >= 1 |  | 1 |  |  | extracted core | met |
| margin | >= 250 | mV | 448.4 to 574 | 397.5 to 516.8 | 486.8 to 620 | extracted core | met |
| threshold | 35 to 65 | fF | 44.38 to 56.86 |  |  | extracted core | met |
| threshold_corners | 35 to 65 | fF | 47.7 to 54.29 | 55.42 to 63.54 | 35.95 to 44.06 | extracted core | met |
| vgs | <= 5.5 | V | 4.548 | 4.067 | 4.568 | extracted core | met |
| armed | <= 10 | us |  | 6.5 |  | extracted core | met |
| valid | <= 250 | us |  | 220.5 |  | extracted core | met |
| sleep_current | <= 200 | nA |  |  | 597.2 to 862.9 | extracted core | missed |
| armed_power | <= 160 | uW | 116.4 |  |  | extracted core | met |
| stability | >= 45 | deg | 54.06 to 118.4 | 63.03 to 128.8 | 47.23 to 110.5 | extracted core | met |
| startup | <= 5 | us | 1.106 to 1.529 | 1.908 to 2.245 | 0.9234 to 1.09 | extracted core | met |
| model | <= 40 | mV | 0.557 to 9.578 | 0.539 to 6.787 | 0.873 to 12.36 | model against the extracted core | met |
| threshold_untrimmed | reported | fF | 51.37 to 72.86 |  |  | extracted core | reported (stretch) |
| model_margin_rser | >= 250 | mV | 492.5 to 600.7 | 350.8 to 428.5 | 370.3 to 629.6 | model | met (stretch) |
| model_threshold | 42 to 58 | fF | 48.62 to 51.62 | 48.88 to 52.88 | 47.62 to 51.62 | model | met (stretch) |
| logic | <= 0 |  | 0 |  |  | RTL or flow | met |
| logic_reset | <= 0 |  | 0 |  |  | RTL or flow | met |
| setup_slack | >= 0 | ns | 8.719 |  |  | RTL or flow | met |
| hold_slack | >= 0 | ns | 0.1491 |  |  | RTL or flow | met |
| route_drc | <= 0 |  | 0 |  |  | RTL or flow | met |
| route_antenna | <= 0 |  | 0 |  |  | RTL or flow | met |
| mn_delay | >= 1 | us | 1.502 | 1.866 | 1.337 | extracted core | met |
| out_settled | -20 to 20 | mV | 0.001 | -0.007 | -0.013 | extracted core | met |
| lshift_clamp | 3.5 to 4.5 | V | 4.01 | 4.031 | 3.769 | extracted core | met |
| lshift_current | <= 2 | uA | 1.411 to 1.413 | 0.9669 to 0.9675 | 1.977 | extracted core | met |
| ref_mim_stress | <= 5.5 | V | 4.569 | 4.6 | 4.606 | extracted core | met |
| vr_drop_10v | 0.9 to 1.1 | V | 0.9897 | 0.9892 | 0.9549 | schematic | met |
| vr_drop_8v | 0.9 to 1.1 | V | 0.987 | 0.9883 | 0.9421 | schematic | met |
| hv_ok_slow | 5.5 to 7 | V | 6.298 | 6.617 | 5.799 | schematic | met |
| hv_ok_fast | 5.5 to 7 | V | 6.337 | 6.649 | 5.952 | schematic | met |
| release_sink | 3 to 8 | nA | 5.262 to 5.385 | 4.495 to 4.617 | 5.388 to 5.494 | schematic | met |
| ref_charge | 47 to 53 | fF | 49.97 to 52.12 | 59.1 to 60.26 | 42.01 to 44.59 | extracted core | missed |
| sleep_stopped_clock | <= 0.5 | V | 0.04065 | 0.04088 | 0.03882 | extracted core | met |
| rewake_reset | <= 0 |  | 0 | 0 | 0 | extracted core | met |
| rewake_guard | <= 0 |  | 0 | 0 | 0 | extracted core | met |
| release_guard | 130 to 280 | us | 201.4 | 249.7 | 173.6 | extracted core | met |
| rewake_diagnosis | >= 1 |  | 1 | 1 | 1 | extracted core | met |
| por_vdd | >= 1.3 | V | 1.457 | 1.464 | 1.461 | extracted core | met |
| int_clamp | <= 1.9 | V | 0.6226 | 0.4466 | 0.7246 | extracted core | met |
| out_hold | <= 0.2 | V | 0.008235 | 0.0059 | 0.009939 | extracted core | met |
| sense_settling | <= 2 | mV | 16.19 to 32.58 | 16.18 to 31.02 | 18.45 to 26 | extracted core | missed |
| cal_sn_swing | <= 10 | mV | 2213 | 1852 | 1899 | extracted core | missed |
| sense_margin | >= 250 | mV | 532.3 | 370 | 564.1 | extracted core | met |
| stuck_delta | -54 to 54 | mV | 39.03 | 38.91 | 50.46 | extracted core | met |
| comp_decision | >= 1 |  | 1 | 1 | 1 | extracted core | met |
| vth_top | <= 0.75 | V | 0.7039 | 0.5386 | 0.7313 | extracted core | met |
| reset_offset | -2 to 2 | mV | 0.09663 | 0.07387 | 0.1815 | extracted core | met |
| chain_decision | >= 1 |  | 1 | 1 | 1 | extracted core | met |
| chain_decision_stuck | <= 0 |  | 0 | 0 | 0 | extracted core | met |
| header_delay | >= 100 | ns | 346.6 | 533.1 | 274.6 | schematic | met |
| guard_time | 130 to 280 | us | 208.4 | 222.7 | 182.8 | schematic | met |
| por_vdd_block | >= 1.3 | V | 1.565 | 1.584 | 1.557 | schematic | met |
| trim_attached | <= 1 |  | 0 |  |  | extracted core | met |
| drift_8v_27c | 30 to 70 | fF | 54.82 |  |  | extracted core | met |
| drift_10v_0c | 30 to 70 | fF | 54.02 |  |  | extracted core | met |
| drift_10v_85c | 30 to 70 | fF | 52.9 |  |  | extracted core | met |
| drift_8v_85c | 30 to 70 | fF | 53.38 |  |  | extracted core | met |
| model_diagnosis_rser | >= 1 |  | 0 to 1 | 0 to 1 | 0 to 1 | model | missed (stretch) |

<!-- end of corner results -->

The sequencer's testbench and its flow run once, so their rows stand under tt. The flow's setup
and hold figures are the worst of its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
timing with a 5% derate. Rows missed at a corner are listed in `signoff/pending`, and stretch rows
gate nothing.

The stability figure is taken with at least 10 nA of load current on OUT. With no load current the
row fails. The margin at the end of blanking behind 0.5 pF is below 45 deg, and in the window with a
stuck switch or in the cal window the loop does not regulate SN (see Sense node settling).

## Main curves

![INT of the three actuator variants at 8.0 V and 10.0 V](demo_int.png)

INT of the working, stuck-up and stuck-down switch behind 1 Mohm and 5 pF at tt, trim code 25,
from `make demo` on commit f0c3709 (transistors, extracted core). The working switch reads 0.500 V
at 8.0 V and 0.628 V at 10.0 V, the stuck ones 0.048 to 0.060 V. The step in INT at 35 us is the
end of blanking, and the working switch's pull-in charge follows at 80 to 120 us.

![threshold against trim code, on the model](model_threshold_code.png)

The threshold against the trim code on the model at tt, behind 0.5 pF, from `make model-sweep`
(the model fitted at tt) on commit f0c3709. One code moves the threshold by about 1.6 fF, and the
8.0 V and 10.0 V curves lie within 2.5 fF of each other because the ladder current follows VHV.

![margin against series resistance, on the model](model_margin_rser.png)

Working minus stuck against the series resistance on the model at tt, trim code 24, from the
same run. Behind 0.5 pF the margin stays flat. Behind 5 pF the routing's time constant reaches
8 to 10 us at 1.6 to 2 Mohm, so the charge left at the end of the 35 us blanking lifts every
variant's INT above VTH, and the diagnosis is wrong (crosses) although the difference between
the working and the stuck readings stays above 250 mV. On the model the diagnosis holds up to
1.4 Mohm behind 5 pF. A longer blanking time would serve 2 Mohm and is beyond the specification.

The long sweep at each corner (`make model-sweep`, commit f0c3709; the model fitted at that
corner, trimmed on the model at the corner's temperature, one code above the lowest code that
reads its reference as 0, as the production trim):

| corner | trim code | threshold at 0.5 pF | threshold at 5 pF | least margin, 0.2 to 2 Mohm | diagnosis right up to, 5 pF |
|---|---|---|---|---|---|
| tt | 24 | 51.6 fF | 48.6 fF | 492 mV | 1.4 Mohm |
| ss_cold | 23 | 52.9 fF | 48.9 fF | 351 mV | 1.4 Mohm |
| ff_hot | 28 | 51.6 fF | 47.6 fF | 370 mV | 1.4 Mohm |

Behind 0.5 pF the diagnosis is right over the whole range at every corner.

The drawn core, from `make layout-png`:

![sense block layout](mintrip_sense_layout.png)
![integrator layout](mintrip_integ_layout.png)
![trim ladder layout](mintrip_dac_layout.png)
![comparator layout](mintrip_comp_layout.png)

## Not met

Every item below is listed in `signoff/pending`, and every row among them is printed by the
sign-off run with its best figure.

- **Reference charge** (a project row, 47 to 53 fF). The reference reads 50.0 fF at 10.0 V and
  52.1 fF at 8.0 V at tt, but 59.1 to 60.3 fF at ss_cold and 42.0 to 44.6 fF at ff_hot. Its MIM
  pair alone moves by +14.7% and -13.5% there, the kit's capacitor corners, against the row's 6%.
  The threshold after trim meets its row at every corner, because the trim takes the reference as
  it is and sets the code one above the lowest that reads it as 0.
- **Sense node settling** (a project row, 2 mV). SN moves up to 26 to 33 mV over the window with
  a stuck switch, after three recorded attempts for the loop and three for a keeper through the
  window. The stuck reading that it feeds meets its 54 mV budget at every corner.
- **SN in the cal state** (a project row, 10 mV). SN swings 1.9 to 2.2 V peak to peak from the
  wake to ref_on, a limit cycle of the SN loop with the sink on, in the state in which the trim
  is taken.
- **Series resistance above 1.4 Mohm behind 5 pF** (stretch, on the model). The 35 us blanking
  time is too short for the routing's time constant, and every variant reads 1.
- **Threshold under mismatch at ss_cold and ff_hot** (outside CI, `make threshold-mismatch`,
  ten samples a corner). At ff_hot four of nine samples read 31.9 to 34.4 fF behind 5 pF, below
  35 fF. At ss_cold nine samples read 53.4 to 64.3 fF, inside the row. One sample at each corner
  gave no value (design notes).
- **The sequencer's gate netlist in the sleep bench.** The sleep row is met with the header at
  transistor level and the sequencer in Icarus. The routed gate netlist at transistor level runs
  outside CI (`make gates-sim`) for its time. Its reset from VDDS at 0 V is right at every
  corner.
- **Power-down current** (the sleep row, 200 nA at ff_hot). Settled, the current is 863 nA
  powered up into sleep and 597 nA after an actuation at ff_hot. With the bias off nothing holds
  the sense mirror's gate G, which leaks to about 1.8 V below VHV until M1 and M2 conduct. After
  an actuation released before blanking ends, the same drift reads 311 nA on average over 400 to
  500 us, with the sequencer in Icarus as with its gates. Three recorded attempts held G in sleep
  and brought the current to 119 to 120 nA, but each broke the wake at another row, so the sense
  block is unchanged (design notes, Sense node settling).
- **Stability with no load current** (the stability row). The stability figure is taken with at
  least 10 nA of load current on OUT. With no load current the row fails. The margin at the end of
  blanking behind 0.5 pF is below 45 deg, and in the window with a stuck switch or in the cal window
  the loop does not regulate SN (see Sense node settling).

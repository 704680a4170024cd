# Design notes

Failures met while building the driver, each with its cause and the fix that went in.

## Benches and the sequencer

- **Time reversal in the Icarus co-simulation.** We moved the 1 MHz clock into the event domain
  (`d_osc`) to save the analog solver the time steps at its edges, which halved a run. Icarus
  then reported time reversals: an analog step crossed a clock edge, d_cosim ran the sequencer to
  the edge, an output changed, ngspice took the step back to the edge, and when it then rejected
  the shorter step (first order, after the cut) Icarus stood ahead of the analog time. The clock
  went back to an analog source read through `adc_bridge`, whose 5 ns edges cost 15 time points
  each, 30 a cycle, and made a co-simulated actuation four times one with the counts as sources
  (design review R32). The clock is now digital again (`mintrip_host_clock` in
  `benches/mintrip_seq_cosim.inc`), and an XSPICE `triangle` at the same phase puts a temporary
  breakpoint on each rising edge, so that no analog step crosses one. A temporary breakpoint
  drops the order for one step but leaves the step alone, where a source's breakpoint cuts the
  next step to a tenth. No run since reports a reversal. The analog clock's edges had also held
  the steps near 0.2 us all through, and INT's error against a run at 0.02 us depends on the step
  (section "Numerical error of INT"), so the co-simulated decks take steps of at most 0.1 us
  (0.05 us in `modes`, for the release timer; 0.5 us in `timing` and `stress`, whose figures are
  edges and peaks that read the same). A co-simulated actuation takes about 19 s of CPU where it
  took 40 s, one with the counts as sources about 8 s. The threshold bench, which needs ten runs
  for each of 30 mismatch samples, still drives the sequencer's outputs from sources at the
  sequencer's own counts (35 and 215 cycles); the diagnosis, timing, power, sleep, stress and
  modes benches keep the sequencer in Icarus.
- **A failed measure printed the figure before it.** In the drive, sense and stability decks a
  loop measured each case into the same vectors, so a `meas` that failed (a crossing not found,
  a time out of range) left the last case's value in place and the figure was printed again,
  plausible and wrong. ngspice 45 keeps a vector after `unlet` in batch mode, so the loops are
  written out with vectors of their own per case: a failed measure now prints an empty figure.
  The figures of the three benches at tt, ss_cold and ff_hot are the same as in the CI run on
  db573b4 (commit f74097b).
- **A planted fault that no longer reached a bench.** The sense block's bare-diode fault patched
  the schematic only, and since every bench simulates the sense block from its extracted layout,
  the fault changed no figure and stood as a listed miss. It now patches the layout script as well
  and rebuilds the layout in its copy. Run alone on 856b25b's tree (`signoff run` of a copy of
  the configuration with this one fault, `--only faults`), the sense bench's margin fell to
  -238 to -416 mV and the check passed.
- **Ladder sweep cut one code short.** The trim search sweeps all 64 codes before the cal-mode
  actuation, and the return to the search's starting code fell on the last slot, so code 63 read
  as code 32 and the table was not monotonic. The sweep now has a 65th slot for the return.
- **`$ROOT` in a command bench.** signoff replaces `$ROOT` in the decks it runs, but not in the
  files that a command bench writes, so Icarus could not open the sequencer's image and ngspice
  went on without logic. The command benches inline the co-simulation wrapper with the path
  filled in, and a run whose log says "unable to open" fails.
- **Trim by the integrator reading alone.** The first trim search took the code whose ladder
  voltage lay nearest the reference's INT and then asked the comparator to agree. Under mismatch
  the comparator disagreed by 10 to 100 mV, so 23 of 30 samples failed. The search now starts from
  that code, gallops away until the comparator's bit changes and bisects, so the comparator's own
  offset is trimmed out with the rest. A few samples still run out of range at code 1.

- **Threshold bench time (design review R32).** A whole-driver pwl run costs about 7 s of CPU at
  tt: 1.2 s to read the kit and the cells, 0.5 s for the operating point, 2.2 s for the wake-up
  after en, and the rest for act, blanking, integration and the comparator's decision; the trim's
  sweep run costs 19 s, half of it in the 65 code changes. The threshold bench now saves the
  state of a run with ngspice's snsave and runs the other cases of the die on from it (snload):
  the trim's codes from 1 us before act in cal mode, each step from where the step switches in,
  and the 5 pF routing from the 0.5 pF run's state where act rises (the node sits at 0.1 mV until
  then). A branch reads the same as its deck run from the start within 0.1 uV, with and without
  mismatch, and a code written 1 us before act gives the bit and INT (within 1 uV) of a run that
  holds it from power-up. The trim starts its bit search at the lowest code above the reference, where a
  comparator without offset turns, which takes two runs when the offset is within a code; the
  flip is searched on the same 1.5 fF grid from the linear reading, galloping by doubling grid
  steps, which takes two runs where the 3 fF gallop took three. The figures are those of the
  searches before. A larger time step moves them: behind 5 pF the stuck reading is 53.6 mV with
  the 0.5 us step, 54.2 mV with 0.1 us and 43.7 mV with 2 us, because SN settles through blanking
  and integration; only the cal wait before act could take 5 us, for 7% of the sweep's run. KLU
  saves a quarter of a run but cannot load a saved state (ngspice sets up the matrix for its
  default solver there), so these decks keep the default. The nominal die and two samples at
  tt took 325 s of CPU in place of 796 s, with the same figures within 0.002 fF.

- **Saved states away from 27 C.** In the first whole CI run with branches (commit 109a2ab),
  `threshold_corners` moved from 42.5 to 47.4 fF behind 0.5 pF at ff_hot and from 59.5 to
  55.8 fF at ss_cold, with the same trim code, while tt read as before. A branch loaded at
  85 C started with VTH 4 mV low and settled 6 mV above the run it came from, and its bit
  disagreed with a whole run of the same step (INT 307 mV against 338 mV at 46.6 fF). The same
  branch at the ff corner and 27 C matched its whole run within 0.3 uV, so ngspice's snload
  keeps the devices' parameters at TNOM. A branch at any other temperature now runs whole from
  power-up. The trim is made at 27 C and the mismatch samples run at tt, so they keep their
  branches, and only the threshold at ss_cold and ff_hot runs whole.

## Numerical error of INT (design review R32)

INT integrates nanoamperes mirrored from a sense loop whose nodes sit near VHV, where ngspice's
default relative tolerance (1e-3) allows about 9 mV of Newton error on G, and the actuator's
pull-in moves the plate in a few microseconds. INT's reading therefore depends on the time steps.
Each diagnosis case at tt was run again with steps of at most 0.02 us and reltol 1e-4 (which agree
with steps of 0.02 us at reltol 1e-3 to 0.03 mV); INT at the strobe in mV:

| VHV, routing | variant | 0.02 us | analog clock, 0.5 us | digital clock, 0.1 us |
|---|---|---|---|---|
| 10 V, 0.5 pF | working | 598.58 | 595.9 | 594.8 |
| 10 V, 0.5 pF | stuck-up, stuck-down | 20.37, 20.76 | 20.4, 20.8 | 20.4, 20.8 |
| 10 V, 5 pF | working | 638.33 | 627.7 | 627.9 |
| 10 V, 5 pF | stuck-up, stuck-down | 54.39, 59.80 | 54.2, 59.6 | 54.6, 60.0 |
| 8 V, 0.5 pF | working | 483.99 | 480.9 | 479.6 |
| 8 V, 0.5 pF | stuck-up, stuck-down | 19.58, 20.08 | 19.8, 20.3 | 19.8, 20.4 |
| 8 V, 5 pF | working | 505.99 | 499.5 | 500.4 |
| 8 V, 5 pF | stuck-up, stuck-down | 47.42, 51.62 | 47.3, 51.5 | 47.7, 52.0 |

- The working actuator reads 3 to 11 mV low; the loss is made during the pull-in, and only short
  steps there remove it (0.05 us: 4 mV at 10 V, 5 pF). reltol 1e-4 with 0.5 us steps takes twice
  the time and still reads 7 mV low. The margin rows carry the same error, 3 to 11 mV against
  figures printed to 0.01 mV, so two runs that differ only in their time steps (another linear
  solver, another clock) differ by a few mV.
- With 0.5 us steps and the digital clock, the stuck actuator at 5 pF read 4.6 mV high, from the
  first microseconds of the window; the analog clock's edges had held the steps near 0.2 us. At
  0.1 us both variants read as close to the fine run as with the analog clock.
- Temporary breakpoints every 0.5 us (a `triangle` on both clock edges) made it worse, 17 mV low
  at 10 V, 5 pF: each one drops the next step to first order. Only the rising edge has one.
- The counts as sources (trim, drift, threshold) keep 0.5 us steps: with 0.25, 1 and 2 us the
  working actuator's INT moves by up to 8 mV, none within 10 mV of the fine run, and no run takes
  less time.

## Sense node settling (design review R16)

The sense loop holds SN at VR while M1 sources the actuation current, and it must leave SN within
2 mV of its final value by the end of blanking, and move it less than 2 mV over the window, for a
stuck switch behind 0.5 pF and 5 pF. Each attempt below was run in the `sense` bench at tt, 10.0 V.
Figures are SN's movement over the window for a stuck-up switch at 0.5 pF and 5 pF.

- **Attempt 1, adaptive tail and Miller capacitor.** The landed cut sagged 0.36 V and rang with
  5 pF behind 1 Mohm. A 200 fF capacitor from G to SN, a 30 nA tail floor and a tail of 1/40 of
  M1's current brought the recovery from the 9 uA step down to about 1 us, and the stuck reading
  at 5 pF to 38 mV of INT above 0.5 pF (the budget is 54 mV), but SN still moved 17 and 39 mV. The
  cause is that gm1 spans 0.25 to 39 uS from 10 nA to 10 uA, and SN has no sink, so excess charge
  stays on SN until the load takes it.
- **Attempt 2, boosted keeper and a kick on G.** A keeper of 30 to 100 nA while KEEP is high
  settled blanking to 0.3 mV, but the charge that the G-to-SN capacitor dumps onto SN when G moves
  lifted SN by up to 350 mV. Returning the compensation to VHV through 100 kohm gave 11.8 and
  15.7 mV at best, and then SN collapsed at a 10 uA load step, because the Miller path had been
  what pulled G down fast. That version was not kept.
- **The output cascode's operating point** latched with its gate at VHV, because the cascode's GIDL
  at 10 V gate-drain outweighed M2's few nA. A diode from the cascode gate into M2's drain, with
  its well on VHV, and a cascode split in two devices removed the latch. With the diode's well on
  the gate instead, its well diode drained M2's current and INT read 0.
- **Cal mode.** With MP off, SN is held by the 4 nA keeper alone. After a wake it starts near VHV
  and comes down at about 4 mV/us, and in the whole driver it then wandered between 9.1 and 9.8 V,
  so the reference read 0.04 V of INT instead of about 0.33 V and every trim search ended at
  code 0.
- **Attempt 3, compensation into a cascode source and a sink while KEEP is high.** The wandering
  and the climb of SN through the window have one cause: the capacitor from G to SN becomes
  positive feedback once gm1 is near zero (SN rises, the OTA raises G, and the capacitor lifts SN
  further). The capacitor now returns SN into F, the source of a cascode PF under the OTA's
  output, and a clamp keeps PF saturated when G rails. A sink that copies the OTA's imbalance pulls
  SN down while KEEP is high and carries nothing at balance. SN now moves 10 to 28 mV over the
  window (stuck switches), the cal reading is within 7% at tt, the trim search works, and the SN
  loop is stable at every load, with 38 deg at 10 nA behind 0.5 pF. This version is the one in
  the project. The 2 mV budget is still missed: about 10 mV comes from the keeper stopping at the
  window start (G needs about 5 us to cut M1 off), and the rest from F moving with PF's current.
- **Wake at 8.0 V.** A wake leaves SN near VHV, and a sink of three units took longer than the
  14 us to act to bring it down, so MP shared SN's charge with a 0.5 pF load, SN stayed above VR
  and the working switch read 0.30 V at 8.0 V. Twelve sink units bring it down in time.
- **Sleep current, the mirror gate left free.** The sleep bench read 142 to 161 nA at ff_hot from
  700 to 800 us, 250 to 350 us after the bias stopped, while a DC operating point of the sleep
  state gave 0.73 to 0.86 uA. The bench read the current before it had settled. With the bias off,
  NB and NBC sit at 0 V and VR at VHV, so NB (the OTA's input device on VR) ties G to the tail T
  and nothing holds either node. Both leak to about 1.8 V below VHV over milliseconds, M1 lifts SN
  to VHV, and M2's current runs through the cascode into INT, which the integrator's reset holds at
  VSS. The sleep bench now reads the current 3 ms into a sleep, once powered up from 0 V into sleep
  and once after an actuation, and on commit 9c3f99c it read 863 nA and 597 nA. A long PMOS diode
  from VHV to G, tried earlier, fixed the operating point but cost the stuck reading (58 mV) and
  the cal settling, because it also conducts while the loop runs.
- **Attempt 1: a sleep switch on G alone.** A minimum PMOS XSH from VHV to G, on only while the
  bias is powered down, brought the settled current to 119 nA. Its gate GH came from the bias,
  where XHU, gated by VR, holds GH at VHV while the bias runs, and in sleep PDB pulls GH down
  through a stack in weak inversion (3.6 nA at ff 85 C) until three PMOS diodes from VHV stop it
  1.8 to 1.9 V below VHV. It broke the wake (CI run on ea930d5, reverted). The wake relies on SN
  starting near VHV, where M1 leaves it, and on the sink bringing it down to VR before act. With
  M1 held off SN sagged in sleep, and in the whole driver at tt and 8.0 V it was still at 4.14 V
  60 us after the wake, because M1 lifts SN no faster than about 25 mV/us (the OTA's tail into
  CM), so the diagnosis, margin, threshold, model and drift rows failed.
- **Attempt 2: switches on G and SN.** XSHN, a second minimum PMOS on GH, held SN at VHV as well.
  The sleep bench read 119.3 nA at ff_hot both ways, 35.8 nA at tt and 3.3 to 3.4 nA at ss_cold,
  and the diagnosis at tt was right at 8.0 and 10.0 V (margins 445.1 and 569.1 mV). In the whole
  CI run on b8f606d the trim at ss ran out of range at code 0: in its cal run SN was still 70 mV
  above VR at act, 400 us after the wake, and INT read 2.7 mV. The wake now started with SN at
  VHV and G at the clamp (the eight copies of PF), and the clamp returned PB's current into the
  tail at T2. NA then carried only half of the tail, and the sink, which starts when NA carries
  two thirds, never turned on. Before, G began the wake about 1.9 V below VHV, below the clamp,
  with M1 and the adaptive tail fully on, and the sink had the whole tail. At tt the actuation's
  load brought SN down, so only the cal run showed it. One threshold sample at tt also read the
  reference 4 mV apart in two runs (3 mV allowed).
- **Attempt 3: the G clamp drained into the sink's input.** With the clamp on YC its current
  passes through XPSC into Y, so a wake with SN above VR turns the sink on. On commit 0446738 the
  ss_cold trim at 8.0 V took code 28 and the margin read 402.7 mV, and the whole CI run met the
  diagnosis at every corner and the sleep row (119.4 nA). It failed elsewhere: the model row read
  99.7 mV at ss_cold against 40 mV, its loop fit landing on a mirror ratio of 1.16, and the model
  sweep at ss_cold read the reference as 1 at every code; two threshold samples at tt read the
  reference 4 and 6 mV apart in two runs; SN moved 44.8 mV over the window for a stuck switch at
  tt, against 32.6 mV before. The gate-level sleep deck read 120.2 nA after a short actuation
  with that commit's extracted sense block.
- **A fourth try: SN held two diodes below VHV.** XSHN from VHV through two PMOS diodes left SN
  near or below VR at the wake, so that M1 and not the sink would bring it to VR (a worktree of
  b8f606d, not committed). The sleep bench read 119.2 nA at ff_hot, but at ss_cold and 8.0 V SN
  was still below VR when the window opened: every variant read 1.62 to 1.75 V of INT and the
  stuck switches read as working (diagnosis bench, margin 106 mV).
- **Where this stands.** The sense block is as it was before the attempts, and the sleep row stays
  listed in `signoff/pending`. A hold on G moves the wake's start: SN must start at VHV for the
  sink and G below the clamp for the sink to have the tail. A fix needs the wake to meet both,
  or a sink that does not depend on NA's share of the tail while G is at the clamp.

## Bias over corners (design review R6, R15, R25)

- **VR moved with temperature.** Every output of the beta multiplier is PTAT, and VHV - VR is the
  VR current times a res_high_po like the multiplier's own, so the resistor cancels and the
  temperature does not: 0.89 V at ss_cold and 1.24 V at ff_hot against 0.9 to 1.1 V. At ff_hot
  and 8.0 V the starved VR branch also let SN climb about 0.5 V through the window, and two stuck
  switches read as working (margin 207 mV). The VR sinks now take 0.5 uA of PTAT current and
  1.5 uA of a CTAT current, the Vbe of a substrate PNP copied onto a res_high_po by a follower
  whose Vgs is cancelled by a diode of the same density stacked on the PNP. There is no new loop
  and no start-up of its own. VHV - VR is now 0.96 to 0.99 V over the three corners, and the
  diagnosis at ff_hot and 8.0 V reads a margin of 548 mV.
- **The threshold did not follow VHV.** VTH was a fixed ladder voltage while the signal scales
  with the actuation voltage VR, so a 10 V trim read 64 fF at 8 V (R6), and a PTAT ladder current
  moved it with temperature (R15). IL is now (VHV - 0.5 V) through ten res_high_po segments into a
  1.8 V diode, behind a 5 V switch that holds VHV off the diode in sleep, then mirrored to the
  ladder. The ladder and this resistor cancel each other's corner and temperature, and IL at
  8.0 V is 2.7 to 2.9% above VR's own ratio at every corner.
- **The release timer ran long at ss_cold.** Its sink came from the PTAT multiplier while the
  MIM corner moves the timer's capacitor the same way as the cold, which gave 295 us at ss_cold.
  IG now copies the CTAT current alone, which offsets the narrow IG devices' own rise with
  temperature; the timer reads 250 us at ss_cold.
- **A start-up burst on the HV_OK switch.** The start-up kick pulls PG down hard for about 50 ns,
  and every PMOS copy sends a burst of tens of uA. On the VR sinks' gate it pulled the diode chain
  down before RVR could follow, and XDTS, the HV_OK divider's switch, saw 5.9 V of gate-source at
  tt (6.7 V at ff_hot), where the vgs row allows 5.5 V. Four own-well PMOS diodes on its gate did
  not hold a burst that large. The sinks now see NZ through a 0.4 us low-pass (0.45 Mohm and the
  gate of a 10 x 10 um NMOS), and VHV - VD1 rises monotonically to its 3.0 V.
- **Gate-source of an extracted device.** The stress bench took the netlist's source terminal,
  and an extracted netlist names source and drain as the extractor finds them: the drawn output
  cascode read 9.3 V from gate to its drain. The bench now takes the acting source, the lower
  diffusion of an NMOS and the higher of a PMOS. The middle nodes of the series L = 20 sinks,
  which the kit's quasi-static charge model lifts toward and above their drain when NB rises in
  0.3 us, then act as drains: that excursion is a gate-drain one and no longer counts in the row.

## Power-on reset level (design review R24)

POR_N must not release the sequencer while VDD is too low for its gates, and a 1.62 V supply must
always release it. The level detector in `mintrip_pwr` compares two PNP branches fed from VDD
through a switch that is off in sleep. Branch A is one PNP unit behind 400 kohm, branch B eight
units behind 300 kohm and 2 Mohm. VA and VB meet when A carries five times B's current, so
UT ln 40 stands across the 300 kohm and the level is Vbe + (20/3) UT ln 40, about 1.36 V. Vbe falls
and the UT term rises with temperature, so the level moves by 30 mV over all corners, sf and fs
included. An NMOS pair with a long PMOS load compares VA and VB, and a second stage with the
load's W/L and half the tail current turns at the pair's balance. POR_N then follows after the
existing timer of about 1 us.

| corner | level, static | release, 50 us ramp | release, 20 us ramp |
|---|---|---|---|
| tt | 1.357 V | 1.457 V | 1.565 V |
| ss_cold | 1.349 V | 1.465 V | 1.584 V |
| ff_hot | 1.373 V | 1.461 V | 1.557 V |

The static level is from a DC sweep of the block alone; the ramps are the `modes_supply` and
`pwr` benches in the whole CI run on commit 1256f7c. The timer adds 0.7 to 1.8 us after the level, which is 0.15 to 0.23 V on the block
bench's 20 us ramp. Over 30 mismatch samples of the block alone the level has a sigma of 14 mV at
tt and ss_cold and 17 mV at ff_hot, almost all of it the comparator's offset multiplied by about
8. The detector draws about 3 uA while EN is high and nothing in sleep.

- **Before.** One NMOS on a 0.5 VDD tap against a long PMOS tripped at 0.88 V at tt and 1.14 V at
  ss_cold, and the release on a 50 us ramp, 1.18 V at ff_hot to 1.35 V at ss_cold, was set mostly
  by the delay behind it.
- **Attempt 1, equal branch currents and the old inverter.** The level read 1.44 V at ss_cold and
  1.63 V at ff_hot, because D had to fall from the mirror's balance to the inverter's threshold.
- **Attempt 2, a second stage copying the load.** The level was 1.37 to 1.41 V, but the
  comparator's 40 to 100 nA tail lagged the ramp by up to 1.8 us, and the block bench released at
  1.62 to 1.69 V.
- **Attempt 3, a faster comparator.** The release came to 1.57 to 1.58 V on the block bench, but
  the level's mismatch sigma was 87 mV, because equal currents give the comparator's offset a gain
  of about 15 into VDD.
- **Attempt 4, five times the current in branch A.** The gain falls to about 8, and a large pair
  with a long load brings the sigma to 14 to 17 mV. This version is the one in the project.

## Comparator (design review R1, R5)

- **Offset under mismatch ran the trim out of range.** The single StrongARM's lvt 6/0.5 pair alone
  had 9 mV of offset (1 sigma, 19 mV with its latch), and its pair's source rose to VDD after each
  decision, which kicked 10 to 40 mV into INT and VTH. A few threshold samples ran out of the
  trim range or failed the trim's repeatability check. The comparator is now a resistively loaded
  preamplifier (lvt 32/2 pair, about 2.8 uA at tt into 210 kohm, gain about 6) ahead of the
  StrongARM, which evaluates on the falling edge of CLK after a whole strobe of settling. The
  drawn block's offset over 30 samples at tt is 2.2 and 2.6 mV (1 sigma) at VTH = 0.10 and 0.75 V,
  and 11 threshold samples, the first of a 30-sample run, trimmed to 50.4 to 51.8 fF at 0.5 pF.
- **A latch fired by an internal delay.** One version fired 150 ns after CLK rose, and in the
  driver decks ngspice (default reltol, 0.5 us maximum step) stepped over the firing and misread a
  35 mV input in two of eight samples. A latch clocked by the CLK edge does not depend on the step.
- **Q flipped after the strobe.** The reset lifted the losing O node for a moment and flipped the SR
  latch. The output NANDs are gated with CLKB and the latch clock has a weak pull-up, so the SR
  latch is closed before the reset acts.
- **Leakage with CLK low.** A 0.84/0.15 PMOS leaks 37 nA at ff and 85 C; every PMOS that is off
  while CLK is low has L = 0.35, and the comparator draws 7 nA with CLK low at ff_hot.
- **The threshold bench's confirmation.** Its check that the comparator agrees with the linear
  reading 6 fF either side failed once at 5 pF (the bit was still 0 at 49 fF where the linear
  reading said 43 fF), so the threshold and drift benches now search the comparator's flip from
  the linear reading, galloping by 3 fF and bisecting to 1.5 fF (1 fF in the drift bench).

## Sense loop on the drawn block

- **Phase margin lost to the wiring, and to PF's light current.** With the sense block drawn, the
  SN loop read 29 deg at tt and 19 deg at ff_hot (38 and 27 on the schematic): the wiring on G,
  SN, F and GC cost 4 to 10 deg. The worst case was 10 nA behind 0.5 pF with KEEP low, then the
  cal state. PF, the cascode that the compensation returns into, carried only PB's current; its
  transconductance (about 0.4 uS) was close to the OTA's own, so near the 100 kHz crossover F
  followed SN and the compensation current no longer reached G. About 20 nA more now flows
  through PF (sourced into F from a diode behind a cascode and taken back from G, so the OTA's
  balance is unchanged), and CM grew from 20 to 26 um. The drawn block reads 53.9, 62.5 and
  50.6 deg at tt, ss_cold and ff_hot. Tried and not kept: CM alone at 28 and 32 um (26 and 29 deg
  at ff_hot); the OTA's pair in moderate inversion (the stability bench's operating point failed);
  the new cascodes gated from T2, whose 5 V drain-source fed impact-ionisation current into G and
  lifted the stuck reading to 63 mV. CM at 30 um gave 61 deg but cut the ss_cold 8 V margin to
  307 mV, so it stays at 26 um.
- **Cal-state limit cycle (design review R30).** In the sense bench's cal case (KEEP high, MP
  off) SN, G and F oscillate with the sink on from the wake to about 45 us, in the old block and
  the new. The stability bench's case G has KEEP high and the sink in the loop, but the sink
  carries nothing at balance, so its small-signal gain is nil and an AC run cannot see a one-sided
  large-signal cycle. The sense bench now prints SN's swing from KEEP rising to ref_on
  (`cal_sn_pp_mv`): 2188, 1714 and 1947 mV at tt, ss_cold and ff_hot on commit 113d349 (helper
  runs of the sense bench at each corner). It stands in `signoff/pending` as a row of the
  project's own. A figure sampled in this state depends on the cycle's phase: `cal_settle_mv` at
  tt read -454 mV with Sparse and -210 mV with KLU from the same deck.

## Reference (design review R29)

The reference must deliver 47 to 53 fF at 8.0 and 10.0 V. The drive bench now reads it on the
sense block's regulated SN loop, with a second driver slice at the other supply, as the charge
that the reference draws from SN over the cal window less what the idle reference draws over an
actuation window. Both reach INT through M1. Figures are in fF at 10 V and 8 V.

- **The switch's well on SN (commit 725919c).** The switch passes most of TOP's charge in
  saturation at about 9 V drain-source, and its impact-ionisation current left through its well
  on VHV. With the well on SN that charge was counted (49.96 and 49.79 fF at tt), but the idle
  switch, off with 10 V from gate to drain, drew its GIDL of about 2.7 nA from SN in every
  actuation: 494 fC over a 180 us window at tt and 10 V. The drive bench's own integrator read a
  working actuator at 0.986 V against 0.668 V with the well on VHV. The first bench read the
  charge over 45 us and never looked at the idle reference, so it missed this. The well is back
  on VHV, and the bench subtracts the idle charge, so a GIDL leak fails the row.
- **Attempt 1, the well on VHV with L = 0.5 um.** 45.97 and 49.21 at tt, 56.39 and 52.33 at
  ss_cold, 40.32 and 42.72 at ff_hot. About 36 fC of TOP's charge still came from the well.
- **Attempt 2, a longer switch.** At tt and the 6.4 um MIM pair, L = 1, 1.5, 3 and 4 um read
  47.03/49.60, 47.80/49.88, 47.95/50.30 and 48.39/50.66. We took 1.5 um (L = 2 um sits on a model
  bin boundary). The loss is then 30 fC at tt and 10 V, 5 fC at 8 V. A 2 um wide switch lost
  181 fC.
- **Attempt 3, the MIM pair at 6.57 um** for 50.0 fF at tt and 10 V, where the trim is made
  (commit b13f06e): 49.97 and 52.12 at tt, 60.26 and 59.10 at ss_cold, 42.01 and 44.59 at ff_hot.
  The MIM pair alone moves by +14.7 % and -13.5 % at ss_cold and ff_hot, the kit's capacitance
  corners plus its edge term, more than twice the row's 6 %. The kit's metal-finger capacitors
  have wider corners, and a stacked switch does not help, because the device nearest TOP always
  takes the high drain-source voltage and its well cannot sit on SN for its GIDL. The row stays
  in `signoff/pending`. The old "constant of about 110 fC" was the impact-ionisation loss with the
  junction and channel charge on SN.

## Trim aim over the corners (design review R27)

The trim follows what the reference delivers, and the MIM pair's corners move that by -13.5 % at
ff_hot and +14.7 % at ss_cold. With the reference of commit b13f06e and the trim at the lowest
code that reads it as 0, the threshold without mismatch read 45.93 to 52.48 fF at tt, 53.88 to
61.97 fF at ss_cold and 34.45 to 42.54 fF at ff_hot (5 pF to 0.5 pF), so ff_hot missed by
0.55 fF while ss_cold had 3 fF to spare. A code is about 1.5 fF at tt and ff_hot and 1.8 fF at
ss_cold, so the trim now sets the code one above the one it finds (`AIM_CODES` in
`scripts/trim.py`, and the model sweep's trim with it): 47.70 to 54.29, 55.42 to 63.54 and 35.95
to 44.06 fF, with about 1 fF left at each end. Under mismatch the ends do not hold. `make
threshold-mismatch` (outside CI for its time, about 200 CPU s a sample) ran ten samples at each
corner on commit 856b25b:

| corner | behind 0.5 pF | behind 5 pF | samples with no value |
|---|---|---|---|
| ss_cold | 61.43 to 64.25 fF | 53.43 to 58.65 fF | sample 7 |
| ff_hot | 40.83 to 46.03 fF | 31.92 to 37.12 fF, four samples below 35 | sample 4 |

- At ff_hot sample 4 the trim stopped, since a code's run read the reference at 0.3163 V where the
  sweep had read 0.3114 V (3 mV allowed). The trim is taken in the cal state, whose limit cycle
  (design review R30) moves SN by about 2 V, so its reading of the reference depends on where
  the cycle stands. We suspect that cycle, without having shown it.
- At ss_cold sample 7 the trim ended at code 36 and the linear reading put the flip at 112 fF,
  and the flip search found none in 12 runs. Its cause is not found.
- The spread at ff_hot behind 5 pF (about 5 fF) on top of a reference 13.5 % low cannot fit
  above 35 fF with one trim aim while ss_cold keeps under 65 fF. A smaller spread of the stuck
  reading behind 5 pF (R28) or a reference that follows the MIM corner less would be needed.

## Sense node at int_run (design review R28)

At ff_hot a stuck-up switch behind 5 pF read 78 mV of INT more than behind 0.5 pF (budget
54 mV), and SN moved 14 to 30 mV over the window at every corner (limit 2 mV). The sense bench
now prints INT's slope over the 4 us after int_run (`int_slope_mv_us`, and the 5 pF case less the
0.5 pF case as `int_slope_delta_mv_us`): 4.36, 3.50 and 4.41 mV/us at tt, ss_cold and ff_hot.
Three attempts kept the keeper running through the window and took its mirrored copy back out.
Each met the sense rows and broke the threshold, and the block is back to the keeper that stops
at int_run (commit 72aff55).

- **Attempt 1, an 8 nA keeper and three matched stacks from INT** (commit 8419c1a). SN within
  2.15 mV, stuck_delta 2.7 to 6.5 mV, but the threshold at tt without mismatch trimmed to 31.5 to
  32.5 fF. The return stacks draw from INT and carry only part of the copy at low INT (6.5 nA at
  50 mV against an 11.5 nA copy), so a stuck reading carries an offset that grows with the time
  INT stays low, while the reference lifts INT at once and sees almost none of it.
- **Attempt 2, a 15 nA keeper and six return stacks** (commit becfc4e). Every sense row met, the
  SN loop at 77 to 85 deg, the threshold at tt 29.0 to 30.0 fF, for the same cause.
- **Attempt 3, the return at C2 behind a cascode** (commit 99fb926), so that it draws the copy
  whole at any INT. Every sense row met, stuck_delta 31 to 44 mV, and the threshold without
  mismatch as before, but under mismatch five samples at tt read 28.4 to 49.7 fF and trimmed to
  codes 4 to 47, against 42.7 to 51.8 fF and codes 21 to 26 for the same samples with the
  present block. The copy and the return mismatch by a few % of 23 nA, integrated over 180 us.
  This is the failure that design review R1 recorded for a keeper subtracted by a sink.
- **What is left at int_run is the load's own current.** Behind 5 pF the 1 Mohm load still draws
  9 to 11 nA at 45 us (11.3 mV across 1 Mohm at tt), about 48 fC or 36 mV of INT, and the slope
  difference is 3.5 to 4.9 mV/us at every corner with each block. Only a later end of blanking
  removes it, which is a change of the sequence's timing and was not tried.
- **The rig, not the block, made the ff_hot miss.** With the sense bench on the driver's own
  blocks (next section) stuck_delta at ff_hot reads 50.46 mV, inside its budget, where the rig
  with ideal bias and a W=10 MP read 78.2 mV.

## Benches on stand-ins (design review R31)

The stability and sense rigs fed NB, NBC and VR from ideal sources, drove a W=10 L=1 MP from an
ideal gate, held INT at 0.3 V and left the comparator off INT; the start-up bench loaded IL with
one resistor and NB with one NMOS. The rigs now carry the driver's own bias, power control, level
shifters, output stage, reference, integrator, comparator and ladder, broken only at SNS, with
the sequencer's outputs as sources through 1 kohm at levels from VDD.

- The sense readings at tt came down to the whole driver's (597 and 618 mV for a working switch,
  19.7 and 58.7 mV stuck-up, at 0.5 and 5 pF). The old rig read 60 to 100 mV high on a working
  switch, mostly from INT's 2 pF without the comparator's input and the wider MP.
- The SN loop at ff_hot lost 3.3 deg (47.2 deg, cal state), because the product's NB sits at
  0.866 V there, 35 mV above the ideal diode's, and the OTA's currents are larger.
- With INT held by the integrator's own reset (RUN low) every margin moves by at most 0.03 deg.
  With RUN high INT sat on the clamp at 1.73 to 1.95 V at DC, outside any reading.
- Under the trapezoidal rule the start-up bench's probe current on the ladder alternated from one
  time point to the next on flat node voltages, and the ladder's top showed a slow tail, which
  gave 5.05 us at ss_cold. The deck now runs gear, where current and voltage agree with each
  other and with the old figures (1.11 to 1.91 us). The cause of the tail under trap is not found.
- The three benches cost about 447 CPU s over the three corners against 84 s before, mostly in
  the operating point of a rig with its own bias and power control (about 2000 Newton
  iterations) and in the cal state's short steps. KLU halved the sense and start-up benches and
  did nothing for the stability bench.

## Sequencer flow

- **Illegal states lost in synthesis.** With the stock settings, synthesis re-encoded the state
  machine as one-hot (5 flip-flops instead of 3) and dropped the RTL's default branch, which
  sends an illegal state to S_STOP. The flow now keeps the RTL's encoding (`SYNTH_ARGS = -nofsm`
  in `flow/config.mk`).
- **Asynchronous inputs.** act, cal, hv_ok and guard enter synchronisers, and rst_n, por_n and en
  clear the reset synchroniser, so a false path would hide hv_ok gating drv_on and byp without
  the clock. They keep a 10 ns bound from the pin instead. A first output delay of 200 ns gave
  -190 ns on that path, because the output delay is taken from the bound; the analog blocks take
  the outputs as levels, so the output delay is 0.
- **One corner repaired.** The stock flow repairs the corner it is given. It now gets the slow
  (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) libraries with a 0.1 ns hold margin, and the
  flow bench times each alone with a 5% derate: 8.72 ns of setup slack (set by the 10 ns bound)
  and 0.149 ns of hold slack, with no routing DRC or antenna violation (flow bench, commit
  f9474b6). The routed block is 62.9 um square with 221 cells, 40 of them flip-flops.

## Sequencer at transistor level (design review R3)

`scripts/gates_spice.py` writes the routed netlist of `make gates` on the kit's sky130_fd_sc_hd
cell subcircuits (221 cells, 2597 devices), and `make gates-sim` runs it behind the VDDS header in
`signoff/gates.toml`: the reset from VDDS at 0 V at every corner, and the sleep current at ff_hot.
It stays out of CI for its time. The whole-driver benches run the same RTL in Icarus.

- **Flip-flops changed state between clock edges.** With the gates on transistors and no XSPICE
  device in the deck, ngspice keeps trtol=7, and its default charge tolerance of 10 fC is above
  the charge of the cells' internal nodes (the kit's cell netlists carry no junction areas). The
  gates armed one or two cycles early, or never. A first cut squared every input through XSPICE
  bridges, which worked only because XSPICE devices set trtol=1, and put ideal elements between
  the analog blocks and the logic. The bridges are gone, and both decks take
  `chgtol=1e-16 trtol=1`, with which the gates arm at the RTL's count (POR_N at 7.22 us, armed
  at 11.5 and 22.5 us at tt). That costs about 600 time points for each clocked microsecond.
- **Reset from VDDS at 0 V.** VDD ramps with en low, en rises, falls once the sequencer holds
  armed, and rises again. In runs on commit cfdd976 of the work (`signoff sim signoff/gates.toml
  seq_reset`), no output rose above VDD/2 before armed (highest 0.54 to 0.63 V), armed came
  5.5 us after en at tt and ff_hot and 6.5 us at ss_cold at both wakes, every trim bit was right,
  and VDDS sat at 0.015 to 0.018 mV asleep, for 800 to 940 CPU s a corner.
- **Sleep after a short actuation.** The gate-level sleep deck releases act before blanking ends
  and lets en fall at 20 us, so that the clock stops. Its current at ff_hot rises from 148 nA at
  200 us to 359 nA at 500 us, 311 nA on average over 400 to 500 us (1146 CPU s), and the same
  timeline with the sequencer in Icarus reads 315 nA, so the gates add a few nA at most. The
  drifting node is the sense mirror's gate G (section Sense node settling), and both items stay
  listed in `signoff/pending`. With attempt 3's sense block (commit 0446738) the gate-level deck
  read 120.2 nA from 400 to 500 us (the deck of `make gates-sim` run in ngspice with that commit's
  extracted sense block, 2177 CPU s), and the Icarus timeline 120.2 nA there and 119.7 nA at 2.9
  to 3 ms.

## Driver model

- **INT carries more than Cint.** The model's working readings first came out 25 to 30 mV high.
  INT with the comparator's input on it is 2.22 pF at tt (2.47 pF at ss_cold, 2.05 pF at ff_hot),
  not 2 pF, and the integrator leaks 160 to 560 pS in a transient, about five times its DC
  leakage. The integrator fixture now ramps INT and then holds it, which separates capacitance
  from leakage, and the model carries both. It is then within 17 mV of the transistors at every
  corner (model bench before the clamp was added; with the clamp, tt reads 12.8 mV).
- **Loop rates are effective values.** The loop's slew rates, SN's capacitance and the sink while
  KEEP is high are fitted by a simplex on the sense fixture's window charge and SN, so some sit
  near the ends of their ranges (ff_hot: a Miller step of 18.5, 0.52 pF on SN).
- **The clamp mattered at 2 Mohm.** Without the integrator's clamp the model let INT reach 1.5 V
  behind 2 Mohm and 5 pF. The clamp is now fitted from two currents forced into INT (1 uA and
  10 uA). The long sweep shows that the diagnosis fails from 1.6 Mohm behind 5 pF before the clamp
  is reached, because the routing's charge left after blanking lifts every variant above VTH.
- **OSDI workarounds.** ngspice's transient operating point is not `analysis("static")` to OSDI,
  so the model balances the loop in closed form at `$abstime == 0` too. OpenVAF's `tanh` gives NaN
  for large arguments and is bounded, and the comparator's held node needs 1 pS to its decision,
  or the operating point's matrix is singular. The comparator is a tanh of 0.1 mV, so a sweep
  step that lands on the threshold reads between the levels and is taken as the side it leans to.
- **Trim on the model.** The model has no cal mode, so the model sweep trims against a 50 fF
  step onto a stuck-up switch's node behind 0.5 pF, at the corner's temperature, and takes the
  code one above the lowest that reads it as 0, as the production trim does with the reference.

## CI time (design review R32)

The whole `.ci/run` must stay within 5000 CPU seconds, so that a 2-core machine finishes it in
about 42 minutes. `scripts/ci_cpu.sh` runs `.ci/run` on a clean clone with a timing wrapper ahead
of each simulation and layout tool, and `scripts/cpu_table.py` sums the runs by bench. Before the
cuts, on commit 9f759d8 held to two cores (`taskset -c 6,7`), `.ci/run` took 9367 CPU seconds
(9154 s user, 214 s system) and 4797 s of wall time. The tools' own runs:

| bench or step | runs | CPU s |
|---|---|---|
| threshold (30 samples at tt, and tt, ss_cold, ff_hot without mismatch) | 479 | 4455 |
| diagnosis | 62 | 1638 |
| model (block runs 226 s, transistor cases 390 s, model runs 14 s) | 715 | 631 |
| stress | 3 | 423 |
| modes | 3 | 388 |
| drift | 35 | 266 |
| comparator offset, 30 samples (comparator configuration) | 30 | 236 |
| model_sweep (block runs about 226 s) | 694 | 232 |
| modes_supply | 3 | 184 |
| comp | 3 | 158 |
| trim | 10 | 117 |
| sleep | 1 | 114 |
| every other bench, fault and layout step | 119 | 359 |
| all tool runs | 2157 | 9201 |

Each tool run's wall time is about its CPU time, and a whole run held to two cores takes about
half its CPU time as wall time, since signoff runs as many jobs as there are cores. A whole-driver run with the sequencer's counts as sources spends about 1.2 s
reading the netlist and 2.8 s in its operating point (1887 Newton iterations at tt: dynamic gmin
stepping fails, true gmin stepping then converges) before its transient starts.

The cuts, each with its figures before and after at tt in its commit: the threshold's dice run
their trim codes and steps on from saved states, and its flip is searched on its own grid from the
linear reading (01cab15, 9b6df82); a branch away from 27 C runs whole (f31508a); the co-simulated
benches take the host clock in the event domain and steps set by what each reads (d8db7f6); KLU
for every run that neither saves nor loads a state (109a2ab), and for the model's block legs
(ed44fa3); the comparator bench's steps of at most 20 ns (2f6ac95); the drift bench's flip on a
0.75 fF grid (2c52a0d). The same tree measured on two machines:

| bench or step | 9f759d8, runs | CPU s | 5d2a6de, runs | CPU s | ed44fa3, runs | CPU s |
|---|---|---|---|---|---|---|
| threshold | 479 | 4455 | 367 | 1769 | 367 | 2718 |
| diagnosis | 62 | 1638 | 54 | 581 | 54 | 775 |
| model | 715 | 631 | 715 | 796 | 675 | 587 |
| model_sweep | 694 | 232 | 694 | 379 | 654 | 219 |
| drift | 35 | 266 | 25 | 180 | 25 | 275 |
| comparator offset, 30 samples | 30 | 236 | 30 | 202 | 30 | 262 |
| modes | 3 | 388 | 3 | 238 | 3 | 213 |
| stress | 3 | 423 | 3 | 102 | 3 | 117 |
| modes_supply | 3 | 184 | 3 | 79 | 3 | 71 |
| comp | 3 | 158 | 3 | 76 | 3 | 71 |
| trim | 10 | 117 | 6 | 73 | 6 | 98 |
| sleep | 1 | 114 | 1 | 37 | 1 | 41 |
| `.ci/run`, CPU s (wall s) | | 9367 (4797) | | 5053 (2668) | | 6005 (3129) |

All three were held to two cores (`taskset`) with other simulations on the remaining six. The run
on 5d2a6de was made on the machine of the earlier sessions, the run on ed44fa3 on this session's.
On the second machine the benches that no cut touched between the two runs read 20 to 55 % more
CPU time (threshold 1769 to 2718 s, comparator offset 202 to 262 s). A run on ed44fa3 with the
other cores idle, stopped after its first 30 comparator offset and 42 diagnosis runs, read 273 s
for the comparator offset, so the machine, not the load, makes the difference. The 5000 s budget
was missed by 53 s on the first machine, before the model's KLU cut (which saved about 290 s on
the second), and by about 1000 s on the second, so `ci_cpu_time` stays in `signoff/pending` with
the figure of the last whole run.

Figures that moved with the cuts, at the corner named, before and after. From 9f759d8 to f31508a
(saved states, branches run whole away from 27 C, KLU, the co-simulation's clock and steps): the
wake-up to armed 6.50432 to 6.49982 us; the diagnosis margins at tt 575.11 and 568.06 to 574.01
and 567.91 mV at 10 V and 460.65 and 448.02 to 459.28 and 448.43 mV at 8 V, at ss_cold 398.78 and
401.92 to 397.41 and 402.82 mV at 8 V and 517.36 and 510.78 to 516.8 and 512.04 mV at 10 V, at
ff_hot 618.96 and 619.19 to 618.19 and 620.03 mV at 10 V and 497.68 and 487.47 to 497.32 and
486.87 mV at 8 V; INT with the clock stopped 0.73061 to 0.72464 V at ff_hot, 0.449396 to 0.446589 V
at ss_cold and 0.623456 to 0.62281 V at tt; the model's worst case at ss_cold 16.559 to 16.694 mV;
the sleep current 142.319 to 142.236 nA; the largest gate-source voltage 4.5599 to 4.5598 V at
ff_hot and 4.5452 to 4.5444 V at tt; the time to a valid bit 220.504 to 220.5 us; threshold samples
by up to 0.12 fF (sample 30 49.839 to 49.736 fF and 63.189 to 63.068 fF untrimmed, sample 5 44.307
to 44.22 fF). From 5d2a6de to ed44fa3: the comparator's decision time 1031.6 ns at tt as before,
1050 to 1049.9 ns at ss_cold; the model's judged cases at tt 0.569 to 9.439 mV against 0.529 to
9.887 mV, and its fit cases 0.272 to 12.848 mV against 0.224 to 13.5 mV, where the solver moves the
simplex fit. Every row met before is met after, and the same rows are pending.

Cuts tried and not kept:
- Steps of at most 10 ns on the comparator offset bench's first nine strobes moved 5 of the 30
  samples by one bisection step and lost one value.
- Trim bits with 100 ns edges in the ladder sweep moved the untrimmed threshold from 65.314 to
  65.442 fF and the trimmed one from 50.112 to 50.094 fF, and saved no time.
- KLU for the runs that save or load a state: loading a KLU snapshot crashes ngspice.
- An operating point with itl1=1000 in place of gmin stepping took 1.0 s where it took 2.4 s, but
  the comparator's latch landed in the other state (1.8 V against 0 V).
- The model's fixture legs at 1, 3 and 2 pF of routing, so that no judged routing is in the fit,
  left the model 0.014 to 72.708 mV off the transistors (working behind 0.5 pF at 10 V 670.18
  against 597.47 mV, stuck-up behind 5 pF at 10 V 35.84 against 53.56 mV, with v_lin fitted at
  0.010 against 0.040 and sr_floor at 5125 against 3810). The loop's fitted rates do not carry
  over in routing, so the fixture keeps the product's two routings and the row judges the cases
  that share no fixture leg's conditions.

The benches on the driver's own blocks (design review R31) then added about 600 s. In the whole
run on db573b4 (two cores, this session's machine) `.ci/run` took 6866 CPU s (6654 s user, 212 s
system) and 3648 s of wall time. The sense bench took 291 s (53 s before), the sense fault's ten
runs of it 298 s (54 s), startup 79 s (15 s), stability 57 s (8 s) and drive 44 s (5 s); the
threshold bench took 2680 s in 365 runs, diagnosis 897 s, model 683 s, the comparator offset
292 s and modes 261 s.


# Design notes

Failures met while building the driver, each with its cause and the fix that went in.

## Benches and the sequencer

- **Time reversal in the Icarus co-simulation.** We moved the 1 MHz clock into the event domain
  (`d_osc`) to save the analog solver the time steps at its edges, which halved a run. Icarus
  then reported time reversals, because the event queue ran ahead of analog time points that the
  solver later rejected. The clock is again an analog source read through `adc_bridge`, so every
  event falls on an accepted time point. A whole-driver actuation costs about 40 s, so the
  threshold bench, which needs ten runs for each of 30 mismatch samples, drives the sequencer's
  outputs from sources at the sequencer's own counts (35 and 215 cycles), and the diagnosis,
  timing, power, sleep, stress and modes benches keep the sequencer in Icarus.
- **Ladder sweep cut one code short.** The trim search sweeps all 64 codes before the cal-mode
  actuation, and the return to the search's starting code fell on the last slot, so code 63 read
  as code 32 and the table was not monotonic. The sweep now has a 65th slot for the return.
- **`$ROOT` in a command bench.** signoff replaces `$ROOT` in the decks it runs, but not in the
  files that a command bench writes, so Icarus could not open the sequencer's image and ngspice
  went on without logic. The command benches inline the co-simulation wrapper with the path
  filled in, and a run whose log says "unable to open" fails.

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
worked from the requirements and the plan alone. It was reviewed again after the first circuits
landed. Each finding below names the run that covers it. A status of *open* means that the run
exists and still misses, or that the part comes later, and the item is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, status
   * - R1
     - Threshold at 10.0 V under mismatch spread 27 to 86 fF (1 sigma) with a 100 nA keeper subtracted by a sink
     - major
     - SN regulated by an OTA on the mirror gate; keeper of about 4 nA, off during integration; no subtraction sink
     - ``threshold`` (30 samples), ``sense``: the comparator now has 2.2 to 2.6 mV of offset (1 sigma); in a 30-sample run stopped after 11 samples for time, every sample trimmed and flipped at 50.4 to 51.8 fF (0.5 pF) and 41.7 to 44.8 fF (5 pF); the whole 30-sample row is in the CI run named in the README
   * - R2
     - A stuck-up switch behind 5 pF read as working: a bare diode creeps after blanking
     - major
     - regulated SN leaves only the 1 Mohm RC tail; cal mode trims without the routing
     - ``diagnosis`` at 5 pF, ``threshold`` at 0.5 and 5 pF: met at every corner; a stuck-up switch behind 5 pF reads 47 to 86 mV of INT against 496 to 706 mV for a working one
   * - R3
     - Sleep current at ff 85 C: the sequencer's flip-flops leak 0.2 to 0.4 uA
     - major
     - the sequencer sits behind the VDDS header in ``mintrip_pwr``
     - ``sleep`` with the header at transistor level and the sequencer in Icarus: met, 142.2 nA at ff_hot (CI run on f31508a); ``make gates-sim`` with the routed gate netlist at transistor level behind the header, outside CI for its time: its reset from VDDS at 0 V is right at every corner, and its sleep after a short actuation reads 311 nA, as the co-simulation does on that timeline (315 nA), so the gates add a few nA; open, listed (``gate_netlist_sleep``, ``sleep_after_short_actuation``)
   * - R4
     - Wake-up counted 8 cycles after a 2-flop synchroniser: 10 to 11 us at ss_cold
     - major
     - 3 counts, bias and HV_OK started by PD_N in parallel
     - ``timing``: met, armed 6.5 us at ss_cold and 8.0 V
   * - R5
     - Comparator with PMOS inputs undecided with VTH above 0.8 V at 1.62 V, 0 C
     - major
     - INT resets to VSS, ladder from VSS, VTH at most 0.75 V
     - ``comp`` at the lowest and highest code: decides at both ends at every corner and crossing; VTH at the top code 0.74 V at most, with IL following VHV and the resistor corner (vth_top met)
   * - R6
     - Threshold at 8.0 V after a 10.0 V trim moves to 64 to 72 fF
     - major
     - IL is (VHV - 0.5 V) through a res_high_po string into a diode, mirrored into the ladder, so VTH scales with the actuation voltage
     - ``diagnosis`` at 8.0 V, ``drift`` (threshold at 8.0 V of a 10.0 V trim): IL now follows VHV; diagnosis met at 8.0 V at every corner (margin 426 mV at ss_cold); 55.1 fF at 8.0 V after a 51.3 fF trim at 10.0 V, tt (drift rows met)
   * - R7
     - MP and MN overlap at release; the upper reference MIM sees 6 to 9 V
     - major
     - drv_on and ref_on fall first, rel one cycle later, MN turn-on delayed by an RC; reference top node discharged before its midpoint
     - ``drive`` (``mn_delay``, ``ref_mim_stress``), ``stress``: met; MN delay 1.1 to 2.2 us and reference MIM at most 4.6 V over corners and crossings
   * - R8
     - VHV collapsing while driving gives MP clamp + 0.6 V
     - major
     - clamp window 3.5 to 4.5 V; HV_OK low releases drv_on
     - ``stress`` with VHV dipping 2 V while MB is on: met, vgs at most 4.6 V
   * - R9
     - en falls and the host stops the clock: the driver never sleeps
     - major
     - en low ends the cycle without the clock
     - ``modes`` (``sleep_stopped_clock``): met, OUT at 0.04 V 2 us after en fell, every corner
   * - R10
     - Bisection on the bit makes the threshold run take 73 to 146 min
     - minor
     - INT read at the strobe, linear in the step, starts a short search of the comparator's flip (3 fF gallop, 1.5 fF bisection)
     - ``.ci/run`` prints its wall and CPU time: the threshold bench's dice run their codes and steps on from saved states (R32); open, see R32
   * - R11
     - A trim with a working switch attached aims at 146 fF and sticks at code 63
     - major
     - cal mode keeps OUT low and integrates the reference alone
     - ``trim`` with a working actuator attached: met at tt, the same code
   * - R12
     - Re-actuation within 120 us of a release reads a working switch as stuck
     - major
     - act ignored while the release timer runs
     - ``sequencer`` testbench, ``modes`` (``release_guard``): met, 174 to 250 us over corners
   * - R13
     - HV-referenced bias nodes pulled to VSS in sleep give 10 V gate-source
     - major
     - every HV-referenced gate or bias node goes to VHV in sleep
     - ``stress`` through sleep and the VHV ramps: met, 4.07 to 4.57 V over corners
   * - R14
     - At 2 Mohm the charge left at 35 us pushes INT into its clamp
     - minor
     - expected miss on the model; programmable blanking is beyond the specification
     - ``model_sweep`` (stretch rows ``model_margin_rser``, ``model_threshold`` and the project's ``model_diagnosis_rser``) and ``make model-sweep``: an expected miss, as found. On the model at every corner the diagnosis is right behind 0.5 pF up to 2 Mohm and behind 5 pF up to 1.4 Mohm; from 1.6 Mohm behind 5 pF every variant reads 1, while working minus stuck stays above 349 mV (datasheet)
   * - R15
     - A PTAT ladder moves the threshold 9.5 fF at 85 C
     - major
     - the ladder and IL's resistor cancel each other's corner and temperature
     - ``drift`` (threshold at 0 and 85 C of a 27 C trim): 51.1 fF at 0 C, 50.7 fF at 85 C and 51.3 fF at 8.0 V and 85 C after a 51.3 fF trim at 27 C, tt (drift rows met)
   * - R16
     - Stuck-up behind 5 pF at 10.0 V reads 0.30 V, 149 mV above 0.5 pF: the sense loop rings with 5 pF behind 1 Mohm
     - critical
     - SN regulation compensated into the source of a cascode under the OTA output (the G-to-SN capacitor was positive feedback near zero current); a sink on SN while KEEP is high; Kelvin input SNS for the loop break
     - ``sense`` (``sense_settling``, ``stuck_delta``), ``stability``, ``diagnosis``: diagnosis met at every corner; SN settling, the stuck reading at the fast corner and the loop's phase margin are open (listed)
   * - R17
     - OUT settles at VHV - 1 V while act is high (also the third case of the second review)
     - major
     - MB from VHV to OUT through a third level shifter, on once the bit is latched (byp)
     - ``drive`` (``out_settled``), ``power`` and ``stress`` with MB on: met, OUT within 4 mV of VHV at every corner and crossing
   * - R18
     - A 2 us sleep erases the release wait, so a working switch re-actuated 11 us later reads 0 (second case of the second review)
     - major
     - release timer in ``mintrip_pwr`` on VDD, started by drv_on falling, GUARD holds armed low
     - ``modes`` (``rewake_guard``, ``rewake_diagnosis``): met at every corner
   * - R19
     - en rises with rst_n already high: the flip-flops start in random states (first case of the second review)
     - major
     - POR_N from ``mintrip_pwr``, combined with rst_n in the sequencer
     - ``modes`` (``rewake_reset``), ``sequencer`` testbench: met at every corner
   * - R20
     - A release flag cleared only by a guard that en cut short makes every wake wait 208 us
     - major
     - RC release timer, low at power-up
     - ``timing`` from a cold wake, ``modes`` after a release: met; release timer 174 to 250 us, low at power-up
   * - R21
     - en falls with the clock stopped and MB on: VDDS decays slowly and MP, MB stay on for about 1 ms
     - major
     - POR_N resets the sequencer at full VDDS; the header opens at least 100 ns later and VDDS is clamped
     - ``modes`` (``sleep_stopped_clock``), ``pwr`` (``header_delay``): met, header opens 343 to 533 ns after POR_N over corners and crossings
   * - R22
     - Wake-up to armed 9 to 12 us at ss_cold with the bias started by the sequencer
     - major
     - PD_N from EN; 3 counts
     - ``timing``: met, 6.5 us at ss_cold
   * - R23
     - Trimmed threshold at 5 pF falls to 29 fF with a 15 fF allowance
     - major
     - stuck reading budgeted at 8 fF; trim aimed 2 fF above the reference
     - ``threshold`` at 0.5 and 5 pF: 51 fF at 0.5 pF and 42 to 45 fF at 5 pF after trim in the samples run (threshold row)
   * - R24
     - en held high while VDD ramps: POR_N releases near 0.6 V
     - major
     - POR_N also needs VDD above about 1.3 V
     - ``modes_supply`` (``por_vdd``): 1.457 to 1.465 V on a 50 us ramp (CI run on 1256f7c); ``pwr`` (``por_vdd_block``): 1.557 to 1.584 V on a 20 us ramp; met at every corner with a PNP delta-Vbe level detector in place of the transistor threshold (design notes, four attempts)
   * - R25
     - VHV - VR is 1.52 V at 10.0 V: the VR branch's HV cascode works at 7 V
     - major
     - every HV NMOS whose current matters at or below about 4 V; four own-well PMOS diodes take the drop
     - ``bias`` (``vr_drop_10v``, ``vr_drop_8v``): met, 0.94 to 0.99 V over corners and crossings with a flat PNP-referenced VR current
   * - R26
     - HV_OK rises at 6.2 to 7.3 V and lags a fast ramp by 0.7 V
     - minor
     - 10 Mohm divider, top switch driven one diode lower
     - ``bias`` (``hv_ok_slow``, ``hv_ok_fast``): met, 5.63 to 6.75 V over corners and crossings
   * - R27
     - Trimmed threshold without mismatch at 34.4 fF behind 5 pF at ff_hot (row 35 to 65 fF), 51.4 to 59.5 fF at ss_cold
     - major
     - R29's reference, and the trim set one code above the lowest code that reads the reference as 0, which centres the ff_hot and ss_cold ends in the row
     - ``threshold`` at tt, ss_cold and ff_hot without mismatch (``threshold_corners``): met, 47.70 to 54.29, 55.42 to 63.54 and 35.95 to 44.06 fF; under mismatch, outside CI (``make threshold-mismatch``, ten samples a corner), open: at ff_hot four of nine samples read 31.9 to 34.4 fF behind 5 pF
   * - R28
     - Stuck-up behind 5 pF reads 78 mV of INT more than behind 0.5 pF at ff_hot (budget 54 mV)
     - major
     - three keepers that run through the window were tried and undone, since the threshold failed under mismatch (design notes, R1); the 78 mV came from the rig's ideal bias and wide MP (R31)
     - ``sense`` (``stuck_delta``): met, 39.0, 38.9 and 50.5 mV on the driver's own blocks, 38 to 49 mV at the crossings; ``int_slope_mv_us`` printed; ``sense_settling`` open, SN moves 16 to 33 mV over the window
   * - R29
     - Reference delivers 50.4 fF at tt, 59.4 at ss_cold and 43.6 at ff_hot (row 47 to 53 fF)
     - major
     - switch well kept on VHV (on SN its GIDL reached INT in every actuation), L = 1.5 um for less impact ionisation, MIM pair sized with every node that SN charges; the kit's MIM corners move the pair by +14.7 and -13.5 %
     - ``drive`` (``ref_charge``) on the regulated SN loop at 8.0 and 10.0 V, less the idle charge: met at tt (49.97 and 52.12 fF); open at ss_cold (59.1 to 60.3 fF) and ff_hot (42.0 to 44.6 fF)
   * - R30
     - The cal state's limit cycle is not in ``signoff/pending`` and the stability row cannot see it
     - major
     - a transient figure of SN's swing in the cal state, as a row of the project's own (``cal_sn_swing``, at most 10 mV)
     - ``sense`` (``cal_sn_swing``): open, 2213, 1852 and 1899 mV at tt, ss_cold and ff_hot in the CI run on db573b4
   * - R31
     - Stability and sense rigs on ideal bias, a W=10 MP and an ideal INT; start-up bench on a resistor and one NMOS; logic at 1.8 V
     - major
     - rigs on the driver's own bias, power control, level shifters, output stage, reference, integrator, comparator and ladder, broken only at SNS; levels from VDD
     - ``stability``: met, 54.1, 63.0 and 47.2 deg; ``sense`` and ``startup``: met (start-up 1.11 to 2.25 us)
   * - R32
     - CI on a 2-core machine: 8879 CPU s on commit 4840a5b (9367 s on 9f759d8 held to two cores, 4797 s of wall time) against the landing's 120 min and a 5000 CPU s budget
     - major
     - the trim and the threshold's steps run on from saved states (ngspice snload, at 27 C only, where it loads right), the trim's bit search starts where a comparator without offset turns, the flip is searched on the threshold's own grid, the host clock is an event-driven source, steps set by what each bench reads, KLU where no state is loaded
     - ``scripts/ci_cpu.sh``, table in the design notes: open: 5053 CPU s on 5d2a6de on the earlier machine; on this session's machine, held to two cores, 6005 CPU s on ed44fa3 and 6866 CPU s (3648 s of wall time) on db573b4, where the benches on the driver's own blocks (R31) added about 600 s
   * - R33
     - Power-down current at ff_hot settles at 863 nA: nothing holds the mirror gate in sleep
     - major
     - none kept: three attempts holding G (119 to 120 nA) broke the wake (design notes)
     - ``sleep``, settled: open, 863 nA

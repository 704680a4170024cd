# mintrip

mintrip is a SKY130 hard macro for the radio of a wearable patch, where electrostatic MEMS
switches retune the antenna. It drives one switch to its high-voltage supply VHV (8.0 to 10.0 V)
and reports, on every actuation, whether the beam pulled in. The actuation current is mirrored
into a 2 pF integrator that is held in reset for a 35 us blanking time, so the routing
capacitance is charged before integration starts and only the later pull-in charge is integrated.
At 215 us a StrongARM comparator compares the integrator voltage with a threshold from a 6-bit
resistor-ladder DAC, trimmed in production against an on-chip 50 fF reference. Once the bit is
latched, OUT is taken to VHV itself. The driver sleeps between retunes.

## Block diagram

```
VHV ──┬──────────────────────────┬──────────────────────────────────────────────┐
      │ sense: OTA-regulated     │ cascode PMOS mirror 1:1.5 ──► INT ──► comp ──► diag
      │ SN held at VHV - 1 V     │                      integ 2 pF      ▲
lshift A ──GP──► out: MP (SN to OUT), MB (VHV to OUT), MN ──► OUT ──► 1 Mohm ──► switch
lshift C ──GB──┘                                                        │
lshift B ──GR──► ref: 2 x 100 fF MIM in series onto SN        dac: trim[5:0] ──► VTH
bias: beta multiplier, VR, NB, NBC, IL, IG, HV_OK    pwr: PD_N, POR_N, VDDS header, release timer
seq (SystemVerilog on VDDS, 1 MHz): en act cal trim[5:0] ──► armed diag valid
```

| block | file | job |
|---|---|---|
| sense | `spice/mintrip_sense.spice` | regulates SN at VR and mirrors its current into INT |
| out | `spice/mintrip_out.spice` | MP from SN, MB from VHV, MN pull-down with a clock-free delay |
| lshift | `spice/mintrip_lshift.spice` | resistor-regulated gate drive, clamped 3.5 to 4.5 V below VHV |
| ref | `spice/mintrip_ref.spice` | 50 fF reference switched onto SN in cal mode |
| integ | `spice/mintrip_integ.spice` | 2 pF MIM integrator with a dummy-compensated reset and a clamp |
| dac | `spice/mintrip_dac.spice` | 64-tap res_high_po ladder fed by IL |
| comp | `spice/mintrip_comp.spice` | StrongARM comparator with PMOS inputs and an SR latch |
| bias | `spice/mintrip_bias.spice` | beta multiplier with start-up and power-down |
| pwr | `spice/mintrip_pwr.spice` | always-on control, sequencer supply header, release timer |
| seq | `rtl/mintrip_seq.sv` | wake-up, blanking, window, strobe and release sequence |

## Results

RESULTS_TABLE

## Use

```
make demo    # one actuation of each actuator variant at typical, diagnosed and plotted
make test    # pytest, then signoff run signoff/mintrip.toml (what CI runs)
```

`make demo` writes `build/demo/demo_int.png`. The copy in `doc/demo_int.png` was made by it at
tt, 10.0 V, behind 1 Mohm and 5 pF: the working switch reads 0.688 V of INT, the stuck-up and
stuck-down ones 0.056 and 0.061 V, against VTH at trim code 25.

![INT of the three actuator variants](doc/demo_int.png)

The scripts need numpy, pytest and matplotlib. The fits are numpy's, so scipy, named in the
specification, is not used. The project needs the sign-off command `signoff`
on the path, besides ngspice, OpenVAF, Icarus Verilog, Python 3 with the packages in
`requirements.txt`, and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which `.ci/run` prints.

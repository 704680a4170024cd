# mintrip

mintrip is a SKY130 hard macro for the radio of a wearable patch. It drives one electrostatic MEMS
switch to its high-voltage supply (8.0 to 10.0 V) and reports, on every actuation, whether the
beam pulled in. The actuation current is mirrored into an integrator that is held in reset for a
35 us blanking time, so the routing capacitance is charged before integration starts and only the
later pull-in charge is integrated. A StrongARM comparator compares the integrator voltage with a
threshold from a resistor-ladder DAC, trimmed in production against an on-chip 50 fF reference.
The driver sleeps between retunes.

## Block diagram

```
VHV ──┬──────────────────────┬───────────────────────────────────────────┐
      │ sense: OTA-regulated │ PMOS mirror 1:1.5 ──► INT ──► comp ──► diag
      │ SN held at VHV - 1 V │                 integ (2 pF)   ▲
lshift A ──GP──► out: MP (SN to OUT), MB (VHV to OUT), MN ──► OUT ──► 1 Mohm ──► switch
lshift C ──GB──┘                                                  │
lshift B ──GR──► ref: 50 fF (2 x 100 fF MIM) onto SN              dac (trim[5:0]) ──► VTH
bias: beta multiplier, VR, NB, IL, IG, HV_OK        pwr: PD_N, POR_N, VDDS header, release timer
seq (SystemVerilog on VDDS, 1 MHz): en act cal trim ──► armed diag valid
```

## Results

The table is filled from `signoff run signoff/mintrip.toml` as the benches land. Figures not yet
met, and parts not yet built, are listed in `signoff/pending`.

## Use

```
make demo    # one actuation of each actuator variant at typical, diagnosed and plotted
make test    # pytest, then signoff run signoff/mintrip.toml (what CI runs)
```

The project needs the sign-off command `signoff` on the path, besides ngspice, OpenVAF, Icarus
Verilog and the SKY130 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.


* The sequencer in Icarus through d_cosim. Its clock input clk is a digital node: the host's
* clock from mintrip_host_clock below, or any analog clock through an adc_bridge like seq_in.
.subckt mintrip_seq clk rst_n por_n en act cal t5 t4 t3 t2 t1 t0 comp hv_ok guard vdds
+ drv rel keep run arm refon stb d5 d4 d3 d2 d1 d0 byp armed diag valid

* INPUT THRESHOLDS
.model seq_in adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1n fall_delay=1n)
Ain [rst_n por_n en act cal t5 t4 t3 t2 t1 t0 comp hv_ok guard vdds]
+ [drst dpor den dact dcal dt5 dt4 dt3 dt2 dt1 dt0 dcomp dhv dguard dvdds] seq_in

* LOGIC
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/mintrip_seq.vvp"]
Aseq [clk drst dpor den dact dcal dt5 dt4 dt3 dt2 dt1 dt0 dcomp dhv dguard]
+ [qdrv qrel qkeep qrun qarm qref qstb qd5 qd4 qd3 qd2 qd1 qd0 qbyp qarmed qdiag qvalid] seq_logic

* OUTPUTS AT 0 WHILE VDDS IS OFF
* The flip-flops keep their state in d_cosim when VDDS collapses, so a missing power-on reset
* shows up as stale outputs when VDDS returns.
.model seq_gate d_and(rise_delay=0.3n fall_delay=0.3n)
A1 [qdrv dvdds] odrv seq_gate
A2 [qrel dvdds] orel seq_gate
A3 [qkeep dvdds] okeep seq_gate
A4 [qrun dvdds] orun seq_gate
A5 [qarm dvdds] oarm seq_gate
A6 [qref dvdds] oref seq_gate
A7 [qstb dvdds] ostb seq_gate
A8 [qd5 dvdds] od5 seq_gate
A9 [qd4 dvdds] od4 seq_gate
A10 [qd3 dvdds] od3 seq_gate
A11 [qd2 dvdds] od2 seq_gate
A12 [qd1 dvdds] od1 seq_gate
A13 [qd0 dvdds] od0 seq_gate
A14 [qbyp dvdds] obyp seq_gate
A15 [qarmed dvdds] oarmed seq_gate
A16 [qdiag dvdds] odiag seq_gate
A17 [qvalid dvdds] ovalid seq_gate

* OUTPUT DRIVERS
* Standard-cell edges and output resistance: 2 ns edges, 2 kohm.
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n input_load=1e-15)
Aout [odrv orel okeep orun oarm oref ostb od5 od4 od3 od2 od1 od0 obyp oarmed odiag ovalid]
+ [xdrv xrel xkeep xrun xarm xref xstb xd5 xd4 xd3 xd2 xd1 xd0 xbyp xarmed xdiag xvalid] seq_out
R1 xdrv drv 2k
R2 xrel rel 2k
R3 xkeep keep 2k
R4 xrun run 2k
R5 xarm arm 2k
R6 xref refon 2k
R7 xstb stb 2k
R8 xd5 d5 2k
R9 xd4 d4 2k
R10 xd3 d3 2k
R11 xd2 d2 2k
R12 xd1 d1 2k
R13 xd0 d0 2k
R14 xbyp byp 2k
R15 xarmed armed 2k
R16 xdiag diag 2k
R17 xvalid valid 2k

* SUPPLY LOAD
* About 200 cells on VDDS: 20 pF and 2 uA at 1 MHz.
CS vdds 0 20p
RS vdds 0 900k
.ends mintrip_seq

* HOST CLOCK
* 1 MHz, rising at 0.5 us + k us, while gate is high (same thresholds as seq_in; a gate that falls
* while the clock is high cuts the pulse short, one that rises while it is high starts one).
* The clock is a digital source: the sequencer's clock input is its only load, and an analog clock
* with 5 ns edges cost 15 time points at each edge, 30 a cycle, through its breakpoints.
* An analog time point still falls on each rising edge: the triangle below sets a temporary
* breakpoint there, which drops the order for one step but does not cut the step to a tenth as a
* source's breakpoint does (doc/design-notes.md, time reversal). Without it an analog
* step crosses the edge, d_cosim runs the sequencer to the edge, and if an output changes ngspice
* takes the step back; when the shorter step is then rejected, Icarus stands ahead of ngspice
* ("time reversal" errors). The triangle runs at 1 MHz until 0.5 us, so that its first peak
* falls there, and at 0.5 MHz after, so that its peaks and troughs fall on the rising edges only.
.subckt mintrip_host_clock gate clk
.model host_osc d_osc(cntl_array=[0 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=0)
.model host_gate_in adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1n fall_delay=1n)
.model host_and d_and(rise_delay=1p fall_delay=1p)
Vosc osc_ctl 0 0
Aosc osc_ctl free host_osc
Agate [gate] [dgate] host_gate_in
Aand [free dgate] clk host_and
.model host_tick triangle(cntl_array=[0 1] freq_array=[1meg 0.5meg] out_low=0 out_high=1
+ duty_cycle=0.5)
Vtick tick_ctl 0 PWL(0 0 0.5u 0 0.5001u 1)
Atick tick_ctl tick host_tick
Rtick tick 0 1meg
.ends mintrip_host_clock

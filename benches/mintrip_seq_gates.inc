.include build/seq/mintrip_seq_gates.spice

.subckt mintrip_seq clk rst_n por_n en act cal t5 t4 t3 t2 t1 t0 comp hv_ok guard vdds
+ drv rel keep run arm refon stb d5 d4 d3 d2 d1 d0 byp armed diag valid

Xgates clk rst_n por_n en act cal t5 t4 t3 t2 t1 t0 comp hv_ok guard vdds
+ drv rel keep run arm refon stb d5 d4 d3 d2 d1 d0 byp armed diag valid mintrip_seq_gates

* SUPPLY DECOUPLING
* The gate netlist carries no wells, wiring or decap cells, so the 20 pF that sized the header
* stays on VDDS.
CS vdds 0 20p
.ends mintrip_seq

* HOST CLOCK
* 1 MHz while gate is high, through the host's 1 kohm. The gates are transistors, so the clock is
* an analog source here, with 5 ns edges.
.subckt mintrip_host_clock gate clk
Vclk clk_pulse 0 PULSE(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Bclk clk_src 0 V = v(clk_pulse) * v(gate) / {vdd}
Rclk clk_src clk 1k
.ends mintrip_host_clock

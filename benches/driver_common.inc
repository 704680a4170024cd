
* SUPPLIES
RVHV vhv_src vhv 10
RVDD vdd_src vdd 1

* HOST
Xclk clk_gate clk mintrip_host_clock
Ren en_src en 1k
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 1k
Ract act_src act 1k
Vcal cal_src 0 0
Rcal cal_src cal 1k

* TRIM CODE 32
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* SEQUENCER AND DRIVER
Xseq clk rst_n por_n en act cal t5 t4 t3 t2 t1 t0 comp hv_ok guard vdds
+ drv rel keep run arm refon stb d5 d4 d3 d2 d1 d0 byp armed diag valid mintrip_seq
Xdut vhv vdd 0 out en drv rel keep run arm refon stb byp d5 d4 d3 d2 d1 d0
+ comp hv_ok guard por_n vdds mintrip_analog

* ROUTING AND SWITCH
Rser out node 1meg
Cpar node 0 {cpar}
.model switch_model actuator variant={variant}
NACT node 0 switch_model

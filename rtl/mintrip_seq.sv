// mintrip_seq: the sequencer of the mintrip MEMS switch driver.
//
// It runs on VDDS, the switched logic supply of mintrip_pwr, from a 1 MHz clock.
// One FSM and one counter set wake-up, the 35 us blanking time, the integration
// window, the strobe and the diagnosis; every count is a parameter in clock cycles.
//
// Reset is asynchronous and active while rst_n, por_n or en is low (en low removes
// VDDS in silicon, so every output must already be 0); it is released on the
// second clock edge after all three are high. Every output is 0 in reset.
//
// Counts, clock edges after the reset release (edge 1 is the first):
//   edge 1                pd_n rises (bias on)
//   edge N_WAKE           armed rises if hv_ok (2-flop synchronised) is high,
//                         else on the first edge after that with hv_ok: with the
//                         release on en's 2nd edge, armed comes 6 to 7 us after en.
// Counts from e1, the edge on which drv_on (normal) or ref_arm (cal) rises; e0 = e1-1
// is the edge on which rel rises (normal) and the mode is taken from cal:
//   e1 + T_BLANK          keep falls, int_run rises
//   e1 + T_BLANK + 1      ref_on rises (cal mode only)
//   e1 + T_STROBE         strobe high for one cycle
//   e1 + T_DIAG           diag = comp, valid = 1, byp = 1 (normal mode only)
// Release (act low, or hv_ok low), edge r0: drv_on, ref_on, byp fall; edge r0+1:
// rel, int_run, ref_arm, diag, valid fall and keep returns to 1. A new act is taken
// only T_GUARD or more cycles after that edge (design review R12), and only on a new
// rising edge of act. drv_on and byp are also gated by the raw hv_ok, so that they
// fall at once when VHV collapses, without waiting for the synchroniser (R8).

`timescale 1ns/1ps

module mintrip_seq #(
    parameter int N_WAKE   = 5,    // counted edges from reset release to armed (R4)
    parameter int T_BLANK  = 35,   // blanking: 5 tau of 1 Mohm x 5 pF plus margin
    parameter int T_STROBE = 215,  // window end: more than 5 RC after the slowest pull-in
    parameter int T_DIAG   = 217,  // comparator latch settled 2 cycles after its strobe
    parameter int T_GUARD  = 200   // re-actuation guard: beam return 60 to 115 us (R12)
) (
    input  logic       clk,      // 1 MHz
    input  logic       rst_n,    // host reset, active low
    input  logic       por_n,    // power-on reset of the VDDS domain, from mintrip_pwr
    input  logic       en,       // wake; low removes VDDS
    input  logic       act,      // actuation request, asynchronous
    input  logic       cal,      // production trim mode, asynchronous; taken when act rises
    input  logic [5:0] trim,     // threshold code, static
    input  logic       comp,     // comparator latch output, settled 2 cycles after strobe
    input  logic       hv_ok,    // VHV above about 6.5 V, from mintrip_bias
    output logic       pd_n,     // bias power-down, active low
    output logic       drv_on,   // output pull-up MP on (level shifter A)
    output logic       rel,      // output pull-down MN released
    output logic       keep,     // sense-node keeper on
    output logic       int_run,  // integrator out of reset
    output logic       ref_arm,  // reference discharge off
    output logic       ref_on,   // reference switch on (level shifter B)
    output logic       strobe,   // comparator clock, one cycle
    output logic [5:0] dac,      // trim code to the ladder, held through a cycle
    output logic       byp,      // sense node bypassed to VHV once valid (OUT reaches VHV)
    output logic       armed,    // ready for act
    output logic       diag,     // 1: the beam pulled in
    output logic       valid     // diag is valid
);

    // Counter wide enough for every count plus one (the saturated end of the window).
    localparam int CMAX = (T_DIAG + 1 > T_GUARD) ? T_DIAG + 1 : T_GUARD;
    localparam int CW   = $clog2(CMAX + 1);

    localparam logic [2:0] S_WAKE  = 3'd0,  // counting to armed
                           S_IDLE  = 3'd1,  // armed, keeper on, guard counting
                           S_START = 3'd2,  // rel high (normal), drv_on on the next edge
                           S_RUN   = 3'd3,  // blanking, window, strobe, diagnosis held
                           S_STOP  = 3'd4;  // drv_on/ref_on/byp are low, the rest next

    // Reset: asserted at once, released on the 2nd clock edge.
    logic rst_a_n;
    logic rs0, rst_s_n;
    assign rst_a_n = rst_n & por_n & en;

    always_ff @(posedge clk or negedge rst_a_n)
        if (!rst_a_n) {rst_s_n, rs0} <= 2'b00;
        else          {rst_s_n, rs0} <= {rs0, 1'b1};

    // 2-flop synchronisers for act, cal, hv_ok, plus the previous act for its edge.
    logic a0, a1, a2, c0, c1, h0, h1;
    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) {a2, a1, a0, c1, c0, h1, h0} <= '0;
        else begin
            {a2, a1, a0} <= {a1, a0, act};
            {c1, c0}     <= {c0, cal};
            {h1, h0}     <= {h0, hv_ok};
        end

    logic act_s, act_rise, cal_s, hv_s;
    assign act_s    = a1;
    assign act_rise = a1 & ~a2;
    assign cal_s    = c1;
    assign hv_s     = h1;

    // The FSM and its counter; every output but drv_on and byp is a flop of its own.
    logic [2:0]    state;
    logic [CW-1:0] cnt;
    logic          cal_mode, drv_q, byp_q;

    always_ff @(posedge clk or negedge rst_s_n) begin
        if (!rst_s_n) begin
            state    <= S_WAKE;
            cnt      <= '0;
            cal_mode <= 1'b0;
            pd_n     <= 1'b0;
            rel      <= 1'b0;
            drv_q    <= 1'b0;
            keep     <= 1'b0;
            int_run  <= 1'b0;
            ref_arm  <= 1'b0;
            ref_on   <= 1'b0;
            strobe   <= 1'b0;
            dac      <= '0;
            byp_q    <= 1'b0;
            armed    <= 1'b0;
            diag     <= 1'b0;
            valid    <= 1'b0;
        end else begin
            pd_n <= 1'b1;
            if (state == S_WAKE || state == S_IDLE)
                dac <= trim;            // held constant from act to the end of the cycle

            case (state)
                S_WAKE: begin
                    if (cnt < CW'(N_WAKE - 1))
                        cnt <= cnt + 1'b1;
                    else if (hv_s) begin
                        state <= S_IDLE;
                        armed <= 1'b1;
                        keep  <= 1'b1;
                        cnt   <= CW'(T_GUARD);  // no release yet: no guard
                    end
                end

                S_IDLE: begin
                    armed <= hv_s;
                    keep  <= hv_s;
                    if (cnt < CW'(T_GUARD))
                        cnt <= cnt + 1'b1;
                    if (act_rise && hv_s && armed && cnt >= CW'(T_GUARD)) begin
                        state    <= S_START;
                        cal_mode <= cal_s;
                        rel      <= ~cal_s;     // cal mode keeps OUT low (R11)
                        cnt      <= '0;
                    end
                end

                S_START: begin
                    armed <= hv_s;
                    if (!act_s || !hv_s)
                        state <= S_STOP;        // nothing driven yet: release at once
                    else begin
                        state   <= S_RUN;
                        drv_q   <= ~cal_mode;
                        ref_arm <= cal_mode;
                        cnt     <= CW'(1);
                    end
                end

                S_RUN: begin
                    armed <= hv_s;
                    if (!act_s || !hv_s) begin
                        state  <= S_STOP;       // HV side first (R7)
                        drv_q  <= 1'b0;
                        ref_on <= 1'b0;
                        byp_q  <= 1'b0;
                        strobe <= 1'b0;
                    end else begin
                        if (cnt <= CW'(T_DIAG))
                            cnt <= cnt + 1'b1;  // stops one past the diagnosis
                        if (cnt == CW'(T_BLANK)) begin
                            keep    <= 1'b0;
                            int_run <= 1'b1;
                        end
                        if (cal_mode && cnt == CW'(T_BLANK + 1))
                            ref_on <= 1'b1;     // only once the integrator runs (R7)
                        strobe <= (cnt == CW'(T_STROBE));
                        if (cnt == CW'(T_DIAG)) begin
                            diag  <= comp;
                            valid <= 1'b1;
                            byp_q <= ~cal_mode;
                        end
                    end
                end

                S_STOP: begin
                    state   <= S_IDLE;
                    armed   <= hv_s;
                    keep    <= hv_s;
                    rel     <= 1'b0;
                    int_run <= 1'b0;
                    ref_arm <= 1'b0;
                    strobe  <= 1'b0;
                    diag    <= 1'b0;
                    valid   <= 1'b0;
                    cnt     <= CW'(1);          // guard counts from the edge rel falls
                end

                default: state <= S_STOP;
            endcase
        end
    end

    // VHV collapse: the HV drive falls without waiting for a clock edge.
    assign drv_on = drv_q & hv_ok;
    assign byp    = byp_q & hv_ok;

endmodule

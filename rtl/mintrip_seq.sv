// Sequencer of the mintrip MEMS switch driver, on the switched supply VDDS at 1 MHz.

`timescale 1ns/1ps

module mintrip_seq #(
    parameter int N_WAKE   = 3,    // counted edges from reset release to armed
    parameter int T_BLANK  = 35,   // blanking: 5 tau of 1 Mohm x 5 pF plus margin
    parameter int T_STROBE = 215,  // window end: more than 5 RC after the slowest pull-in
    parameter int T_DIAG   = 217   // comparator latch settled 2 cycles after its strobe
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
    input  logic       guard,    // release timer running, from mintrip_pwr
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
    localparam int CW = $clog2(T_DIAG + 2);

    localparam logic [2:0] S_WAKE  = 3'd0,  // counting to armed
                           S_IDLE  = 3'd1,  // keeper on, armed unless guard
                           S_START = 3'd2,  // rel high (normal), drv_on on the next edge
                           S_RUN   = 3'd3,  // blanking, window, strobe, diagnosis held
                           S_STOP  = 3'd4;  // drv_on/ref_on/byp are low, the rest next

    // RESET
    // Asserted at once, released on the 2nd clock edge.
    logic rst_a_n;
    logic rs0, rst_s_n;
    assign rst_a_n = rst_n & por_n & en;

    always_ff @(posedge clk or negedge rst_a_n)
        if (!rst_a_n) {rst_s_n, rs0} <= 2'b00;
        else          {rst_s_n, rs0} <= {rs0, 1'b1};

    // SYNCHRONISERS
    logic a0, a1, a2, c0, c1, h0, h1, g0, g1;
    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) {a2, a1, a0, c1, c0, h1, h0, g1, g0} <= '0;
        else begin
            {a2, a1, a0} <= {a1, a0, act};
            {c1, c0}     <= {c0, cal};
            {h1, h0}     <= {h0, hv_ok};
            {g1, g0}     <= {g0, guard};
        end

    logic act_s, act_rise, cal_s, hv_s, ready;
    assign act_s    = a1;
    assign act_rise = a1 & ~a2;
    assign cal_s    = c1;
    assign hv_s     = h1;
    assign ready    = h1 & ~g1;     // VHV up and the release timer done

    // STATE MACHINE
    logic [2:0]    state;
    logic [CW-1:0] cnt;
    logic          cal_mode, drv_q, byp_q;

    always_ff @(posedge clk or negedge rst_s_n) begin
        if (!rst_s_n) begin
            state    <= S_WAKE;
            cnt      <= '0;
            cal_mode <= 1'b0;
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
            if (state == S_WAKE || state == S_IDLE)
                dac <= trim;            // held constant from act to the end of the cycle

            case (state)
                S_WAKE: begin
                    if (cnt < CW'(N_WAKE - 1))
                        cnt <= cnt + 1'b1;
                    else if (hv_s) begin
                        state <= S_IDLE;
                        armed <= ready;
                        keep  <= 1'b1;
                    end
                end

                S_IDLE: begin
                    armed <= ready;
                    keep  <= hv_s;
                    if (act_rise && ready && armed) begin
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
                            ref_arm <= cal_mode;    // late, so GIDL cannot precharge the reference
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
                    armed   <= ready;
                    keep    <= hv_s;
                    rel     <= 1'b0;
                    int_run <= 1'b0;
                    ref_arm <= 1'b0;
                    strobe  <= 1'b0;
                    diag    <= 1'b0;
                    valid   <= 1'b0;
                    cnt     <= '0;
                end

                default: state <= S_STOP;
            endcase
        end
    end

    // HV drive falls on VHV collapse without waiting for a clock edge
    assign drv_on = drv_q & hv_ok;
    assign byp    = byp_q & hv_ok;

endmodule

// Self-checking Icarus testbench of mintrip_seq.

`timescale 1ns/1ps

module tb_mintrip_seq;

    localparam realtime TCK = 1000.0;   // 1 MHz

    logic clk = 1'b0, clk_run = 1'b1;
    logic rst_n = 1'b1, por_n = 1'b0, en = 1'b1, act = 1'b0, cal = 1'b0;
    logic [5:0] trim = 6'h2A;
    logic comp = 1'b0, hv_ok = 1'b1;
    logic guard = 1'b0;
    wire drv_on, rel, keep, int_run, ref_arm, ref_on, strobe, byp, armed, diag, valid;
    wire [5:0] dac;

    mintrip_seq dut (.*);

    // A clock that can be stopped at either level.
    initial forever begin
        #(TCK / 2);
        if (clk_run) clk = ~clk;
    end

    // Output bits, their rise and fall stamps and counts.
    localparam int DRV = 0, REL = 1, KEEP = 2, INT = 3, RARM = 4, RON = 5,
                   STB = 6, BYP = 7, ARM = 8, DIAG = 9, VAL = 10, NO = 11;
    wire [NO-1:0] o = {valid, diag, armed, byp, strobe, ref_on, ref_arm, int_run, keep, rel,
                       drv_on};
    string   name [NO] = '{"drv_on", "rel", "keep", "int_run", "ref_arm", "ref_on",
                           "strobe", "byp", "armed", "diag", "valid"};
    realtime tr [NO], tf [NO];
    int      nr [NO], nf [NO];
    logic [NO-1:0] o_prev = '0;

    always @(o) begin
        for (int i = 0; i < NO; i++) begin
            if (o[i] === 1'b1 && o_prev[i] !== 1'b1) begin tr[i] = $realtime; nr[i]++; end
            if (o[i] === 1'b0 && o_prev[i] === 1'b1) begin tf[i] = $realtime; nf[i]++; end
        end
        o_prev = o;
    end

    // Release timer of mintrip_pwr: high from drv_on rising until T_TIMER after it falls.
    localparam realtime T_TIMER = 150.0 * TCK;
    realtime t_drv_fall = -1.0;
    always @(drv_on)
        if (drv_on === 1'b1) guard <= #(200.0) 1'b1;
        else if (guard === 1'b1) begin
            t_drv_fall = $realtime;
            fork begin
                #(T_TIMER);
                if (drv_on !== 1'b1 && $realtime >= t_drv_fall + T_TIMER - 0.001) guard = 1'b0;
            end join_none
        end

    task automatic clear();
        for (int i = 0; i < NO; i++) begin tr[i] = -1.0; tf[i] = -1.0; nr[i] = 0; nf[i] = 0; end
    endtask

    // Checks.
    int passed = 0, failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // A time difference in ns, exact to 1 ps.
    task automatic check_dt(input realtime dt, input realtime want, input string what);
        check(dt > want - 0.001 && dt < want + 0.001,
              $sformatf("%s: %0.3f us, want %0.3f us", what, dt / 1000.0, want / 1000.0));
    endtask

    // A time difference in a window (lo, hi].
    task automatic check_in(input realtime dt, input realtime lo, input realtime hi,
                            input string what);
        check(dt > lo && dt <= hi + 0.001,
              $sformatf("%s: %0.3f us, want (%0.3f, %0.3f] us", what, dt / 1000.0,
                        lo / 1000.0, hi / 1000.0));
    endtask

    task automatic check_none(input int i, input string what);
        check(nr[i] == 0 && nf[i] == 0,
              $sformatf("%s: %s moved (%0d rises, %0d falls)", what, name[i], nr[i], nf[i]));
    endtask

    task automatic check_all_zero(input string what);
        check(o === '0 && dac === 6'd0, $sformatf("%s: outputs %b dac %b, want all 0", what, o, dac));
    endtask

    // Wait for the next rising clock edge, then d ns more.
    task automatic after_edge(input realtime d);
        @(posedge clk);
        #(d);
    endtask

    // One normal or cal actuation held for hold_us; returns act's rise and fall times.
    task automatic actuate(input realtime hold, output realtime t_on, output realtime t_off);
        clear();
        #(0.37 * TCK);                   // act off the clock edge
        act = 1'b1; t_on = $realtime;
        #(hold);
        act = 1'b0; t_off = $realtime;
        #(10 * TCK);
    endtask

    realtime t0, t1, t_act, t_off, t_hv;
    int unknown;
    realtime t_relf;

    initial begin
        clear();

        // ---------------------------------------------------------------- reset
        // VDDS returns with en and rst_n already high: por_n alone must reset (R19).
        #(3 * TCK);
        unknown = 0;
        for (int i = 0; i < NO; i++) if ($isunknown(o[i])) unknown++;
        for (int i = 0; i < 6; i++) if ($isunknown(dac[i])) unknown++;
        $display("unknown_outputs = %0d", unknown);
        check_all_zero("por_n low with en and rst_n high");
        rst_n = 1'b0; por_n = 1'b1;
        #(5 * TCK);
        check_all_zero("rst_n low, en and por_n high");

        // por_n low while en rises: held in reset until por_n rises.
        en = 1'b0; rst_n = 1'b1;
        #(3 * TCK);
        clear();
        after_edge(1.0);
        por_n = 1'b0; en = 1'b1;
        #(4 * TCK);
        check_all_zero("por_n low after en rose");
        after_edge(1.0);
        por_n = 1'b1; t0 = $realtime;
        #(12 * TCK);
        check_in(tr[ARM] - t0, 4 * TCK, 5 * TCK, "armed on the 3rd edge after the reset release");
        check(nr[ARM] == 1, "armed rises once");
        check(keep === 1'b1 && tr[KEEP] == tr[ARM], "keep rises with armed");
        check(dac === trim, $sformatf("dac follows trim when idle: %h vs %h", dac, trim));

        // ------------------------------------------------- wake: en to armed
        // en (por_n and rst_n high) at four phases of the clock: within 8 us.
        for (int p = 0; p < 4; p++) begin
            en = 1'b0;
            #1;
            check_all_zero($sformatf("en low, phase %0d", p));
            #(3 * TCK);
            clear();
            after_edge(1.0 + p * 240.0);
            en = 1'b1; t0 = $realtime;
            #(12 * TCK);
            check(tr[ARM] > 0.0 && tr[ARM] - t0 <= 6000.0,
                  $sformatf("armed %0.3f us after en (phase %0d), want <= 6 us",
                            (tr[ARM] - t0) / 1000.0, p));
        end

        // hv_ok low at wake: armed waits for hv_ok (2-flop synchroniser);
        // an act held from before armed and an act pulse while not armed are ignored.
        en = 1'b0; hv_ok = 1'b0;
        #(3 * TCK);
        clear();
        after_edge(1.0);
        en = 1'b1;
        #(2.5 * TCK);
        act = 1'b1;                     // while not armed: a pulse
        #(4 * TCK);
        act = 1'b0;
        #(15 * TCK);
        check(armed === 1'b0 && keep === 1'b0, "hv_ok low: armed and keep low");
        act = 1'b1;                     // while not armed: held through arming
        #(5 * TCK);
        #(0.2 * TCK);
        hv_ok = 1'b1; t_hv = $realtime;
        #(5 * TCK);
        check_in(tr[ARM] - t_hv, TCK, 3 * TCK, "armed after hv_ok rose (2 flops)");
        #(250 * TCK);
        check_none(REL, "act held from before armed");
        check_none(DRV, "act held from before armed");
        check_none(RARM, "act held from before armed");
        check_none(INT, "act held from before armed");
        act = 1'b0;
        #(5 * TCK);
        check_none(REL, "act pulse while not armed");

        // ---------------------------------------------- cal without act ignored
        clear();
        #(0.3 * TCK);
        cal = 1'b1;
        #(50 * TCK);
        cal = 1'b0;
        #(10 * TCK);
        for (int i = 0; i < NO; i++) check_none(i, "cal without act");

        // ------------------------------------------------ normal actuation, comp = 1
        trim = 6'h15;
        #(3 * TCK);
        check(dac === 6'h15, "dac = trim registered");
        comp = 1'b1;
        fork
            actuate(520 * TCK, t_act, t_off);
            begin
                #(100 * TCK);
                trim = 6'h3F;           // must not reach dac during the cycle
                #(200 * TCK);
                comp = 1'b0;            // after the diagnosis: diag held
                #(200 * TCK);
                check(valid === 1'b1 && diag === 1'b1 && byp === 1'b1 && drv_on === 1'b1,
                      "diag, valid, byp, drv_on held while act stays high");
                check(dac === 6'h15, "dac held through the cycle");
            end
        join
        check_in(tr[REL] - t_act, 2 * TCK, 3 * TCK, "rel after act (2-flop sync)");
        check_dt(tr[DRV] - tr[REL], TCK, "drv_on one cycle after rel");
        check_dt(tf[KEEP] - tr[DRV], 35 * TCK, "keep falls 35 us after drv_on");
        check_dt(tr[INT] - tr[DRV], 35 * TCK, "int_run rises 35 us after drv_on");
        check(nr[INT] == 1 && nf[KEEP] == 1, "keep high and int_run low through blanking");
        check_dt(tr[STB] - tr[DRV], 215 * TCK, "strobe 215 us after drv_on");
        check_dt(tf[STB] - tr[STB], TCK, "strobe one cycle wide");
        check(nr[STB] == 1, $sformatf("one strobe per actuation (%0d)", nr[STB]));
        check_dt(tr[VAL] - tr[DRV], 217 * TCK, "valid 217 us after drv_on");
        check_dt(tr[DIAG] - tr[DRV], 217 * TCK, "diag = comp (1) at 217 us");
        check_dt(tr[BYP] - tr[VAL], 0.0, "byp rises with valid");
        check_none(RARM, "normal mode");
        check_none(RON, "normal mode");
        check(nf[ARM] == 1 && tf[ARM] > tf[DRV], "armed high through the cycle, low after the release");
        // Release order.
        check_in(tf[DRV] - t_off, 2 * TCK, 3 * TCK, "drv_on falls after act fell");
        check_dt(tf[BYP] - tf[DRV], 0.0, "byp falls with drv_on");
        check_dt(tf[REL] - tf[DRV], TCK, "rel falls one cycle after drv_on");
        check_dt(tf[INT] - tf[REL], 0.0, "int_run falls with rel");
        check_dt(tf[VAL] - tf[REL], 0.0, "valid falls with rel");
        check_dt(tf[DIAG] - tf[REL], 0.0, "diag falls with rel");
        check_dt(tr[KEEP] - tf[REL], 0.0, "keep returns to 1 with rel");
        check(dac === 6'h3F, "dac takes the new trim after release");
        t_relf = tf[REL];

        // ------------------------------------ re-actuation guard (R12, R18)
        // Armed falls at the release and returns 2 to 3 cycles after guard falls; an act
        // while guard is high is ignored, and so is one held across guard falling.
        check(armed === 1'b0 && guard === 1'b1, "armed low while the release timer runs");
        #(t_relf + 100.5 * TCK - $realtime);
        clear();
        act = 1'b1;
        #(20 * TCK);
        act = 1'b0;
        check_none(REL, "act 100 us after release");
        wait (guard === 1'b0);
        t1 = $realtime;
        #(5 * TCK);
        check_in(tr[ARM] - t1, TCK, 3 * TCK, "armed after guard fell (2 flops)");
        #(0.5 * TCK);
        act = 1'b1; t_act = $realtime;
        #(5 * TCK);
        check_in(tr[REL] - t_act, 2 * TCK, 3 * TCK, "act after the guard accepted");
        #(230 * TCK);
        check_dt(tr[VAL] - tr[DRV], 217 * TCK, "valid after a guarded act");
        check(diag === 1'b0 && valid === 1'b1, "diag = comp (0)");
        act = 1'b0;
        #(10 * TCK);
        t_relf = tf[REL];

        // act held from 100 us after release until past the guard: no new edge, ignored.
        #(t_relf + 100.5 * TCK - $realtime);
        clear();
        act = 1'b1;
        #(110 * TCK);
        check(nf[ARM] == 0 && nr[ARM] == 1, "armed back while act is held");
        check_none(REL, "act held from inside the guard");
        act = 1'b0;
        #(10 * TCK);

        // ------------------------------------------------------------- cal mode
        cal = 1'b1;
        comp = 1'b1;
        #(5 * TCK);
        actuate(300 * TCK, t_act, t_off);
        cal = 1'b0;
        check_none(REL, "cal mode: OUT low");
        check_none(DRV, "cal mode: OUT low");
        check_none(BYP, "cal mode");
        check_in(tr[RARM] - t_act, 38 * TCK, 39 * TCK, "ref_arm 35 us after drv_on would rise");
        check_dt(tr[INT] - tr[RARM], 0.0, "cal: int_run with ref_arm");
        check_dt(tf[KEEP] - tr[RARM], 0.0, "cal: keep falls with ref_arm");
        check_dt(tr[RON] - tr[INT], TCK, "cal: ref_on one cycle after int_run");
        check_dt(tr[STB] - tr[RARM], 180 * TCK, "cal: strobe at 215 us");
        check(nr[STB] == 1, "cal: one strobe");
        check_dt(tr[VAL] - tr[RARM], 182 * TCK, "cal: valid at 217 us");
        check_dt(tr[DIAG] - tr[RARM], 182 * TCK, "cal: diag = comp at 217 us");
        check_in(tf[RON] - t_off, 2 * TCK, 3 * TCK, "cal: ref_on falls first");
        check_dt(tf[RARM] - tf[RON], TCK, "cal: ref_arm falls one cycle after ref_on");
        check_dt(tf[INT] - tf[RON], TCK, "cal: int_run falls one cycle after ref_on");
        check_dt(tr[KEEP] - tf[RARM], 0.0, "cal: keep back to 1 with ref_arm");
        check_dt(tf[VAL] - tf[RARM], 0.0, "cal: valid falls with ref_arm");
        #(200 * TCK);

        // cal taken when act rises, not later: cal rising 0.9 us after act reaches the
        // synchroniser's output between the edge that takes act and the next one.
        comp = 1'b0;
        fork
            actuate(100 * TCK, t_act, t_off);
            begin #(0.37 * TCK + 0.9 * TCK); cal = 1'b1; #(30 * TCK); cal = 1'b0; end
        join
        check(nr[DRV] == 1 && nr[RARM] == 0 && nr[RON] == 0, "mode taken at act only");
        #(200 * TCK);

        // ---------------------------------------------- hv_ok falling while driving
        comp = 1'b1;
        clear();
        #(0.37 * TCK);
        act = 1'b1;
        #(240 * TCK);
        check(byp === 1'b1 && drv_on === 1'b1, "driving with byp before hv_ok falls");
        #(0.41 * TCK);
        hv_ok = 1'b0; t_hv = $realtime;
        #1;
        check(drv_on === 1'b0 && byp === 1'b0, "hv_ok low: drv_on and byp fall at once");
        check(rel === 1'b1, "hv_ok low: rel still high when drv_on falls");
        #(6 * TCK);
        check_in(tf[REL] - t_hv, 3 * TCK, 4 * TCK, "hv_ok low: rel falls (sync + 1 cycle)");
        check(int_run === 1'b0 && valid === 1'b0 && diag === 1'b0 && armed === 1'b0,
              "hv_ok low: cycle ended and not armed");
        hv_ok = 1'b1;
        #(250 * TCK);
        check(armed === 1'b1 && nr[REL] == 1, "hv_ok back: armed, act held not taken again");
        act = 1'b0;
        #(5 * TCK);

        // hv_ok falling in blanking (before byp).
        #(200 * TCK);
        clear();
        act = 1'b1;
        #(20.3 * TCK);
        hv_ok = 1'b0;
        #1;
        check(drv_on === 1'b0 && rel === 1'b1, "hv_ok low in blanking: drv_on falls first");
        #(6 * TCK);
        check(rel === 1'b0 && nr[INT] == 0, "hv_ok low in blanking: released, no integration");
        hv_ok = 1'b1;
        act = 1'b0;
        #(210 * TCK);

        // ----------------------- en falling mid-cycle with the clock stopped (R9)
        clear();
        act = 1'b1;
        #(100.2 * TCK);
        check(drv_on === 1'b1 && int_run === 1'b1 && rel === 1'b1, "driving before en falls");
        @(posedge clk);
        #(0.3 * TCK);
        clk_run = 1'b0;                 // host stops the clock (high)
        #(3 * TCK);
        en = 1'b0;
        #1;
        check_all_zero("en low, clock stopped, mid-cycle");
        #(5 * TCK);
        check_all_zero("en low, clock stopped, later");
        act = 1'b0;
        clk_run = 1'b1;
        #(3 * TCK);
        after_edge(1.0);
        en = 1'b1;
        #(10 * TCK);
        check(armed === 1'b0 && guard === 1'b1, "quick re-wake waits for the release timer");
        #(150 * TCK);
        check(armed === 1'b1, "wakes again after en");

        // rst_n low mid-cycle: all outputs 0 at once as well.
        clear();
        act = 1'b1;
        #(50.4 * TCK);
        rst_n = 1'b0;
        #1;
        check_all_zero("rst_n low mid-cycle");
        act = 1'b0;
        rst_n = 1'b1;
        #(160 * TCK);
        check(armed === 1'b1, "wakes again after rst_n");

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule

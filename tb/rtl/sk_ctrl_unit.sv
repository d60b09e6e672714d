// sk_ctrl around the macro model, with its monitors and the host's tasks.
`timescale 1ns/1ps
module sk_ctrl_unit #(
    parameter string NAME   = "typical",
    parameter real   TRIP_V = 0.385
) ();
    localparam logic [15:0] CANARY_WORD = 16'hFFFF;
    localparam int DESC_N   = 100;
    localparam int SETTLE_N = 150;
    localparam int CAL_TIMEOUT_N = 10000;   // 200 us, against about 4,000 cycles a search
    localparam real RAIL_ERR_V = 0.015;     // hold rail against V(cal_code)

    logic clk = 1'b0;
    always #10 clk = ~clk;

    logic        rst_n = 1'b0, cal_en = 1'b0, sleep = 1'b0, wake = 1'b0;
    logic [1:0]  guard = 2'd2;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0, dout;
    logic        we = 1'b0, re = 1'b0;
    logic        m_clk, m_csel, m_we, m_re, m_ret, m_hdr_en, m_reg_en, m_bleed_en, m_cap_en;
    logic [3:0]  m_a, m_code;
    logic [15:0] m_d, m_q;
    logic        cal_done, cal_under, cal_over, ready;
    logic [3:0]  cal_code, trip_code;

    sk_ctrl u_ctrl (
        .clk, .rst_n, .cal_en, .sleep, .wake, .guard,
        .addr, .din, .we, .re, .dout,
        .m_clk, .m_a, .m_csel, .m_we, .m_re, .m_d, .m_q, .m_ret, .m_hdr_en,
        .m_reg_en, .m_bleed_en, .m_cap_en, .m_code,
        .cal_done, .cal_code, .trip_code, .cal_under, .cal_over, .ready
    );

    sk_macro_model #(.TRIP_V(TRIP_V)) u_model (
        .m_clk, .m_a, .m_csel, .m_we, .m_re, .m_d, .m_q, .m_ret, .m_hdr_en,
        .m_reg_en, .m_bleed_en, .m_cap_en, .m_code
    );

    int failures = 0;
    int reads = 0, canary_reads = 0, dwells = 0, all_dwells = 0;

    function automatic void fail(input string what);
        $display("FAIL: %s: %s", NAME, what);
        failures++;
    endfunction

    // MONITORS
    logic canary_written = 1'b0, parked = 1'b0;
    int   expect_code = 15;
    logic off_supply = 1'b0, off_ret_low = 1'b0, ready_early = 1'b0;

    always @(negedge rst_n) begin
        canary_written = 1'b0; parked = 1'b0; expect_code = 15; canary_reads = 0; dwells = 0;
        off_supply = 1'b0; off_ret_low = 1'b0; ready_early = 1'b0;
    end

    // Every access: RET low and the rail at full supply.
    always @(posedge m_clk) if (rst_n) begin
        if (m_ret !== 1'b0)
            fail($sformatf("access with RET %b (m_we %b, m_re %b, m_csel %b)", m_ret, m_we, m_re, m_csel));
        if (u_model.rail < 0.95 * u_model.VDD)
            fail($sformatf("access with the rail at %.3f V", u_model.rail));
        if (m_re === 1'b1) reads++;
        if (m_we === 1'b1 && m_csel === 1'b1 && !cal_done && m_d == CANARY_WORD) begin
            canary_written = 1'b1; parked = 1'b0; expect_code = 15;
        end
        if (m_we === 1'b1 && m_csel === 1'b1 && m_d == ~CANARY_WORD) parked = 1'b1;
        if (m_re === 1'b1 && m_csel === 1'b1) begin
            canary_reads++;
            if (!canary_written) fail("canary read before the canary write");
            if (m_code != expect_code)
                fail($sformatf("canary read at code %0d, expected code %0d", m_code, expect_code));
            expect_code = m_code - 1;
        end
    end

    // Every dwell: the rail is off full supply only with RET high.
    always @(posedge clk) if (rst_n) begin
        if (m_reg_en === 1'b1 && m_hdr_en === 1'b0) begin
            off_supply = 1'b1;
            if (m_ret !== 1'b1) off_ret_low = 1'b1;
        end else if (off_supply) begin
            if (canary_written && !parked) begin dwells++; all_dwells++; end
            if (off_ret_low)
                fail($sformatf("RET low while the rail was off full supply (code %0d)", m_code));
            off_supply = 1'b0; off_ret_low = 1'b0;
        end
        if (ready && !cal_done && !ready_early) begin
            fail("ready before cal_done");
            ready_early = 1'b1;
        end
    end

    // HOST TASKS
    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic reset();
        @(negedge clk);
        rst_n = 1'b0; cal_en = 1'b0; sleep = 1'b0; wake = 1'b0; we = 1'b0; re = 1'b0;
        #1;
        if (cal_done !== 1'b0 || ready !== 1'b0 || m_ret !== 1'b1 || m_hdr_en !== 1'b0 ||
            m_reg_en !== 1'b0 || m_bleed_en !== 1'b0 || m_cap_en !== 1'b0 || m_clk !== 1'b0)
            fail($sformatf("reset: cal_done %b ready %b m_ret %b m_hdr_en %b m_reg_en %b m_bleed_en %b m_cap_en %b m_clk %b",
                           cal_done, ready, m_ret, m_hdr_en, m_reg_en, m_bleed_en, m_cap_en, m_clk));
        cycles(3);
        rst_n = 1'b1;
        cycles(2);
    endtask

    task automatic start(input logic [1:0] g);
        guard = g;
        cal_en = 1'b1;
    endtask

    // Waits for cal_done and checks the result against the model's trip.
    task automatic await_cal();
        int t, n;
        logic [3:0] want_cal, want_trip;
        logic want_under, want_over;
        n = 0;
        while (cal_done !== 1'b1 && n < CAL_TIMEOUT_N) begin @(negedge clk); n++; end
        if (cal_done !== 1'b1) begin
            fail($sformatf("no cal_done within %0d cycles", CAL_TIMEOUT_N));
            return;
        end

        t = u_model.first_trip_code();
        want_under = (t < 0);
        want_over  = (t == 15);
        want_trip  = want_under ? 4'd0 : t[3:0];
        if (want_under) want_cal = (guard == 2'd0) ? 4'd0 : {2'b0, guard} - 4'd1;
        else want_cal = (t + guard > 15) ? 4'd15 : t[3:0] + guard;
        $display("%s: guard %0d, trip_code %0d, cal_code %0d, cal_under %0d, cal_over %0d, %0d canary reads, %0d dwells",
                 NAME, guard, trip_code, cal_code, cal_under, cal_over, canary_reads, dwells);
        if (trip_code !== want_trip || cal_code !== want_cal ||
            cal_under !== want_under || cal_over !== want_over)
            fail($sformatf("guard %0d: trip_code %0d cal_code %0d cal_under %b cal_over %b, expected %0d %0d %b %b",
                           guard, trip_code, cal_code, cal_under, cal_over,
                           want_trip, want_cal, want_under, want_over));
        if (canary_reads != (want_under ? 16 : 16 - t) || dwells != canary_reads)
            fail($sformatf("%0d canary reads and %0d dwells, expected %0d of each",
                           canary_reads, dwells, want_under ? 16 : 16 - t));
    endtask

    task automatic calibrate(input logic [1:0] g);
        reset();
        start(g);
        await_cal();
    endtask

    task automatic wait_ready();
        int n;
        n = 0;
        while (ready !== 1'b1 && n < 20) begin @(negedge clk); n++; end
        if (ready !== 1'b1) fail("ready did not return");
    endtask

    task automatic write(input logic [3:0] a, input logic [15:0] d);
        wait_ready();
        we = 1'b1; addr = a; din = d;
        @(negedge clk);
        we = 1'b0;
        @(negedge clk);
        wait_ready();
    endtask

    task automatic read(input logic [3:0] a, output logic [15:0] d);
        wait_ready();
        re = 1'b1; addr = a;
        @(negedge clk);
        re = 1'b0;
        @(negedge clk);
        wait_ready();
        d = dout;
    endtask

    // The sleep is taken at the edge after the request; the hold is checked at its end.
    task automatic sleep_entered();
        if (m_ret !== 1'b1 || ready !== 1'b0)
            fail($sformatf("sleep not taken: m_ret %b ready %b", m_ret, ready));
        if (cal_over ? (m_hdr_en !== 1'b1) : (m_hdr_en !== 1'b0 || m_cap_en !== 1'b1))
            fail($sformatf("sleep entry: m_hdr_en %b m_cap_en %b with cal_over %b", m_hdr_en, m_cap_en, cal_over));
    endtask

    task automatic hold_and_wake(input int hold_n);
        real want;
        int n;
        cycles(DESC_N + SETTLE_N + hold_n);
        want = cal_over ? u_model.VDD : u_model.v_code(cal_code);
        $display("%s: hold rail %.4f V at cal_code %0d, retention current %.3f nA",
                 NAME, u_model.rail, cal_code, 1e9 * u_model.i_ret(u_model.rail));
        if (u_model.rail < want - RAIL_ERR_V || u_model.rail > want + RAIL_ERR_V)
            fail($sformatf("hold rail %.4f V, expected %.4f V", u_model.rail, want));
        if (m_ret !== 1'b1 || ready !== 1'b0) fail("left the sleep before the wake");

        wake = 1'b1;
        @(negedge clk);
        wake = 1'b0;
        n = 1;
        while (ready !== 1'b1 && n < 10) begin @(negedge clk); n++; end
        if (ready !== 1'b1 || m_ret !== 1'b0 || m_hdr_en !== 1'b1 || m_cap_en !== 1'b0)
            fail($sformatf("wake: ready %b m_ret %b m_hdr_en %b m_cap_en %b after %0d cycles",
                           ready, m_ret, m_hdr_en, m_cap_en, n));
    endtask

    task automatic sleep_cycle(input int hold_n);
        wait_ready();
        sleep = 1'b1;
        @(negedge clk);
        sleep = 1'b0;
        sleep_entered();
        hold_and_wake(hold_n);
    endtask

    // A monitor that saw nothing has checked nothing.
    task automatic checked();
        $display("%s: RET checked at %0d reads and %0d dwells", NAME, reads, all_dwells);
        if (reads == 0 || all_dwells == 0) fail("no read or no dwell seen");
    endtask

    // CASES
    function automatic logic [15:0] pattern(input int i);
        return {16'h5A3C << i} ^ {16'h5A3C >> (16 - i)} ^ {4{i[3:0]}};
    endfunction

    task automatic case_guards();
        for (int g = 0; g < 4; g++) calibrate(g[1:0]);
    endtask

    task automatic case_sleep_before_done();
        reset();
        start(2'd2);
        cycles(1000);
        $display("%s: sleep requested in the step at code %0d", NAME, m_code);
        sleep = 1'b1;
        @(negedge clk);
        sleep = 1'b0;
        await_cal();
        if (cal_done === 1'b1) begin
            @(negedge clk);
            sleep_entered();
            hold_and_wake(250);
        end
    endtask

    task automatic case_wake_awake();
        int reads_before;
        wait_ready();
        reads_before = reads;
        wake = 1'b1;
        @(negedge clk);
        wake = 1'b0;
        for (int n = 0; n < 10; n++) begin
            if (ready !== 1'b1 || m_ret !== 1'b0 || m_hdr_en !== 1'b1 || m_cap_en !== 1'b0 || m_clk !== 1'b0) begin
                fail($sformatf("wake while awake: ready %b m_ret %b m_hdr_en %b m_cap_en %b m_clk %b",
                               ready, m_ret, m_hdr_en, m_cap_en, m_clk));
                break;
            end
            @(negedge clk);
        end
        if (reads != reads_before) fail("wake while awake: the macro was accessed");
    endtask

    task automatic case_data(input int hold_n);
        logic [15:0] d;
        int errors;
        errors = 0;
        for (int i = 0; i < 16; i++) write(i[3:0], pattern(i));
        sleep_cycle(hold_n);
        for (int i = 0; i < 16; i++) begin
            read(i[3:0], d);
            if (d !== pattern(i)) errors++;
        end
        $display("%s: 16 words written, slept at cal_code %0d, woken and read back with %0d wrong",
                 NAME, cal_code, errors);
        if (errors != 0) fail($sformatf("%0d of 16 words read back wrong after the sleep", errors));
    endtask

    task automatic case_reset_mid_search();
        int n;
        reset();
        start(2'd2);
        n = 0;
        while (canary_reads < 6 && n < CAL_TIMEOUT_N) begin @(negedge clk); n++; end
        cycles(150);
        if (canary_reads < 6 || cal_done === 1'b1) fail("reset mid-search: search not under way");
        $display("%s: reset in the step at code %0d", NAME, m_code);
        reset();
        start(2'd2);
        await_cal();
    endtask
endmodule

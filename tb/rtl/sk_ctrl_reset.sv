// Reset test of sk_ctrl: unknown or random inputs before and during reset, every output known after it.
`timescale 1ns/1ps
module sk_ctrl_reset;
    localparam int SEED = 7;

    logic        clk = 1'b0;
    logic        rst_n, cal_en, sleep, wake, we, re;
    logic [1:0]  guard;
    logic [3:0]  addr;
    logic [15:0] din, m_q;
    logic [15:0] dout, m_d;
    logic        m_clk, m_csel, m_we, m_re, m_ret, m_hdr_en, m_reg_en, m_bleed_en, m_cap_en;
    logic [3:0]  m_a, m_code;
    logic        cal_done, cal_under, cal_over, ready;
    logic [3:0]  cal_code, trip_code;

    always #10 clk = ~clk;

    sk_ctrl u_ctrl (
        .clk, .rst_n, .cal_en, .sleep, .wake, .guard,
        .addr, .din, .we, .re, .dout,
        .m_clk, .m_a, .m_csel, .m_we, .m_re, .m_d, .m_q, .m_ret, .m_hdr_en,
        .m_reg_en, .m_bleed_en, .m_cap_en, .m_code,
        .cal_done, .cal_code, .trip_code, .cal_under, .cal_over, .ready
    );

    wire [60:0] outputs = {dout, m_clk, m_a, m_csel, m_we, m_re, m_d, m_ret, m_hdr_en,
                           m_reg_en, m_bleed_en, m_cap_en, m_code,
                           cal_done, cal_code, trip_code, cal_under, cal_over, ready};

    int seed = SEED;
    int unknowns = 0;

    task automatic inputs_x();
        {cal_en, sleep, wake, we, re, guard, addr, din, m_q} = 'x;
    endtask

    task automatic inputs_random();
        {cal_en, sleep, wake, we, re, guard} = $random(seed);
        {addr, din} = $random(seed);
        m_q = $random(seed);
    endtask

    task automatic count(input string when);
        int n;
        n = 0;
        for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) n++;
        $display("%s: %0d unknown of %0d output bits", when, n, $bits(outputs));
        if (n != 0) $display("FAIL: %s: outputs %b", when, outputs);
        unknowns += n;
    endtask

    initial begin
        // Everything unknown, the clock running
        rst_n = 1'bx;
        inputs_x();
        repeat (5) @(negedge clk);

        // Reset asserted with the inputs still unknown, then random
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        count("in reset, inputs unknown");
        repeat (20) begin
            inputs_random();
            @(negedge clk);
        end
        count("in reset, inputs random");

        // Released with the inputs idle
        {cal_en, sleep, wake, we, re} = '0;
        guard = 2'd2; addr = '0; din = '0; m_q = '0;
        rst_n = 1'b1;
        @(negedge clk);
        count("first cycle after reset");
        repeat (5) @(negedge clk);
        count("six cycles after reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule

// Digital side of the chip testbench: sk_ctrl and the user of its port, co-simulated through d_cosim.
`timescale 1ns/1ps
// Two output vectors, because d_cosim's Icarus shim stalls on an output port wider than
// 32 bits. The XSPICE instance lists out_c's nodes highest bit first, then out_d's.
module sk_chip_host (
    input  logic [17:0] in,
    output logic [17:0] out_c,
    output logic [15:0] out_d
);
    localparam int HOLD_CYCLES = 250;   // 5 us at 50 MHz
    localparam logic [15:0] CANARY_WORD = 16'hFFFF;

    logic clk, rst_n;
    logic [15:0] q;
    assign clk   = in[17];
    assign rst_n = in[16];
    assign q     = in[15:0];

    logic clk_stop;
    logic sleep, wake, we, re;
    logic [3:0] addr;
    logic [15:0] din, dout;
    logic m_clk, m_csel, m_we, m_re, m_ret, m_hdr_en, m_reg_en, m_bleed_en, m_cap_en;
    logic [3:0] m_a, m_code;
    logic [15:0] m_d;
    logic cal_done, cal_under, cal_over, ready;
    logic [3:0] cal_code, trip_code;

    assign out_c = {clk_stop, m_clk, m_a, m_csel, m_we, m_re, m_ret,
                    m_hdr_en, m_reg_en, m_bleed_en, m_cap_en, m_code};
    assign out_d = m_d;

    sk_ctrl u_ctrl (
        .clk, .rst_n, .cal_en(1'b1), .sleep, .wake, .guard(2'd2),
        .addr, .din, .we, .re, .dout,
        .m_clk, .m_a, .m_csel, .m_we, .m_re, .m_d, .m_q(q), .m_ret, .m_hdr_en,
        .m_reg_en, .m_bleed_en, .m_cap_en, .m_code,
        .cal_done, .cal_code, .trip_code, .cal_under, .cal_over, .ready
    );

    // The pattern: every bit toggles across the words and no two neighbouring
    // words are equal; the last word is the complement of the canary word.
    function automatic logic [15:0] pattern(input int i);
        logic [15:0] w;
        w = {16'h5A3C << i} | {16'h5A3C >> (16 - i)};
        w = w ^ {4{i[3:0]}};
        return (i == 15) ? ~CANARY_WORD : w;
    endfunction

    // Calibration steps, as the logic runs them.
    always @(negedge u_ctrl.m_cap_en)
        if (rst_n && !cal_done && u_ctrl.st == u_ctrl.ST_CAPOFF)
            $display("CHIPLOG dwell_end t=%0.3f code=%0d", $realtime, u_ctrl.c);
    always @(posedge clk)
        if (rst_n && u_ctrl.st == u_ctrl.ST_CHK)
            $display("CHIPLOG step t=%0.3f code=%0d word=%04h", $realtime, u_ctrl.c, u_ctrl.q_s);

    typedef enum logic [3:0] {H_CAL, H_WR, H_WRW, H_SL, H_HOLD, H_WAKE, H_RD, H_RDW, H_SL2, H_STOP} hst_t;
    hst_t hs;
    int   i, n;
    logic hold_seen;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hs <= H_CAL; i <= 0; n <= 0; clk_stop <= 1'b0;
            sleep <= 1'b0; wake <= 1'b0; we <= 1'b0; re <= 1'b0; addr <= '0; din <= '0;
            hold_seen <= 1'b0;
        end else begin
            sleep <= 1'b0; wake <= 1'b0; we <= 1'b0; re <= 1'b0;
            case (hs)
            H_CAL: if (cal_done) begin
                $display("CHIPLOG cal_done t=%0.3f cal_code=%0d trip_code=%0d cal_under=%0d cal_over=%0d",
                         $realtime, cal_code, trip_code, cal_under, cal_over);
                hs <= H_WR; i <= 0;
            end
            H_WR: if (ready) begin
                we <= 1'b1; addr <= i[3:0]; din <= pattern(i);
                $display("CHIPLOG write t=%0.3f addr=%0d word=%04h", $realtime, i, pattern(i));
                hs <= H_WRW;
            end
            H_WRW: if (ready && !we) begin
                if (i == 15) begin hs <= H_SL; sleep <= 1'b1;
                    $display("CHIPLOG sleep t=%0.3f", $realtime); end
                else begin i <= i + 1; hs <= H_WR; end
            end
            H_SL: if (u_ctrl.st == u_ctrl.SL_HOLD) begin
                $display("CHIPLOG hold_start t=%0.3f cal_code=%0d", $realtime, cal_code);
                hs <= H_HOLD; n <= 0;
            end
            H_HOLD: if (n == HOLD_CYCLES - 1) begin
                $display("CHIPLOG wake t=%0.3f", $realtime);
                wake <= 1'b1; hs <= H_WAKE;
            end else n <= n + 1;
            H_WAKE: if (ready) begin re <= 1'b1; addr <= 4'd0; i <= 0; hs <= H_RDW; end
            H_RD: if (ready) begin
                re <= 1'b1; addr <= i[3:0]; hs <= H_RDW;
            end
            H_RDW: if (u_ctrl.st == u_ctrl.ACC_CLK && m_clk == 1'b0 && !re) begin
                // m_clk rises at this edge
                $display("CHIPLOG read_clk t=%0.3f addr=%0d", $realtime, i);
            end else if (ready && !re) begin
                $display("CHIPLOG read t=%0.3f addr=%0d word=%04h expect=%04h", $realtime, i, dout, pattern(i));
                if (i == 15) begin hs <= H_SL2; sleep <= 1'b1;
                    $display("CHIPLOG sleep2 t=%0.3f", $realtime); end
                else begin i <= i + 1; hs <= H_RD; end
            end
            H_SL2: if (u_ctrl.st == u_ctrl.SL_HOLD) begin
                $display("CHIPLOG clock_stop t=%0.3f", $realtime);
                clk_stop <= 1'b1; hs <= H_STOP;
            end
            H_STOP: ;
            default: ;
            endcase
        end
    end
endmodule

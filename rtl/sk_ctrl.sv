// sk_ctrl: calibration search, sleep and wake sequencer, and port mux of sweep-keep.
//
// At power-up (cal_en high after reset) the rail cap is charged towards V(15) by
// charge sharing: the header charges the array's rail to VDD with the cap out, then
// the header opens and the cap is switched in, PUMP_N times (the regulator alone
// could not charge the cap in time at ss_cold, docs/notes/ctrl-precharge.md); then
// the regulator at code 15 with the bleed on brings rail and cap to V(15), so the
// first step starts from V(15) and not from VDD. Then the canary word is written at
// full supply with the cap out, and the rail steps down from code 15 to code 0. Each step: RET on, header off,
// the rail cap in, the regulator at the code with the bleed on (descent), bleed
// off (settle), dwell; then cap out, header on, RET off, one precharge cycle, and
// a read of the canary row. The first mismatch is the trip: trip_code = c,
// cal_code = min(15, c + guard). No flip down to code 0: cal_under and
// cal_code = max(0, guard - 1). A flip at code 15: cal_over, and sleep keeps the
// header on (the rail stays at full supply). Either way the canary row is then
// written to the complement of the canary word (its strong state, in which its
// leakers draw nothing) before cal_done and ready rise.
//
// The macro is clocked only on accesses: m_clk is high for one cycle of clk per
// access, with address, data and enables set up in the cycle before while m_clk is
// low (the macro's input latches are transparent then). Q is sampled on the
// falling edge of clk half a cycle after m_clk has fallen: the macro's output
// latch holds Q while its clock is low, so the sample holds for any delay of the
// controls up to a cycle (docs/notes/chip-cosim-time-step.md).
//
// Counts are in cycles of clk (50 MHz in the chip bench) and are sized at the
// slowest corner; the sequences are those of the architecture's "Sequences".
`timescale 1ns/1ps
module sk_ctrl #(
    parameter int PUMP_N     = 14,  // power-up: charge-sharing pulses, header to rail cap
    parameter int PUMP_ON_N  = 2,   // header on, cap out: the rail (array only) to VDD
    parameter int PUMP_SHR_N = 10,  // header off, cap in: the rail shares its charge (R_z x C)
    parameter int PRE_DESC_N = 250, // then the regulator at code 15 with the bleed on
    parameter int DESC_N   = 100, // descent with the bleed on
    parameter int SETTLE_N = 50,  // bleed off, rail settles within 5 mV
    parameter int DWELL_N  = 50,  // retention at the step's code
    parameter int HDR_N    = 3,   // header on to RET off (rail back at full supply)
    parameter int WAKE_N   = 2,   // RET off to ready
    parameter logic [15:0] CANARY_WORD = 16'hFFFF // the canaries' weak state is 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_en,
    input  logic        sleep,      // request: held or pulsed; taken once calibrated
    input  logic        wake,       // request: ends a sleep; ignored when awake
    input  logic [1:0]  guard,
    // user port
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        we,
    input  logic        re,
    output logic [15:0] dout,
    // macro controls
    output logic        m_clk,
    output logic [3:0]  m_a,
    output logic        m_csel,
    output logic        m_we,
    output logic        m_re,
    output logic [15:0] m_d,
    input  logic [15:0] m_q,
    output logic        m_ret,
    output logic        m_hdr_en,
    output logic        m_reg_en,
    output logic        m_bleed_en,
    output logic        m_cap_en,
    output logic [3:0]  m_code,
    // status
    output logic        cal_done,
    output logic [3:0]  cal_code,
    output logic [3:0]  trip_code,
    output logic        cal_under,
    output logic        cal_over,
    output logic        ready
);
    typedef enum logic [4:0] {
        IDLE,       // after reset, waiting for cal_en
        PRE_COFF,   // pump: cap out, header off (break before the header makes)
        PRE_HDR,    // pump: header on, cap out
        PRE_HOFF,   // pump: header off, cap out (break before the cap switch makes)
        PRE_SHR,    // pump: header off, cap in
        PRE_DESC,   // regulator at code 15, bleed on
        PRE_SETTLE, // bleed off
        CW_HDR,     // cap out, header on, rail to full supply
        CW_SET,     // canary write: address and data set up, m_clk low
        CW_CLK,     // canary write: m_clk high
        ST_RET,     // step: RET on, word lines low
        ST_DESC,    // step: header off, cap in, bleed on at code c
        ST_SETTLE,  // step: bleed off
        ST_DWELL,   // step: retention at V(c)
        ST_CAPOFF,  // step: cap out (break before the header makes)
        ST_HDR,     // step: header on
        ST_PCH,     // step: RET off, one precharge cycle, read set up
        ST_RD,      // step: m_clk high, canary row read
        ST_TAKE,    // step: m_clk low, Q sampled on the falling edge
        ST_CHK,     // step: compare the canary word
        PK_SET,     // park: canary row written to the complement of its weak state
        PK_CLK,     // park: m_clk high
        ACT,        // active: user accesses
        ACC_CLK,    // user access: m_clk high
        ACC_TAKE,   // user access: m_clk low, Q sampled on the falling edge
        SL_DESC,    // sleep: descent to cal_code
        SL_SETTLE,  // sleep: bleed off
        SL_HOLD,    // sleep: hold until wake
        WK_CAPOFF,  // wake: cap out
        WK_HDR,     // wake: header on
        WK_RDY      // wake: RET off, ready after WAKE_N
    } state_t;

    state_t      st;
    logic [8:0]  cnt;
    logic [4:0]  pump;
    logic [3:0]  c;
    logic        sleep_pend;
    logic [15:0] q_s;
    logic        acc_rd;
    logic        q_take;    // the cycle after an access: Q is held by the macro

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) q_s <= '0;
        else if (q_take) q_s <= m_q;

    function automatic logic [3:0] cal_from_trip(input logic [3:0] t, input logic [1:0] g);
        logic [4:0] s;
        s = {1'b0, t} + {3'b0, g};
        return (s > 5'd15) ? 4'd15 : s[3:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; cnt <= '0; pump <= '0; c <= 4'd15; sleep_pend <= 1'b0;
            m_clk <= 1'b0; m_a <= '0; m_csel <= 1'b0; m_we <= 1'b0; m_re <= 1'b0; m_d <= '0;
            m_ret <= 1'b1; m_hdr_en <= 1'b0; m_reg_en <= 1'b0; m_bleed_en <= 1'b0;
            m_cap_en <= 1'b0; m_code <= 4'd15;
            cal_done <= 1'b0; cal_code <= '0; trip_code <= '0; cal_under <= 1'b0; cal_over <= 1'b0;
            ready <= 1'b0; dout <= '0; acc_rd <= 1'b0; q_take <= 1'b0;
        end else begin
            if (sleep) sleep_pend <= 1'b1;
            q_take <= 1'b0;
            case (st)
            // One switch at a time in the pump: the regulator's bias starts a cycle
            // before the first header pulse, the header opens a cycle before the cap
            // switch closes, and the cap switch opens a cycle before the header
            // closes, as at each step's end and at wake (design note "Chip bench:
            // NaN at a logic edge stops the non-typical corners").
            IDLE: if (cal_en) begin
                st <= PRE_COFF; cnt <= '0; pump <= '0; c <= 4'd15;
                m_reg_en <= 1'b1; m_code <= 4'd15; m_bleed_en <= 1'b0; m_cap_en <= 1'b0;
                m_hdr_en <= 1'b0; m_ret <= 1'b1;
            end
            PRE_COFF: begin st <= PRE_HDR; m_hdr_en <= 1'b1; end
            PRE_HDR: if (cnt == PUMP_ON_N - 1) begin
                st <= PRE_HOFF; cnt <= '0; m_hdr_en <= 1'b0;
            end else cnt <= cnt + 1'b1;
            PRE_HOFF: begin st <= PRE_SHR; m_cap_en <= 1'b1; end
            PRE_SHR: if (cnt == PUMP_SHR_N - 1) begin
                cnt <= '0; pump <= pump + 1'b1;
                if (pump == PUMP_N - 1) begin
                    st <= PRE_DESC; m_bleed_en <= 1'b1;
                end else begin
                    st <= PRE_COFF; m_cap_en <= 1'b0;
                end
            end else cnt <= cnt + 1'b1;
            PRE_DESC: if (cnt == PRE_DESC_N - 1) begin
                st <= PRE_SETTLE; cnt <= '0; m_bleed_en <= 1'b0;
            end else cnt <= cnt + 1'b1;
            PRE_SETTLE: if (cnt == SETTLE_N - 1) begin
                st <= CW_HDR; cnt <= '0; m_cap_en <= 1'b0; m_hdr_en <= 1'b1;
            end else cnt <= cnt + 1'b1;
            CW_HDR: if (cnt == HDR_N - 1) begin
                st <= CW_SET; cnt <= '0;
                m_ret <= 1'b0; m_csel <= 1'b1; m_we <= 1'b1; m_re <= 1'b0; m_d <= CANARY_WORD;
            end else cnt <= cnt + 1'b1;
            CW_SET: begin st <= CW_CLK; m_clk <= 1'b1; end
            CW_CLK: begin st <= ST_RET; m_clk <= 1'b0; m_we <= 1'b0; m_csel <= 1'b0; m_ret <= 1'b1; end
            ST_RET: begin
                st <= ST_DESC; cnt <= '0;
                m_hdr_en <= 1'b0; m_cap_en <= 1'b1; m_code <= c; m_bleed_en <= 1'b1;
            end
            ST_DESC: if (cnt == DESC_N - 1) begin
                st <= ST_SETTLE; cnt <= '0; m_bleed_en <= 1'b0;
            end else cnt <= cnt + 1'b1;
            ST_SETTLE: if (cnt == SETTLE_N - 1) begin
                st <= ST_DWELL; cnt <= '0;
            end else cnt <= cnt + 1'b1;
            // The cap is switched out one cycle before the header turns on, so the
            // header never charges the rail cap through the closing CAP_EN switch
            // (docs/notes/ctrl-break-before-make.md).
            ST_DWELL: if (cnt == DWELL_N - 1) begin
                st <= ST_CAPOFF; cnt <= '0; m_cap_en <= 1'b0;
            end else cnt <= cnt + 1'b1;
            ST_CAPOFF: begin st <= ST_HDR; m_hdr_en <= 1'b1; end
            ST_HDR: if (cnt == HDR_N - 1) begin
                st <= ST_PCH; cnt <= '0;
                m_ret <= 1'b0; m_csel <= 1'b1; m_re <= 1'b1; m_we <= 1'b0;
            end else cnt <= cnt + 1'b1;
            ST_PCH: begin st <= ST_RD; m_clk <= 1'b1; end
            ST_RD:   begin st <= ST_TAKE; m_clk <= 1'b0; m_re <= 1'b0; m_csel <= 1'b0; q_take <= 1'b1; end
            ST_TAKE: st <= ST_CHK;
            ST_CHK: begin
                if (q_s != CANARY_WORD) begin
                    trip_code <= c;
                    cal_code  <= cal_from_trip(c, guard);
                    cal_over  <= (c == 4'd15);
                    st <= PK_SET; m_csel <= 1'b1; m_we <= 1'b1; m_d <= ~CANARY_WORD;
                end else if (c == 4'd0) begin
                    trip_code <= 4'd0;
                    cal_code  <= (guard == 2'd0) ? 4'd0 : {2'b0, guard} - 4'd1;
                    cal_under <= 1'b1;
                    st <= PK_SET; m_csel <= 1'b1; m_we <= 1'b1; m_d <= ~CANARY_WORD;
                end else begin
                    c <= c - 1'b1; m_ret <= 1'b1; st <= ST_RET;
                end
            end
            // The canaries are parked in their strong state (the complement of the
            // canary word) once the search is over: their leakers draw no current
            // while they hold it, so sleep sees the array's retention current alone.
            PK_SET: begin st <= PK_CLK; m_clk <= 1'b1; end
            PK_CLK: begin
                m_clk <= 1'b0; m_we <= 1'b0; m_csel <= 1'b0;
                cal_done <= 1'b1; ready <= 1'b1; st <= ACT;
            end
            ACT: begin
                if (we || re) begin
                    st <= ACC_CLK; ready <= 1'b0; acc_rd <= re & ~we;
                    m_a <= addr; m_d <= din; m_we <= we; m_re <= re & ~we; m_csel <= 1'b0;
                end else if (sleep_pend || sleep) begin
                    st <= SL_DESC; cnt <= '0; ready <= 1'b0; sleep_pend <= 1'b0;
                    m_ret <= 1'b1; m_code <= cal_code;
                    if (!cal_over) begin
                        m_hdr_en <= 1'b0; m_cap_en <= 1'b1; m_bleed_en <= 1'b1;
                    end
                end
            end
            // m_clk rises one cycle after the request, so the macro's latches have
            // had a full cycle of transparency.
            ACC_CLK: begin
                if (!m_clk) m_clk <= 1'b1;
                else begin
                    m_clk <= 1'b0; m_we <= 1'b0; m_re <= 1'b0;
                    q_take <= acc_rd; st <= ACC_TAKE;
                end
            end
            ACC_TAKE: begin
                if (acc_rd) dout <= q_s;
                st <= ACT; ready <= 1'b1;
            end
            SL_DESC: if (wake) begin
                st <= WK_CAPOFF; cnt <= '0; m_bleed_en <= 1'b0; m_cap_en <= 1'b0;
            end else if (cnt == DESC_N - 1) begin
                st <= SL_SETTLE; cnt <= '0; m_bleed_en <= 1'b0;
            end else cnt <= cnt + 1'b1;
            SL_SETTLE: if (wake) begin
                st <= WK_CAPOFF; cnt <= '0; m_cap_en <= 1'b0;
            end else if (cnt == SETTLE_N - 1) begin
                st <= SL_HOLD; cnt <= '0;
            end else cnt <= cnt + 1'b1;
            SL_HOLD: if (wake) begin
                st <= WK_CAPOFF; cnt <= '0; m_cap_en <= 1'b0;
            end
            WK_CAPOFF: begin st <= WK_HDR; m_hdr_en <= 1'b1; end
            WK_HDR: if (cnt == HDR_N - 1) begin
                st <= WK_RDY; cnt <= '0; m_ret <= 1'b0;
            end else cnt <= cnt + 1'b1;
            WK_RDY: if (cnt == WAKE_N - 1) begin
                st <= ACT; cnt <= '0; ready <= 1'b1;
            end else cnt <= cnt + 1'b1;
            default: st <= IDLE;
            endcase
        end
    end
endmodule

// Real-number model of the sweep-keep macro's analog side, at the pins that sk_ctrl drives.
`timescale 1ns/1ps
module sk_macro_model #(
    parameter real VDD          = 1.2,
    parameter real V_BASE       = 0.25,     // V(0), the reference
    parameter real V_STEP       = 0.030,    // a code
    parameter real C_RAIL       = 1.5e-12,  // array and canary row
    parameter real C_CAP        = 19.5e-12, // rail cap behind CAP_EN
    parameter real TAU_REG_NS   = 400.0,    // regulator and bleed, cap in
    parameter real TAU_HDR_NS   = 5.0,      // header, cap out
    parameter real TRIP_V       = 0.385,    // canary trip, middle of the row
    parameter real TRIP_SPREAD_V = 0.010,   // canary trips lie within +-spread
    parameter real FLIP_NS      = 200.0,    // canary flip under its trip
    parameter real ARRAY_RET_V  = 0.20,     // the array holds above this rail
    parameter real I0           = 0.5e-9,   // retention current at V0
    parameter real V0           = 0.43,     // V(6), the tt sleep rail
    parameter real N_VT         = 3.0,      // n x Vt: the current is nearly flat in the rail
    parameter real T_ACCESS_NS  = 2.0,      // clock edge to Q
    parameter real STEP_NS      = 2.0
) (
    input  logic        m_clk,
    input  logic [3:0]  m_a,
    input  logic        m_csel,
    input  logic        m_we,
    input  logic        m_re,
    input  logic [15:0] m_d,
    output logic [15:0] m_q,
    input  logic        m_ret,
    input  logic        m_hdr_en,
    input  logic        m_reg_en,
    input  logic        m_bleed_en,
    input  logic        m_cap_en,
    input  logic [3:0]  m_code
);
    real         rail = 0.0;            // VRAIL
    real         cap = 0.0;             // the rail cap, held while switched out
    real         trip [16];
    real         below_ns [16];         // time under the trip in this dwell
    logic [15:0] canary = 'x;
    logic [15:0] word [16];

    initial begin
        m_q = 'x;
        for (int i = 0; i < 16; i++) begin
            trip[i] = TRIP_V + TRIP_SPREAD_V * (2.0 * ((5 * i) % 16) / 15.0 - 1.0);
            below_ns[i] = 0.0;
            word[i] = 'x;
        end
    end

    // EQUATIONS
    function automatic real v_code(input int c);
        return V_BASE + V_STEP * c;
    endfunction

    function automatic real i_ret(input real v);
        return I0 * $exp((v - V0) / N_VT);
    endfunction

    // The code at which the first canary flips when each step settles at its code,
    // -1 when none does.
    function automatic int first_trip_code();
        real top;
        top = trip[0];
        for (int i = 1; i < 16; i++) if (trip[i] > top) top = trip[i];
        for (int c = 15; c >= 0; c--) if (v_code(c) < top) return c;
        return -1;
    endfunction

    // RAIL
    // Switching the cap in shares charge between the rail and the cap.
    always @(posedge m_cap_en) begin
        rail = (C_RAIL * rail + C_CAP * cap) / (C_RAIL + C_CAP);
        cap = rail;
    end

    always #(STEP_NS) begin
        real c_node, tau, target;
        c_node = C_RAIL + (m_cap_en === 1'b1 ? C_CAP : 0.0);
        target = v_code(m_code);

        if (m_hdr_en === 1'b1) begin
            tau = TAU_HDR_NS * c_node / C_RAIL;
            rail = rail + (VDD - rail) * (1.0 - $exp(-STEP_NS / tau));
        end else if (m_reg_en === 1'b1 && (m_bleed_en === 1'b1 || rail < target)) begin
            tau = TAU_REG_NS * c_node / (C_RAIL + C_CAP);
            rail = rail + (target - rail) * (1.0 - $exp(-STEP_NS / tau));
        end else
            // The pass only sources: without the bleed the rail falls by the array's leakage.
            rail = rail - i_ret(rail) * STEP_NS * 1e-9 / c_node;
        if (m_cap_en === 1'b1) cap = rail;

        // canary row
        for (int i = 0; i < 16; i++) begin
            if (m_ret === 1'b1 && rail < trip[i]) below_ns[i] = below_ns[i] + STEP_NS;
            else below_ns[i] = 0.0;
            if (below_ns[i] > FLIP_NS) canary[i] = 1'b0;
        end

        // array
        if (rail < ARRAY_RET_V)
            for (int r = 0; r < 16; r++) word[r] = 'x;
    end

    // ACCESS
    // Under RET the word lines stay low and Q holds, as in the macro.
    always @(posedge m_clk) if (m_ret === 1'b0) begin
        if (m_we === 1'b1) begin
            if (m_csel === 1'b1) canary = m_d;
            else word[m_a] = m_d;
        end else if (m_re === 1'b1)
            m_q <= #(T_ACCESS_NS) (m_csel === 1'b1) ? canary : word[m_a];
    end
endmodule

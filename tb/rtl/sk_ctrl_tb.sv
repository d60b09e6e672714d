// Self-checking bench of sk_ctrl around the macro model, three canary rows side by side.
`timescale 1ns/1ps
module sk_ctrl_tb;
    localparam real RUN_LIMIT_NS = 3.0e6;

    sk_ctrl_unit #(.NAME("typical"),    .TRIP_V(0.385)) u_typical ();  // trip at code 4
    sk_ctrl_unit #(.NAME("no trip"),    .TRIP_V(0.220)) u_under ();    // under V(0)
    sk_ctrl_unit #(.NAME("trip at 15"), .TRIP_V(0.750)) u_over ();     // over V(15)

    int failures;

    // The run is bounded by simulated time, so a hung sequence fails rather than stalls.
    initial begin
        #(RUN_LIMIT_NS);
        $display("FAIL: bench: not finished after %.0f us", RUN_LIMIT_NS / 1000.0);
        $display("failures = %0d", u_typical.failures + u_under.failures + u_over.failures + 1);
        $finish;
    end

    initial begin
        fork
            begin
                $display("case: a sleep request during the search, guard 2");
                u_typical.case_sleep_before_done();
                $display("case: a wake with no sleep");
                u_typical.case_wake_awake();
                $display("case: user words across a sleep at cal_code");
                u_typical.case_data(250);
                $display("retention current at cal_code %0d (%.3f V): %.3f nA in the model",
                         u_typical.cal_code, u_typical.u_model.v_code(u_typical.cal_code),
                         1e9 * u_typical.u_model.i_ret(u_typical.u_model.v_code(u_typical.cal_code)));
                $display("case: reset in the middle of the search");
                u_typical.case_reset_mid_search();
                $display("case: guard 0 to 3, trip at code 4");
                u_typical.case_guards();
            end
            begin
                $display("case: guard 0 to 3, no trip down to code 0");
                u_under.case_guards();
                $display("case: user words across a sleep at code 0");
                u_under.calibrate(2'd0);
                u_under.case_data(250);
            end
            begin
                $display("case: guard 0 to 3, trip at code 15");
                u_over.case_guards();
                $display("case: user words across a sleep with the header on");
                u_over.case_data(250);
            end
        join

        u_typical.checked();
        u_under.checked();
        u_over.checked();
        failures = u_typical.failures + u_under.failures + u_over.failures;
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

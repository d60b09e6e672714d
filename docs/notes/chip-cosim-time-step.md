# Chip bench: "time reversal" from the d_cosim shim

What failed: the Icarus shim of d_cosim printed "Error: time reversal (...) in
Icarus Shim VPI!" and "XSPICE time is behind vtime" at clock edges where the logic
changed the macro's controls. signoff voids a run whose log has an error line, and
rightly: the logic had been advanced to a time that the analog solver then went
back behind. On the cosim check deck (logic, bridges, a few RC loads) a 100 ns or
20 ns step limit gave a dozen reports and 10 ns gave none; with the real macro, 10
ns and 5 ns step limits still gave 4 to 10 reports in the first 1.5 us (the rail
pump's edges), and so did a gate-free clock.

Cause: d_cosim is called at an analog time past the clock edge, runs the logic to
the edge, and the logic's new outputs then lie in the analog solver's past. The
code model truncates the analog step to the output time, but the solver's retry
can land before it, behind the logic; the code model's own header says it cannot
abandon a time step. The shim's and code model's sources were read for this; the
model's 'delay' parameter lets an output that is due less than 'delay' after the
logic's time go out directly, without any truncation.

Fix: the chip bench's d_cosim has delay = 9.9 ns with a 10 ns step limit. A 1.5 us
run of the real macro then gave no report (against 3 to 10 with a 3 ns delay or
none). The logic's outputs reach the macro 9.9 ns after their clock edge, so
sk_ctrl samples Q on the falling edge half a cycle after the macro's clock has
fallen, where the macro's output latch holds it, not in the high cycle. The delay
adds about 10 ns to wake_ns, which counts it. The 10 ns step limit costs at least
9,500 timepoints over 95 us; it is counted in the bench's timepoints.

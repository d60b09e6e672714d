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

Fix: the chip bench's d_cosim has an output delay just under the step limit. A
1.5 us run of the real macro gave no report with delay = 9.9 ns at a 10 ns limit
(1,568 timepoints, 168 s) and none with delay = 19.9 ns at a 20 ns limit (210
timepoints, 47 s), against 3 to 10 reports with a 3 ns delay or none; the bench
uses 19.9 ns and 20 ns. The logic's outputs reach the macro 19.9 ns after their
clock edge, so sk_ctrl samples Q on the falling edge one and a half cycles after
the access's rising edge: 10 ns after the macro's clock rises, and held by the
macro's output latch after it falls. The delay adds about 20 ns to wake_ns, which
counts it.

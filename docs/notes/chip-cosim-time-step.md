# Chip bench: "time reversal" from the d_cosim shim at long time steps

What failed: with the transient's step limit left at 100 ns (or 20 ns), the
Icarus shim printed "Error: time reversal (...) in Icarus Shim VPI!" and
"XSPICE time is behind vtime" a few times a calibration step. signoff voids a
run whose log has an error line, and rightly: the logic had been advanced to a
time that the analog solver then took back.

Cause: the analog solver tries a long step, the logic is advanced to its end,
an event inside it makes the solver cut the step back, and the logic cannot go
back. Seen on the cosim check deck (logic, bridges and a few RC loads): 12
reports at a 20 ns step limit, none at 10 ns or 5 ns.

Fix: the chip bench's transient runs with a 10 ns maximum step. That costs at
least 9,500 timepoints over 95 us; it is counted in the bench's timepoints.

# Chip bench: d_cosim stalls on an output port wider than 32 bits

What failed: the chip bench's first digital side had one output vector of 34 bits
(every macro control and the data word). ngspice 45 stopped after the initial
transient solution and used a full core without advancing, even for a 3 ns run.

Cause: found by reduction on small decks in this project's working folder (a
counter module whose reset value set one chosen output bit). With a 32-bit
output port every bit worked; with a 33- or 34-bit port, a reset value with any
of bits 2 to 31 set stalled the run, while bits 0, 1, 32 and 33 did not. The
Icarus shim of d_cosim passes each port as 32-bit VPI vector words; a port of
more than one word is mishandled. The shim's source was read only for how ports
are mapped; the fault itself was not traced further.

Fix: one input vector, and two output vectors of 18 and 16 bits (controls, then
the data word), each within one 32-bit word. Icarus gives the ports in their
declared order, so the XSPICE instance lists out_c's nodes, highest bit first,
then out_d's; a check deck with bits set at each end of both ports read them
back on the expected nodes.

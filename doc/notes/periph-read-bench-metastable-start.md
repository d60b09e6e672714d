# periph: read bench stopped at 7 ns under method=gear

**What failed.** The first tt run of `tb/read.sp` with the project's spice options
(`reltol=1e-4 method=gear`, KLU) stopped with "Timestep too small; time = 7.14e-09 ...
trouble with node clk", before the first clock edge. With the default trapezoidal method
the same deck ran, but a 10 ns transient (all nodes saved) showed why: all 272 bit cells
sat at mid-rail (0.47-0.63 V on Q and QB) and the 16 column-read latches resolved from
0.47/0.63 V in the first nanoseconds.

**Cause.** The operating point of a symmetric cell or latch with no mismatch is its
metastable point. The cells stay there (no noise in a transient), drawing crowbar current
and perturbing every energy window; the latches resolve at an arbitrary time, and under
gear that regenerative event broke the step control.

**Fix.** The deck sets the state with `.ic`: Q = 0 in every cell (QB follows from the
operating point) and M = 0 (Q = 1) in every column-read latch. The input latches are
transparent at t = 0 and need none. Rows that are read are written first anyway.

**After.** The gear/KLU transient runs to the end (820 ns, about 4,600 time points); the
idle reference current is the array's and canary row's own, not crowbar current.
The `.ic` lines name the cells by the flat nets of the extracted sk_array
(`xdut.xarr.xrR_xcC_q`), because signoff maps no cell net through sk_macro (note
"periph: the read bench"). If the cell or row netlists rename Q, the deck must follow.

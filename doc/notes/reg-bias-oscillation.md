# sk_bias: the threshold-referenced loop oscillated

**What failed.** The first sk_bias (MP1/MP2 mirror, follower M2 into R_B, M1 sensing V(R_B))
had no compensation. A transient at tt (kick into IBP, 20 us) never settled: RT fell from
0.58 V to 0.02 V and jumped back every 3 us (a relaxation oscillation), NB swinging 0-1.2 V,
IBP pulsing down to 0.45 V, so the OTA tail and the bleed would have pulsed with it.

**Cause.** The M1-M2 loop has two high-impedance nodes, NB (M1 drain, about 100 Mohm) and
RT (R_B with its own 0.1 pF of distributed capacitance, driven by the follower at 40 nA),
with a gain of about 100 around the loop and no dominant pole.

**Fix.** CC, a 20 x 20 um cap_cmim (0.6 pF) from NB to VSS, makes NB the dominant pole
(M1's gm over 0.6 pF: about 0.3 MHz, against the RT pole near 1.6 MHz).

**After.** RT settles to 0.259 V (tt), 0.331 V (ss_cold), 0.179 V (ff_hot) with no ripple;
branch currents 35-44 nA over tt, ss_cold, ff_hot, sf_cold, fs_hot (private transients).

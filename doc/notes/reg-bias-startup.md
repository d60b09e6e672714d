# sk_bias: the first start-up latched the reference off

**What failed.** The start-up first pulled IBP towards VSS (an NMOS from IBP, gate SU) while
RT was low. At ss_cold and sf_cold the reference never left that state: IBP at 0.007 V,
NB at VDD, RT at 0.007 V, IBN at 0.93 V and 38-44 uA from VDD (private transient, 20 us).

**Cause.** Pulling IBP to VSS also pulls the drain of the follower M2 (its drain is IBP) to
VSS, so no current can reach R_B, RT stays at 0, the sense device MS3 stays off and SU stays
high: the start-up holds itself on. At tt MS1 was too weak to pull IBP all the way down,
which hid the fault.

**Fix.** MS1 is now a follower from VDD into NB (gate SU): it lifts the follower's gate, so
M2 and MP1 conduct and RT rises; MS3 (gate RT) then pulls SU low and MS1 turns off.

**After.** Enabled at 1 us, IBN reaches 90 % of its value 0.8-1.1 us later at tt, ss_cold,
ff_hot, sf_cold and fs_hot; bias supply 132 nA (tt), 105 (ss_cold), 180 (ff_hot) nA.

**Second, smaller failure.** Lengthening the weak pull-up MS2 from 40 to 100 um (to save its
standing current) delayed the start at ff_hot to 4.9 us after enable (others about 1 us).
MS2 is 0.15/70 um: 0.8 us start at ff_hot, about 5 nA standing current at tt (50 nA at
ff_hot, where V_SG(MS2) = VDD - NB is largest).

**Measurement trap met on the way.** With ngspice's default trapezoidal integration the
bias's supply current read 0.85-0.95 uA at ss_cold in a transient against 104.5 nA in the
operating point; with method=gear (signoff's setting) the transient agrees with the
operating point. Every private run since uses gear, reltol=1e-4.

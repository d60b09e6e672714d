# sk_regulator: one main pass segment could not serve code 0 and code 15 at ff_hot

**What failed.** With one main segment (0.3/20 um), the private operating-point runs with an
estimated array load (1.5 pF; leakage 10 nA at tt, 5 nA at ss_cold, 100 nA at 0.70 V and
30 nA at 0.25 V at ff_hot) gave rail errors of -39 mV at ff_hot code 15 (the OTA at its
floor, the main passing all it can) or, sized up, +48 mV at ff_hot code 0 (the OTA at its
ceiling, the main still passing more than the string takes).

**Cause.** The OTA ceiling is only 0.54-0.55 V at ff_hot (INP + |Vth| of the input pair;
no 5T OTA gets higher), so the pass still has V_SG = 0.77 V there. The main must pass less
than the lightest load at the ceiling (code 0: string 93 nA at ff_hot) and more than the
heaviest at a gate well inside the OTA's range (code 15: string 261 nA + leakage 100 nA).
A long PMOS passes only 2.1x more at G = 0.3 V than at the ceiling, so the 3.9x spread of
the load cannot fit. The string's current is proportional to V(c), which makes it worse.

**Fix.** (1) main1, a second main segment with a PMOS source switch, is on for codes 8-15
(CODE3), so each half of the code range sees a load spread of 1.4-1.5x. (2) A floor load of
3 bias units (120 nA at tt, always on with REG_EN) lifts the lightest load. (3) Pass devices
of minimum area for their W/L (main0 0.15/10, main1 0.15/15 um) to keep the OTA pole high.

**After** (private, estimated load; reg bench figures in the final report): rail error at
code 15: +0.2 mV tt, -3.4 mV ss_cold, -3.7 mV ff_hot; at code 0: +0.2, -1.3, +0.6 mV.
Pass window, code 15, drains at 0.70 V:

| corner | main at ceiling | string+floor+array | both at ceiling | + bleed | main at 0.1 V | both at 0.1 V |
|---|---|---|---|---|---|---|
| ff_hot | 328 nA | 489 nA | 702 nA | 1214 nA | 905 nA | 1938 nA |
| ss_cold | 1.2 nA | 241 nA | 3.5 nA | 877 nA | 474 nA | 1020 nA |

Both R10 windows hold: at ff_hot main 0.67x and both 0.58x of what they must stay under; at
ss_cold main 1.97x and both 1.16x of what they must exceed. At code 0 (main1 off, drain at
0.25 V) main0 passes 200 nA at the ff_hot ceiling against about 243 nA of load: 0.82x, the
tightest margin of the window.

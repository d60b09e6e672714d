# Calibration logic: the self-checking bench around a model of the macro

Blocks: sk_ctrl, sk_macro_model. Benches: tb/rtl (Icarus), run by `make rtlbench`.

## The model
sk_macro_model is a real-number SystemVerilog model of the macro's analog side as
sk_ctrl sees it, at the pins that sk_ctrl drives (m_clk, m_a, m_csel, m_we, m_re, m_d,
m_q, m_ret, m_hdr_en, m_reg_en, m_bleed_en, m_cap_en, m_code). It steps the rail in
fixed time steps and holds it in a real variable, `rail`, that the bench reads.

The rail follows these equations, with C = C_RAIL, plus C_CAP while CAP_EN is high:

- Code to voltage: V(c) = V_BASE + V_STEP x c, 0.25 V + 30 mV x c.
- Header on: dV/dt = (VDD - V) / tau_h, with tau_h = TAU_HDR_NS x C / C_RAIL.
- Regulator on, with the bleed on or the rail under its code: dV/dt = (V(c) - V) / tau_r,
  with tau_r = TAU_REG_NS x C / (C_RAIL + C_CAP). The descent with the cap in is this
  first-order approach.
- Otherwise the pass only sources, and the rail falls by the array's leakage:
  dV/dt = -I_ret(V) / C.
- CAP_EN rising shares charge: V = (C_RAIL V + C_CAP V_cap) / (C_RAIL + C_CAP). The cap
  follows the rail while it is in and holds its voltage while it is out.
- Retention current: I_ret(V) = I0 x exp((V - V0) / nVt), reported by the function
  `i_ret`.

The canary row has 16 trip voltages spread over TRIP_V +- TRIP_SPREAD_V in a fixed
order. While RET is high, the time that the rail spends under a canary's trip
accumulates; past FLIP_NS that canary loses its 1. The time is cleared whenever RET is
low or the rail is above the trip. The canary word is written by an access with CSEL
and WE, and read back on Q by an access with CSEL and RE. An access needs RET low,
since under RET the word lines stay low and Q holds, as in the macro. The array words
are written and read in the same way at address A with CSEL low. Each word becomes
unknown once the rail falls under ARRAY_RET_V. The model applies this with RET high or
low, although the logic should never let it happen with RET low. Q follows a read by
T_ACCESS_NS.

`first_trip_code` gives the code at which the first canary flips when each step settles
at its code (-1 for none). The bench takes its expected results from it.

| parameter | default | from |
|---|---|---|
| VDD | 1.2 V | nominal supply |
| V_BASE, V_STEP | 0.25 V, 30 mV | the code table |
| C_RAIL, C_CAP | 1.5 pF, 19.5 pF | the array's rail estimate and the rail cap |
| TAU_REG_NS | 400 ns | a 2 us descent settles within 1 mV |
| TAU_HDR_NS | 5 ns | the header restores the rail within 11 ns at ss_cold |
| TRIP_V, TRIP_SPREAD_V | 0.385 V, 10 mV | the tt chip runs trip at code 4 (0.37 V) and not at code 5 |
| FLIP_NS | 200 ns | drv at tt, one code below the trip: 159-199 ns |
| ARRAY_RET_V | 0.20 V | no array cell lost its state down to the drv sweep's 0.2 V floor |
| I0, V0 | 0.5 nA, 0.43 V | the tt chip run's final sleep at cal_code 6 (0.51 nA) |
| nVt | 3.0 V | the current is nearly flat in the rail (5 % from 0.30 to 0.45 V at ff_hot) |
| T_ACCESS_NS | 2 ns | read access 1.84 ns at ss_cold |
| STEP_NS | 2 ns | the model's time step |

The ff_hot retention current (87.6 nA in the chip run at code 3) is I0 = 87.6 nA at
V0 = 0.34 V. The bench runs only the defaults, apart from TRIP_V.

## The bench
tb/rtl/sk_ctrl_unit.sv joins one sk_ctrl to one model, with its own 50 MHz clock, its
monitors and the host's tasks. tb/rtl/sk_ctrl_tb.sv runs three such units side by side,
which differ only in the canary trip:

| unit | TRIP_V | the model's first trip |
|---|---|---|
| typical | 0.385 V | code 4 |
| no trip | 0.220 V, under V(0) | none |
| trip at 15 | 0.750 V, over V(15) | code 15 |

The monitors run through every case. At each rising edge of m_clk (every access) RET
must be low and the rail at least 95 % of VDD (R1). A canary read must follow a canary
write, and the canary reads of a search must run 15, 14 and so on without a gap.
Whenever the header is off with the regulator on, RET must be high the whole time. A
dwell is such an interval in the search, and each search must have one dwell per canary
read (R1, R4). ready must not rise before cal_done. A monitor that saw no read or no
dwell fails.

Each check that fails prints one line starting with "FAIL:" and counts. The bench
prints `failures = N` with the sum of the three units' counts. A run still unfinished
after 3 ms of simulated time fails and prints its count plus one.

| case | unit | what is checked | result |
|---|---|---|---|
| no trip in range, guard 0 to 3 | no trip | cal_under, trip_code 0, cal_code max(0, guard - 1), 16 canary reads | pass |
| trip at code 15, guard 0 to 3 | trip at 15 | cal_over, trip_code 15, cal_code 15 (saturated), one canary read | pass |
| guard 0 to 3 | typical | trip_code 4, cal_code 4 + guard, 12 canary reads | pass |
| reset in the middle of the search | typical | reset at code 9. Every output at its reset value, then a clean search from a new canary write at code 15, with the same result | pass |
| sleep before cal_done | typical | a sleep pulse at code 13 does not disturb the search and is taken the cycle after cal_done. The hold rail lies within 15 mV of V(cal_code), and wake restores ready | pass |
| wake with no sleep | typical | ten cycles with ready high, RET low, header on, cap out and no access | pass |
| user words across a sleep | all three | 16 words written, a sleep with a 5 us hold, a wake, and all 16 read back right. The sleep is at code 6 (typical) and at code 0 (no trip, 50 mV over ARRAY_RET_V). With trip at 15 the header stays on | pass |
| RET low at every read, high at every dwell | all three | 94, 96 and 20 reads, 78, 80 and 4 dwells | pass |
| retention current at cal_code | typical | printed: 0.500 nA at code 6 (0.430 V) | printed |

The printed retention current is I0 itself, because V0 is set at V(6).

tb/rtl/sk_ctrl_reset.sv is the reset test of sk_ctrl alone. The clock runs for five
cycles with rst_n and every input unknown. Reset is then asserted and held for three
cycles with the inputs unknown, then for twenty with random inputs (fixed seed 7).
It is released with the inputs idle. All 61 output bits are checked for X or Z at four
points: in reset with the inputs unknown, in reset with random inputs, and one and six
cycles after the release. `reset_unknowns = N` is the sum over the four points.

## Figures
`tclsh scripts/rtl_bench.tcl` from the project's root (`make rtlbench`), on the working
tree. It compiles both benches with `iverilog -g2012 -Wall` into $SIGNOFF_DIR, or
build/rtl_bench outside signoff. It runs them with vvp and relays their log. It exits
non-zero, printing no figure, if a compilation or a run fails, or if a figure is missing,
repeated or not a count. Any other log line that contains "=" also makes it fail.

| figure | limit | value | run |
|---|---|---|---|
| rtl.failures | 0 | 0 | rtl_bench.tcl, model, 14-18 s on one core |
| rtl.reset_unknowns | 0 | 0 | rtl_bench.tcl |

`signoff sim signoff/sweepkeep.toml rtl --corner tt`, run on a copy of the tree with
the rtl bench entered in the configuration, gave the same figures, with both rows met.

## The planted fault
tests/faults/ctrl_guard_no_saturation.patch makes sk_ctrl add the guard to the trip code
in four bits without saturating at 15. On a copy of the tree with the patch applied, the
trip at 15 unit reads cal_code 0, 1 and 2 for guards 1 to 3, and `rtl_bench.tcl` gives
`failures = 3` (`signoff sim ... rtl --corner tt` there: logic_bench missed, 3 counts).
Two other slips were tried on copies and not kept as faults. With RET left low from the
canary read into the next step, the bench counted 182 failures. With dout left out of
the reset, reset_unknowns became 64.

## Not covered
- The model is ideal beside the circuit. It has no pass window or floor load, no
  canary sink load on the rail and no regulator error against the code, and no VDD
  ramp. Its canaries flip at a fixed time under a fixed trip. Its parameters are typed
  in from the chip and drv runs at tt, not taken from block simulations at each
  corner. The model's agreement with the transistor trip (model_agreement) is a
  separate bench.
- The macro's clock timing (input latches, LCLK, PCLK, the read's RSE) is not modelled.
  An access is one rising edge of m_clk, and no timing inside an access is checked.
- Wake time in ns, read energy and the retention current's figure belong to the chip and
  read benches. The current printed here is the model's parameter.
- These are not run: a sleep request during a sleep, a user access during the search,
  cal_en dropped mid-search, a reset during a sleep, and an unknown Q in the middle of a
  search. Nor is random stimulus after reset.

# Logic flow: sk_ctrl through the stock ORFS flow

Block: sk_ctrl (rtl/sk_ctrl.sv); `make flow`, which runs scripts/flow.tcl.

## Design
We take the calibration logic through the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) to a routed and filled layout, and then time that layout in an OpenROAD
session of our own. The design files are in flow/: config.mk, constraint.sdc, the
track and global-route settings and the step after the clock tree. The script runs
the ORFS make (targets `finish` and `drc`) in $SIGNOFF_DIR when signoff runs it, or
else in build/flow, and empties the flow's folders first, because make does not see a
change of config.mk. It prints three figures and exits non-zero, with no figure, when
a step fails or a report is missing or does not agree with its log.

| figure | what it is |
|---|---|
| violations | detailed-routing DRC, antenna nets, slew, capacitance and fanout limits at either corner, and the kit's minimal KLayout deck on the final GDS without its density rules |
| setup_slack_ns | worst setup or recovery slack, slow corner (1.08 V, 125 C), 5% derates |
| hold_slack_ns | worst hold or removal slack, fast corner (1.32 V, -40 C), 5% derates |

The timing session reads 6_final.odb, the flow's OpenRCX extraction (6_final.spef) at
both corners, and flow/constraint.sdc as committed, with propagated clocks.

## Constraints
| item | value |
|---|---|
| clock clk | 20 ns (50 MHz) |
| uncertainty | 0.2 ns setup, 0.05 ns hold |
| input and output delay | 4 ns max (a fifth of the period), 0 ns min |
| reference of the port delays | the mean clock arrival at our registers |
| input driver, output load | sg13g2_buf_4, 10 fF |
| derates | 0.95 early, 1.05 late, on cells and nets |

The macro and the user logic sit on the same clock, so their registers see about the
latency of our tree. The port delays therefore count from the mean clock arrival at
our registers (at_mean_arrival of the sign-off tool's SDC helper), and the SDC is read
again once the tree is built. The derates are in the SDC, so the flow repairs against
the same timing that the figures judge.

## Settings
| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | a small block with room for hold buffers |
| CORNERS | slow fast | the stock flow repairs only one corner otherwise |
| HOLD_SLACK_MARGIN | 0.1 ns | covers the step from placement estimates to extraction |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair after the SDC is read again on the built tree |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on the clock too |
| CTS_BUF_DISTANCE | 50 um | buffers at every level of the H-tree (see below) |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | global routes spread out, so detailed routing has less to repair |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |
| NUM_CORES | 1 | the block is small |

## Results
From `tclsh scripts/flow.tcl` in build/flow (extracted: OpenRCX on the routed layout,
Liberty views of the kit). Two runs from empty folders gave the same figures.

| figure | value | limit |
|---|---|---|
| violations | 0 | max 0 |
| setup_slack_ns | 4.162 | min 0 |
| hold_slack_ns | 0.095 | min 0 |

The worst setup check is the recovery of rst_n at the q_s registers. They are clocked
on the falling edge, so rst_n has half a period less its 4 ns input delay. The worst
hold path runs from the input sleep to sleep_pend, which the flow's hold repair
brought to its 0.1 ns margin on placement estimates. A session of our own on the same layout also read a hold
slack of 0.30 ns at the slow corner, and 4.28 ns setup and 0.115 ns hold without the
derates.

| layout | value |
|---|---|
| die | 198.3 x 198.3 um |
| cells, without fill | 786 (128 flip-flops, 48 clock buffers, 16 clock inverters, 176 buffers of the flow's repair at ports, long nets and hold) |
| cell area | 13964 um2 (54% of the core) |

The whole script took 3.4 minutes on one core while a CI run used the other seven.
Detailed routing took 118 s of it and the minimal deck 8 s.

## Failures on the way
- The first run stopped in the clock tree step with RSZ-0060 (maximum buffer count)
  after 153 hold buffers. Its port delays counted from the ideal clock edge, so every
  register behind an input lacked the tree's latency in hold (worst -0.43 ns against
  a 0.2 ns margin). Counting the
  port delays from the mean clock arrival left 30 endpoints to repair, each under
  0.1 ns.
- With CTS_BUF_DISTANCE at 100 um, the H-tree placed buffers only at its root, and
  the root buffer drove 16 branches against the fanout limit of 8. At 50 um each
  level is buffered.

## Not covered
The minimal deck's 15 density items (Activ, GatPoly, Metal1 to Metal5 and TopMetal
density) are left out of the count, because the block has no fill of its own and is
filled with the chip around it. Both corners use the one SPEF from the platform's
nominal extraction rules, not a slow and a fast RC set. The flow's `make lvs` does not
run as installed, so the layout is not compared with the netlist here.

# Planted fault: the regulator's floor load on the wrong bias line

The faults check plants tests/faults/reg_floor_on_ibp.patch in a copy of the project and
runs the row dead_rail_startup there, which must then fail.

## The slip
sk_regfloor is the regulator's floor load, three NMOS units of 0.3/10 um that mirror the
40 nA of sk_bias's NMOS diode through IBN. The patch connects its gate to IBP, the PMOS
bias line of sk_bias, one letter away in sk_regulator's instance line. IBP sits about
0.36 V under VDD, so the floor's gates see some 0.8 V in place of 0.26 V. The floor then
sinks more than the main pass segments deliver with the big segment off, and the rail
settles far under its code. The netlist stays well formed, the bias starts as usual and
every node has a DC path, so the bench runs to its end and prints its figure.

## The bench that catches it
The deadrail bench is the shortest bench on the regulator. It starts the regulator from a
dead rail in retention at codes 0 and 15 and judges the rail against V(c) at the end.

Runs on a copy of the project with the patch applied (`cp -a` of the working tree, then
`git apply`), extracted core, no mismatch, `signoff sim signoff/sweepkeep.toml deadrail
--corner C -j 2 --out build/signoff/h3_fault_C` in the copy:

| corner | error_mv, code 0 | error_mv, code 15 | rail at the end, code 0 / 15 | run | wall time |
|---|---|---|---|---|---|
| tt | 223 | 655 | 27 / 45 mV | h3_fault_tt | 59 s |
| ss_cold | 224 | 655 | 26 / 45 mV | h3_fault_ss_cold | 52 s |
| ff_hot | 219 | 649 | 31 / 51 mV | h3_fault_ff_hot | 51 s |
| sf_cold | 223 | 653 | 27 / 47 mV | h3_fault_sf_cold | 57 s |
| fs_hot | 222 | 652 | 28 / 48 mV | h3_fault_fs_hot | 62 s |

The row fails at every corner, at both codes, against its limit of 15 mV. Every run
reached its end, the bias started within 0.5-1.9 us of the enable, and the rail settled
at 26-51 mV.

The faults entry for signoff/sweepkeep.toml is

    [[fault]]
    patch = "tests/faults/reg_floor_on_ibp.patch"
    fails = "spec:dead_rail_startup"

The patch changes spice/sk_regulator.spice, which the decks include, so it needs no build.
Only the deadrail bench was run on the patched copy.

## A slip that was not kept
We first tried the start-up pull-down MSD of sk_bias with its gate on REG_EN in place of
ENB, which holds the start-up node low whenever the regulator is enabled. A bias core
that starts at zero current then stays there, a fault that only a dead start can show. On
the extracted core at tt, code 15, the deadrail transient stopped at 9.09 us on 'Timestep
too small' with the bias dead, and a stopped run is a crash, not a catch.

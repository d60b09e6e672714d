# Extracted core in the macro benches

Both configurations simulate the drawn sk_array as Magic extracts it (capacitance only).
signoff/sweepkeep.toml has a `[[cell]]` entry with sk_array's layout, so every macro
bench runs the extracted core with the other blocks as schematics. The estimated wire
loads of sk_rowwire that the schematic carried before the core was drawn are gone from
spice/sk_array.spice.

## First runs
Before the switch, a private copy of the project gave the models configuration a `[[cell]]` entry with
sk_array's layout, so that every bench simulated the flat netlist that Magic extracts
(capacitance only, 10,855 capacitors). Design runs, `signoff sim signoff/sweepkeep.toml
BENCH --corner C`, with sk_ctrl as it was before the park charged the cap to V(cal_code)
(note "Sleep entry: the rail starts two codes low at ss_cold"):

| bench | corner | integration | result |
|---|---|---|---|
| chip | tt | gear | trip 4, cal 6, 0 read errors, rail_err_max 2.41 mV, hold 1.29 mV, wake 121.61 ns, iret 0.688 nA (schematic 0.484 nA); 19,495 timepoints, 3,281 s with the machine full |
| chip | tt | damped trapezoidal | trip 4, cal 6, 0 read errors, rail_err_max 2.39 mV, wake 121.60 ns, iret 0.688 nA; 15,399 timepoints, 2,251 s |
| chip | ff_hot | damped trapezoidal | trip 1, cal 3, 0 read errors, rail_err_max 5.46 mV, hold 4.63 mV, wake 121.37 ns, iret 87.53 nA (schematic 87.48 nA); 16,927 timepoints, 2,405 s |
| chip | fs_hot | damped trapezoidal | trip 3, cal 5, 0 read errors, rail_err_max 2.89 mV, wake 121.53 ns, iret 26.64 nA; 15,969 timepoints, 2,319 s |
| chip | ss_cold | damped trapezoidal | trip 5, cal 7, all words read back right, wake 122.10 ns, but the hold rail 20.7 mV under V(7) (note "Sleep entry: the rail starts two codes low at ss_cold"); 14,649 timepoints, 2,143 s |
| chip | sf_cold | damped trapezoidal | stops at 33 ns in the VDD ramp |
| read | ss_cold | gear | access_ns 2.08 (schematic 1.84) |
| read | tt | gear | energy_pj 1.51 (schematic 1.33), access_ns 1.25 |

The extracted word lines carry 30 fF against the 11.5 fF estimate, and the bitlines 9-16 fF
against 8.2 fF (note "sk_array: the drawn core, first cut").

## Net names in the decks
signoff maps a schematic net name onto the flat extracted netlist where a deck names it
through the drawn cell's own instance (`v(xarr.xr0.xc15.q)` becomes `xarr.xr0_xc15_q`). It
does not map a name that a control script builds from variables (`xarr.xr16.xc{$c}.q`,
which gave "RHS ... invalid"), nor a name through a level above sk_array. So:

- drv, reg, loop and deadrail write every cell and canary net out once, literally, and
  their loops walk those lists. They run on the schematic core too (`--schematic`).
- read instantiates sk_macro and sets the cell states with `.ic` on the flat names
  (`xdut.xarr.xr16_xc15_q`). It runs on the extracted core only: with `--schematic`
  ngspice warns "IC on non-existent node" and signoff voids the run.
- chip names no net inside sk_array and runs on either core.

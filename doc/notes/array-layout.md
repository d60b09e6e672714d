# sk_array: the drawn core, first cut

## The design
The core is drawn by one Magic Tcl script, layout/sk_array.tcl. It draws sk_cell8t and
sk_canary8t once each from hand-placed rectangles and then places 17 rows of 16 cells in
two loops. `make layout` runs it in batch and writes build/layout/sk_array.gds and .mag.
Its schematic for LVS and simulation is spice/sk_array.spice with the two leaf cells
(build/netlist/sk_array.spice). The estimated wire loads that the schematic carried
before the core was drawn are gone: the extraction supplies the wiring. Both
configurations simulate the extracted core (note "Extracted core in the macro benches").

## The bit cell
The cell is 5.42 um wide (the column pitch) and 2.88 um high, or 15.6 um2. The estimate
behind the schematic's wire loads was 3.6 x 2.4 um. From the bottom edge up it holds these
parts.

- The VSS rail in Metal1 over a p+ substrate tie stripe, with three tie contacts.
- The word line WWL as a poly line along the whole row. Each cell straps it to a Metal3
  line through a contact and two vias.
- One NMOS diffusion row, WBL MA1A MA1B Q MN1A MN1B VSS MN2B MN2A QB MA2B MA2A WBLB,
  with every gate 0.15/0.13. The read stack VSS MR1 MR2 RBL (0.3/0.13) lies on a second
  diffusion in line with it.
- Q and QB in Metal1 between the NMOS and PMOS rows. Each inverter's gate is one poly
  piece that carries both pull-down fingers and the 1 um PMOS gate.
- One PMOS diffusion row, Q MP1 VRAIL MP2 QB, with both pull-ups 0.15/1.
- The VRAIL rail in Metal1 over an n+ well tie stripe, inside the n-well.

RWL is a Metal3 line reached by one stack in each cell. The bitlines WBL, WBLB and RBL
are vertical Metal2 tracks 0.24 um wide.

## The canary cell
The canary cell has the same width and the same edges, and is 5.105 um high (27.7 um2).
Under its word line it has a band of 2.16 um that holds the sink MLK (0.3/2, gate LKB on
its own Metal3 line) and the gate capacitor MCQB (1.5/1.5, gate QB). The two share a VSS
contact column. Above the band the cell is the array cell with the canary's own devices,
MP1 0.15/1.5, MP2 0.3/0.5 and a single MN2A.

## Floorplan
Rows are mirrored in pairs, so that neighbouring rows share the VSS rail with its
substrate ties, or the VRAIL rail with the n-well and its well ties. From the bottom the
17 positions hold rows 0 to 7, the canary row and rows 8 to 15. The canary row thus sits
in the same orientation and between array rows on both sides, and its edges are those of
an array cell. No dummy rows or columns are drawn.

Every row boundary carries a tie stripe with a contact every 2 um. No N+ area lies more
than 3.21 um from a substrate tie (make rules, note "sk_array: LU.b and wide-line spacing, measured by the project"), and no P+ area more than 1 um from a well tie.
A Metal2 strap at the left edge joins the VSS rails and one at the right edge the VRAIL
rails.

| port | layer | where |
|---|---|---|
| WWL16..0, RWL16..0, LKB | Metal3 | left end of each row's line |
| WBL15..0, WBLB15..0, RBL15..0 | Metal2 | bottom end of each column's track |
| VSS | Metal2 | left strap |
| VRAIL | Metal2 | right strap |

The core measures 86.72 x 51.19 um, or 4439 um2. With the rail straps and the n-well's
overlap the drawn extent is 88.52 x 51.76 um (4581 um2).

## Results
All runs below are on this layout and were run once each.

| check | run | result |
|---|---|---|
| DRC | `make drc`: the kit's main deck with its recommended rules and the maximal deck, flat, one thread | 0 violations in each. The main deck in deep mode also gave 0 |
| LVS | `make lvs` (`signoff extract signoff/sk_array.toml sk_array`) | match, 3280 devices (256 x 12 and 16 x 13) |

The iret testbench (tb/iret.sp) holds sk_array alone at V(15) = 0.70 V through 1 kohm,
with every word line low through 1 kohm and every bitline at 0 V through 2 kohm. The
array holds a checkerboard and the canaries hold 0, set by .ic. LKB comes from a copy of
sk_bias and sk_lkbias with REG_EN high, as the regulator drives it in retention. The
figure is the rail current averaged over the third microsecond of a 3 us transient. It
is printed only where every cell still holds at least 80 % of the rail, the current moved
by less than 0.5 % from the second microsecond and the bias copy started.

Run: `signoff sim signoff/sk_array.toml iret --corner C --out build/signoff/h3_iret_C`,
extracted netlist (Magic, capacitance only).

| corner | array_na (extracted) | limit | LKB |
|---|---|---|---|
| tt | 1.84 nA | 150 nA | 177 mV |
| ss_cold | 0.243 nA | 150 nA | 261 mV |
| ff_hot | 103.8 nA | 150 nA | 89 mV |

The same testbench on the schematic (`--schematic`) gave 104.0 nA at ff_hot. Every cell
held at least 99.99 % of the rail in all four runs.

The extracted wiring (Magic's capacitance to all other nets) is heavier than the
estimates in sk_rowwire.

| net | extracted | estimate |
|---|---|---|
| WWL5 | 30.0 fF | 11.5 fF |
| RWL5 | 15.5 fF | 11.5 fF |
| WBL5, WBLB5, RBL5 | 14.8, 8.6, 15.8 fF | 8.2 fF each |
| LKB | 18.7 fF | 11.5 fF |
| VRAIL | 232 fF | 500 fF with the n-well |

## What is left
- No dummy rows or columns surround the array, so the outer rows and columns see the
  array's edge. The canary row does not.
- The cell is 1.8 times the area that the wire-load estimate assumed. It can shrink by
  sharing contacts between mirrored rows and by folding the read stack under the
  NMOS row.

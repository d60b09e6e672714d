cell_leak: retention current of the stacked 8T cell against a true 8T, one cell a state

.include ../build/leak/corner.spice
.include ../build/netlist/sk_cell8t.spice

.param vr=0.40
.options reltol=1e-4 abstol=1e-15 method=gear noinit

* TRUE 8T
* sk_cell8t with one device in place of each series pair
.subckt true8t WWL RWL WBL WBLB RBL VRAIL VSS lnmos=0.13u
XMP1 Q QB VRAIL VRAIL sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l={lnmos} ng=1 m=1       ; one device for MN1A/B
XMP2 QB Q VRAIL VRAIL sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l={lnmos} ng=1 m=1       ; one device for MN2A/B
XMA1 WBL WWL Q VSS sg13_lv_nmos w=0.15u l={lnmos} ng=1 m=1      ; one device for MA1A/B
XMA2 WBLB WWL QB VSS sg13_lv_nmos w=0.15u l={lnmos} ng=1 m=1    ; one device for MA2A/B
XMR1 RM QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMR2 RBL RWL RM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

* CELLS
* Word lines and bitlines on ground, each cell on its own rail source.
vstacked_one rail_stacked_one 0 {vr}
vstacked_zero rail_stacked_zero 0 {vr}
vtrue_one rail_true_one 0 {vr}
vtrue_zero rail_true_zero 0 {vr}
vtrue_l180_one rail_true_l180_one 0 {vr}
vtrue_l180_zero rail_true_l180_zero 0 {vr}
vtrue_l250_one rail_true_l250_one 0 {vr}
vtrue_l250_zero rail_true_l250_zero 0 {vr}

xstacked_one 0 0 0 0 0 rail_stacked_one 0 sk_cell8t
xstacked_zero 0 0 0 0 0 rail_stacked_zero 0 sk_cell8t
xtrue_one 0 0 0 0 0 rail_true_one 0 true8t
xtrue_zero 0 0 0 0 0 rail_true_zero 0 true8t
xtrue_l180_one 0 0 0 0 0 rail_true_l180_one 0 true8t lnmos=0.18u
xtrue_l180_zero 0 0 0 0 0 rail_true_l180_zero 0 true8t lnmos=0.18u
xtrue_l250_one 0 0 0 0 0 rail_true_l250_one 0 true8t lnmos=0.25u
xtrue_l250_zero 0 0 0 0 0 rail_true_l250_zero 0 true8t lnmos=0.25u

.ic v(xstacked_one.q)={vr} v(xstacked_one.qb)=0 v(xstacked_zero.q)=0 v(xstacked_zero.qb)={vr}
.ic v(xtrue_one.q)={vr} v(xtrue_one.qb)=0 v(xtrue_zero.q)=0 v(xtrue_zero.qb)={vr}
.ic v(xtrue_l180_one.q)={vr} v(xtrue_l180_one.qb)=0 v(xtrue_l180_zero.q)=0 v(xtrue_l180_zero.qb)={vr}
.ic v(xtrue_l250_one.q)={vr} v(xtrue_l250_one.qb)=0 v(xtrue_l250_zero.q)=0 v(xtrue_l250_zero.qb)={vr}

* SINGLE OFF NMOS
* 0.15 um wide, gate and source at 0 V, drain on the rail
vdrain_l130 drain_l130 0 {vr}
vdrain_l180 drain_l180 0 {vr}
vdrain_l250 drain_l250 0 {vr}
xoff_l130 drain_l130 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xoff_l180 drain_l180 0 0 0 sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
xoff_l250 drain_l250 0 0 0 sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1

.control
set ok = 1
foreach mv 300 360 400 450
  destroy all
  let rail = $mv/1000
  alterparam vr = $&rail
  reset
  tran 1n 2u

  * RUN CHECK
  * No figure from a transient that did not run or stopped early.
  strcmp noplot $curplot const
  if $noplot = 0
    set ok = 0
    echo "cell_leak: $mv mV: the transient did not run"
    continue
  end
  let last = length(time) - 1
  let half = mean(time lt 1u)*length(time)
  let tend = time[last]
  if tend < 1.999e-6
    set ok = 0
    echo "cell_leak: $mv mV: the transient stopped at $&tend s"
    continue
  end

  foreach cell stacked true true_l180 true_l250

    * STATE HELD
    * Q-QB above 90 % of the rail for the 1, QB-Q for the 0, at the end
    let q1 = v(x{$cell}_one.q)[last]
    let qb1 = v(x{$cell}_one.qb)[last]
    let q0 = v(x{$cell}_zero.q)[last]
    let qb0 = v(x{$cell}_zero.qb)[last]
    echo "{$cell}_one_q_v_{$mv}mv = $&q1"
    echo "{$cell}_one_qb_v_{$mv}mv = $&qb1"
    echo "{$cell}_zero_q_v_{$mv}mv = $&q0"
    echo "{$cell}_zero_qb_v_{$mv}mv = $&qb0"
    if q1 - qb1 < 0.9*rail
      set ok = 0
      echo "cell_leak: $cell lost its 1 at $mv mV"
    end
    if qb0 - q0 < 0.9*rail
      set ok = 0
      echo "cell_leak: $cell lost its 0 at $mv mV"
    end

    * RAIL CURRENT
    * At the end; the value at 1 us shows it has settled.
    let one = -i(v{$cell}_one)[last]*1e9
    let zero = -i(v{$cell}_zero)[last]*1e9
    let cellna = (one + zero)/2
    let arrayna = cellna*272
    let drift = abs(i(v{$cell}_one)[half] + i(v{$cell}_zero)[half] + 2e-9*cellna)/(2e-9*cellna)
    echo "{$cell}_one_na_{$mv}mv = $&one"
    echo "{$cell}_zero_na_{$mv}mv = $&zero"
    echo "{$cell}_cell_na_{$mv}mv = $&cellna"
    echo "{$cell}_array_na_{$mv}mv = $&arrayna"
    if drift > 0.001
      set ok = 0
      echo "cell_leak: $cell current not settled at $mv mV (drift $&drift)"
    end
  end

  * OFF NMOS
  foreach l 130 180 250
    let ioff = -i(vdrain_l{$l})[last]*1e9
    echo "nmos_off_l{$l}_na_{$mv}mv = $&ioff"
  end
end

if $ok = 1
  echo "cell_leak = pass"
else
  echo "cell_leak = fail"
end
.endc
.end

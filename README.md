# sortail

sortail is the 2.5 Gb/s laser-driver output stage of a SKY130 optical-link
transceiver, shipped as a hard macro. A differential nfet_01v8_lvt current
switch sinks a trimmed 8 mA modulation current from the laser cathode with
10 to 90% edges under 150 ps and overshoot under 8%. Its tail is a switched
current source: the tail gate sits on a divider of kit resistors between
the mirror line VGT and the switch's common-source node A, so the tail
current dips with A at each crossover. A production tester trims the
current through a serial test register and a 1:20 sense replica routed to
the ATEST pin.

```
 DINP/DINN ─► predriver ─PDP/PDN─► level_shift ─GP/GN─► core: switch ─► OUT (laser cathode)
 (CML)        offset input pair,   lvt followers,        │  20 tail units   OUTB ─► 20 ohm ─► VDD
              40 ohm, 4.86 mA      steered sinks,        │  divider VGT─TG─A with speed-up capacitor
              bandgap swing ref,   VH, VL replicas       │  sense replica ─ SNS ─► atest_mux ─► ATEST / VDD
              VBN bias, PL                               │  bias replica ─ IREF pin
                                                         │  (off partners at twice the unit)
 IREF, IBIAS ──────────────────────────────────────────► mirror_dac: PINREF, folded pin amplifier,
                                                            native VGT buffer, 5-bit DAC on VBN
 CSB SCK SDI RST_N ─► sortail_ctrl (TRIM[4:0], TEST) ─► sky130_fd_sc_hd__buf_2 ─► DAC and mux
```

## Results

The table below gives every row of the specification and the project's
own rows, each at its worst corner, from the sign-off run that `.ci/run`
makes (`signoff run signoff/sortail.toml`) on a clean clone of this
release, 30 minutes on 8 cores. "Extracted" means that the
core is simulated from its drawn layout with its extracted capacitance
and the other blocks from their schematics. Only a last line of SIGNOFF
PASS from `signoff` is signed off. The sortail datasheet (doc/datasheet.md)
gives every corner.

| Row | Limit | Worst | Corner | Run | Netlist |
|---|---|---|---|---|---|
| Modulation current after trim | 7.52 to 8.48 mA | 7.973 / 8.160 mA | ff_low_anode / ff_cold | trim | extracted |
| Same, 30 mismatch samples | 7.52 to 8.48 mA | 7.617 to 8.246 mA | tt | trim | extracted |
| Same, 30 mismatch samples at ff, 85 C, 1.71 V, 2.85 V anode | 7.52 to 8.48 mA | 7.551 to 8.131 mA | ff_low_anode at 85 C, 1.71 V | trim | extracted |
| Rise, 10 to 90% | 150 ps (stretch 100) | 85.3 ps | ss_hot | corner | extracted |
| Fall, 10 to 90% | 150 ps | 114.3 ps | ss_hot | corner | extracted |
| Overshoot | 8% | 5.99% | tt | corner | extracted |
| Sense ratio error before trim | ±8% | +1.06% | ss_cold | sense | extracted |
| Same, 30 mismatch samples | ±8% | -4.11% | tt | sense | extracted |
| Core supply current, less switch and sense | 18 mA at tt | 17.48 mA | tt | typ | extracted |
| Tail margin above Vdsat, trimmed | 100 mV at ss_cold | 134.2 mV | ss_cold | trim | extracted |
| Model rise against the transistors | 15% | 6.8% | ff_cold | model | model |
| Mirror loop phase margin | 60 deg | 77.3 deg | ff_cold | loop | extracted |
| Bits decided wrongly, PRBS7 | 0 at tt | 0 | tt | typ | extracted |
| Bits decided wrongly, 32-bit pattern | 0 | 0 | every corner | corner | extracted |
| Test register: failed checks, unknown outputs after reset | 0 | 0, 0 | | logic | RTL |
| Test register: route violations, worst setup and hold slack | 0, 0 ns | 0, 0.161 ns, 0.206 ns | slow, fast | flow | routed |
| PRBS7 deterministic jitter (stretch) | 25 ps | 9.5 ps | ss_cold | model | model |
| Transistors' PRBS7 deterministic jitter (own row) | 10 ps at tt | 4.01 ps | tt | typ | extracted |
| Model's own rise (own row) | 150 ps | 84.7 ps | ss_hot | model | model |
| Swing reference phase margin (own row) | 60 deg | 85.0 deg | ff_cold | swing | extracted |
| Swing reference start-up (own row) | 5 us | 0.93 us | ss_cold | swing | extracted |
| Current at the reset code, from the tester's point (own row) | ±2.5% | -1.49% | ff_cold | drift | extracted |
| Same, anode alone (own row) | ±1.5% | -1.17% | ff_cold | drift | extracted |
| Supply step of 50 mV, at once (own row) | ±15% | +19.5% | ss_cold | supply | extracted |
| Same, 20 ns after (own row) | ±2% | +0.73% | ss_hot | supply | extracted |
| Same, settled (own row) | ±1% | +0.26% | tt | supply | extracted |
| Switched against constant tail, slower edge (stretch) | reported | 4.16% | tt | constant | schematic |

One row misses its target: the supply step's at-once figure, an own row
that stands in signoff/pending with three recorded attempts. The gates'
swing is held within -3.3% of tt at the five corners (corner bench of the
same run, extracted core), and the crossing of the laser current is
centred. The other open items are listed in section 3.

## 1. Set-up and use

Two commands do everything on a fresh machine of the project's kind. The
first runs the whole driver on transistors at typical with PRBS7, and the
second runs the tests that CI runs.

```
make typ
make test
```

Both install the Python packages of requirements.txt, build the test
register for ngspice's d_cosim in Verilator and draw the core first.
`make test` runs the pytest tests, then `signoff run` on each configuration
in signoff/, then doc/plots.py, which makes the datasheet's plots again
under build/plots/ from that run. `.ci/run` checks the machine's tools and
runs `make test`.

The project needs the sign-off command `signoff`, which is installed on the
machine image with ngspice 45, Icarus Verilog, Verilator, OpenROAD with its
flow scripts ($FLOW_HOME), Yosys, Magic, Netgen, KLayout and the SKY130 kit
under $PDK_ROOT, and `$PYTHON_EXE`, a Python with the klayout module, for
the layout. Only a last line of SIGNOFF PASS is signed off.

The targets below run one bench at one corner (CORNER=tt unless given).

| Target | Run |
|---|---|
| `make corner`, `make sense`, `make loop`, `make swing`, `make supply`, `make trim`, `make drift` | the transistor benches |
| `make model` | the model's block runs, the model against the transistors, the PRBS7 eye |
| `make eye` | the model bench, then its eye as build/eye/eye_CORNER.png |
| `make constant` | the switched tail against a constant tail at equal overshoot |
| `make logic` | the test register's self-checking bench and reset test (no corner) |
| `make flow` | the test register through the stock OpenROAD flow (no corner) |
| `make layout` | the drawn core and its picture |
| `make crossings` | the corner, sense, loop, swing, trim and drift benches at the crossings of the specification's ranges, outside CI |

## 2. Verification

signoff/sortail.toml holds every row of the specification and the
project's own rows, and signoff/core.toml the drawn core's DRC, LVS,
extraction and its own DC row. The benches are listed below.

| Bench | Kind | Run | Figures |
|---|---|---|---|
| typ | deck | whole driver, PRBS7, tt | bit errors, supply current, deterministic jitter of the laser current |
| corner | deck | whole driver, 32-bit pattern with runs of one and five bits | bit errors, edges, overshoot, tail dip, switch-gate edges and swing |
| sense | deck | whole driver in test mode at code 18 | sense ratio error, untrimmed current, IREF headroom, both gates' levels, node A in both data states |
| loop | deck | the mirror loop broken at the pin amplifier's input | phase margin |
| swing | deck | the swing reference's loop broken at its amplifier's output; power-up from 0 in 1 us | phase margin, start-up time |
| supply | deck | whole driver, data high, VDD stepped 50 mV in 100 ps and back | departure at once, after 20 ns and settled |
| trim | command | the tester's search through the register, then normal mode | trimmed current, tail margin, code, residual |
| drift | command | the reset code at the tester's point and at the corner with three anodes | departure from the tester's point, anode alone |
| model | command | block runs, the model and the transistors on the 32-bit pattern, PRBS7 records | model rise and its error, jitter, eye, fitted parameters |
| constant | command | the product and a constant-tail core at equal overshoot, tt and ss_hot | edges of both, gain of each edge |
| logic | command | Icarus: self-checking bench and reset test | failures, unknown outputs |
| flow | command | stock OpenROAD flow on sky130hd, slow and fast corners | route violations, setup and hold slack |

Every bench but constant simulates the core from its extraction. The
constant bench builds both of its variants from the core's schematic. The
project's own rows are model_edge (the model's rise at most 150 ps),
typ_dj (the transistors' PRBS7 deterministic jitter at tt, at most 10 ps),
drift_imod and drift_anode (±2.5% and ±1.5%), supply_step,
supply_after_20ns and supply_settled (±15%, ±2% and ±1%), swing_stability
and swing_startup (the swing reference's phase margin at least 60 deg and
its start-up within 5 us), and switched_gain (the constant-tail
comparison, a stretch row that gates nothing).

Four faults are planted, each a patch that the run applies to a copy.

| Fault | Patch | Caught by |
|---|---|---|
| predriver_load_length | predriver loads at 80 ohm instead of 40 ohm | overshoot row |
| follower_sink_width | follower sinks and the steered sinks' tail five times too narrow | sense_ratio, through the gates' high level that VH no longer copies |
| count_saturation | the register's bit count stops at 16 | logic_bench |
| replica_source_via | replica sources without vias in the drawing script | LVS (signoff/core.toml) |

## 3. Open items

Everything below stands in signoff/pending, which `signoff run` prints.
Figures are from the sign-off run of `.ci/run` unless another run is
named.

- A 50 mV, 100 ps supply step moves the current 16.2 to 19.5% at once
  (supply bench, extracted core) against a 15% budget, because the switch
  gates' high level follows VDD and the divider passes node A's rise to the
  tail before VGT can move. After 20 ns and settled it is within 0.73%.
- At equal overshoot the switched tail beats the constant tail on the
  slower edge by 4.16% (tt) and 5.22% (ss_hot), against a 10% design target
  (constant bench, schematic core).
- The switch gates move in 166.7 ps up and 105.3 ps down at ss_hot against
  a 90 ps design budget, and the fall is 114.3 ps against 100 ps (corner
  bench, extracted core). The offset input pair slowed the gates' rise.
- The typical supply current is 17.48 mA against a 16 mA design target
  and the 17.5 mA budget of this release (typ bench, extracted core).
- The ATEST pfet is 361 to 510 ohm at the ss corners against a 250 ohm
  design budget (mux deck tests/cases/mux_steering.sp, schematic).
- At ff, 85 C the two switch gates' settled high levels stand 2.2 mV apart
  against a 1 mV budget (sense bench at two crossings, extracted core); the
  five locked corners hold -0.34 to +0.41 mV.
- The swing reference's resistors take about 8,900 um2 of poly, with no
  area budget yet.
- There is no safe state yet: a power-up with every bias arriving at once
  overdrives the laser, and with VDD up and IBIAS absent the laser-side
  switch sinks about 30 mA (design review rows K2, K3 and M4, schematic
  operating points), so IBIAS must be present whenever VDD is.

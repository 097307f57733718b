# sortail

sortail is the 2.5 Gb/s laser-driver output stage of a SKY130 optical-link
transceiver, shipped as a hard macro. A differential nfet_01v8_lvt current
switch sinks a trimmed 8 mA modulation current from the laser cathode. Its
tail is a switched current source: the tail gate sits on a divider of kit
resistors between the mirror line VGT and the switch's common-source node A,
so the tail current dips with A at each crossover. A production tester trims
the current through a serial test register and a 1:20 sense replica routed to
the ATEST pin.

The circuits are hand-written SPICE on the kit's devices (spice/), the test
register is SystemVerilog (rtl/), the core is drawn by a klayout.db script
(layout/) and the model, benches' measurements and scripts are Python
(sortail/). The sortail datasheet (doc/datasheet.md) gives the design, its
ports and every figure of the last sign-off run. The design notes
(doc/design_notes.md) keep each design failure met on the way, and the
design review (doc/design_review.rst) the findings of the plan's reviews.

## 1. Set-up and use

Two commands do everything on a fresh machine of the project's kind. The
first runs the whole driver on transistors at typical with PRBS7, and the
second runs the tests that CI runs.

```
make typ
make test
```

Both install the Python packages of requirements.txt, compile the test
register for ngspice's d_cosim and draw the core first. `make test` runs the
pytest tests, then `signoff run` on each configuration in signoff/, then
doc/plots.py, which makes the datasheet's plots again under build/plots/
from that run. `.ci/run` checks the machine's tools and runs `make test`.

The project needs the sign-off command `signoff`, which is installed on the
machine image with ngspice 45, Icarus Verilog, OpenROAD with its flow scripts
($FLOW_HOME), Yosys, Magic, Netgen, KLayout and the SKY130 kit under
$PDK_ROOT, and `$PYTHON_EXE`, a Python with the klayout module, for the
layout. Only a last line of SIGNOFF PASS is signed off.

The targets below run one bench at one corner (CORNER=tt unless given).

| Target | Run |
|---|---|
| `make corner`, `make sense`, `make loop`, `make trim` | the transistor benches |
| `make model` | the model's block runs, the model against the transistors, the PRBS7 eye |
| `make eye` | the model bench, then its eye as build/eye/eye_CORNER.png |
| `make constant` | the switched tail against a constant tail at equal overshoot |
| `make logic` | the test register's self-checking bench and reset test (no corner) |
| `make flow` | the test register through the stock OpenROAD flow (no corner) |
| `make layout` | the drawn core and its picture |
| `make crossings` | every bench at the crossings of the specification's ranges, outside CI |

## 2. Verification

signoff/sortail.toml holds every row of the specification, and
signoff/core.toml the drawn core's DRC, LVS, extraction and its own DC row.
The benches are listed below.

| Bench | Kind | Run | Figures |
|---|---|---|---|
| typ | deck | whole driver, PRBS7, tt | bit errors, supply current |
| corner | deck | whole driver, 32-bit pattern with runs of one and five bits | bit errors, edges, overshoot, tail dip |
| sense | deck | whole driver in test mode at code 18 | sense ratio error, untrimmed current, DC levels, IREF headroom |
| loop | deck | the mirror loop broken at the buffer's gate | phase margin |
| trim | command | the tester's search through the register, then normal mode | trimmed current, tail margin, code, residual |
| model | command | block runs, the model and the transistors on the 32-bit pattern, PRBS7 records | model rise and its error, jitter, eye, fitted parameters |
| constant | command | the product and a constant-tail core at equal overshoot, tt and ss_hot | edges of both, gain on the slower edge |
| logic | command | Icarus: self-checking bench and reset test | failures, unknown outputs |
| flow | command | stock OpenROAD flow on sky130hd, slow and fast corners | route violations, setup and hold slack |

Every bench but constant simulates the core from its extraction. The
constant bench builds both of its variants from the core's schematic. The project adds
two rows of its own: model_edge (the model's rise at most 150 ps at every
corner) and switched_gain (the constant-tail comparison, a stretch row that
gates nothing).

Four faults are planted, each a patch that the run applies to a copy.

| Fault | Patch | Caught by |
|---|---|---|
| predriver_load_length | predriver loads at twice their length | overshoot row |
| follower_sink_width | follower sinks 40 um wide instead of 200 um | model_edge, through the model's fitted gate edges |
| count_saturation | the register's bit count stops at 16 | logic_bench |
| replica_source_via | replica sources without vias in the drawing script | LVS (signoff/core.toml) |

## 3. Open items

Everything below stands in signoff/pending, which `signoff run` prints.

- Trimmed with the tester's 3.0 V anode, a part run with a 2.85 V anode at
  ff gives 7.33 mA (1.89 V, -20 C) and 7.39 mA (1.71 V, 85 C), below the
  7.52 mA limit (trim bench at the crossings, `make crossings`, extracted
  core, outside CI). No fix is in this release.
- At equal overshoot the switched tail beats the constant tail by 0.62%
  (tt) and 1.61% (ss_hot) on the slower edge, against a 10% design target
  (constant bench of the sign-off run, schematic core).
- The ATEST pfet is 361 to 510 ohm at the ss corners against a 250 ohm
  design budget (mux deck tests/cases/mux_steering.sp, schematic).
- The edges and overshoot miss the plan's own budgets, though not the
  specification's limits: fall 117.6 ps at ss_hot against 110 ps and
  overshoot 6.62% at ss_cold against 6.5% (corner bench of the sign-off
  run, extracted core).
- The model's PRBS7 deterministic jitter is 27.0 ps at ss_cold and 27.3 ps
  at ss_hot against the 25 ps stretch target, which gates nothing (model
  bench of the sign-off run, model).

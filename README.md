# sortail

sortail is the 2.5 Gb/s laser-driver output stage of a SKY130 optical-link
transceiver, shipped as a hard macro. A differential nfet_01v8_lvt current
switch sinks a trimmed 8 mA modulation current from the laser cathode. Its
tail is a switched current source: the tail gate sits on a divider of kit
resistors between the mirror line VGT and the switch's common-source node A,
so the tail current dips with A at each crossover. A production tester trims
the current through a serial test register and a 1:20 sense replica routed to
the ATEST pin.

The core (switch, tail, divider and both replicas) is drawn by a klayout.db
script and simulated extracted. The Python model, the register's own bench
and flow, and the datasheet are not built yet (section 6).

## 1. Block diagram

```
 DINP/DINN ─► predriver ─PDP/PDN─► level_shift ─GP/GN─► core: switch M1/M2 ─► OUT (laser cathode)
 (CML)        R-loaded CML         lvt followers         │  tail, 20 units          OUTB ─► 20 ohm ─► VDD
              IBIAS diode (VBN)    VH, VL replica        │  divider VGT─TG─A, speed-up capacitor
              PL low-level replica followers             │  sense replica ─ SNS ─► atest_mux ─► ATEST / VDD
                                                         │  bias replica ─ IREF node
 IREF ─────────────────────────────────────────────────► mirror_dac: pin amplifier, VGT buffer, 5-bit DAC on VBN
 CSB SCK SDI RST_N ─► sortail_ctrl (TRIM[4:0], TEST) ─► sky130_fd_sc_hd__buf_2 ─► DAC and mux
```

IREF less the DAC current flows into the drain of a bias replica in the core
(a switch unit on VH, an off switch unit on VL, one tail unit and one divider
unit). An amplifier compares that drain, the IREF pin, with 0.76 VDD and
drives the VGT buffer, so the mirror loop holds the bias replica's switch
current and the main switch carries 20 times it, whatever the dividers draw.
The pin then sits near the main switch's drain and keeps at least 310 mV for
the reference source at every corner and code (DC operating points of codes
0 to 31, schematic, sortail design notes, section 19). The mirror loop is the one
feedback loop in the macro. No block is self-biased, because every bias comes
from IREF or IBIAS, so no start-up row applies.

Each replica is a scaled copy of the on-state switch: a switch unit on VH
(the gates' high level), an off switch unit on VL (their low level), a tail
unit and a divider unit. VH and VL come from followers equal to a tenth of
the main ones, on VDD and on PL, a predriver branch that carries a tenth of
its tail current through about ten times its load.

Each divider unit has a speed-up capacitor across its bottom resistor, which
makes the divider pass 0.25 of A to the tail gate from DC to 10 GHz, and
0.263 above 1 GHz with the drawing's own coupling (AC check of one unit,
sortail design notes, section 25). An ohmic
divider fast enough on its own would need about 60 ohm in all and some 10 mA
of DC current on the tail gate (sortail design notes, section 2).

## 2. Results

### 2.1 Sign-off rows

The table gives each row of the specification with the figure of the last
`signoff run signoff/sortail.toml`, made by `.ci/run` on a clean clone of
this release. Every bench simulates the core from its extracted layout
(capacitance only) and the other blocks from their schematics with estimated
wire loads. signoff's own table calls such runs "schematic", because not
every block is drawn. The corners are tt (1.8 V, 27 C, 3.0 V anode), ss_cold
(1.71 V, -20 C, 2.85 V), ss_hot (1.71 V, 85 C, 2.85 V) and ff_cold (1.89 V,
-20 C, 3.15 V).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Modulation current after trim (mA) | 7.52 to 8.48 | 7.906 | 7.793 | 7.716 | 8.116 | trim |
| After trim, 30 mismatch samples at tt (mA) | 7.52 to 8.48 | 7.632 to 8.217 | | | | trim |
| Rise, 10 to 90% (ps) | 150 (stretch 100) | 62.5 | 53.2 | 70.0 | 59.2 | corner |
| Fall, 10 to 90% (ps) | 150 | 98.1 | 92.4 | 114.0 | 84.4 | corner |
| Overshoot (%) | 8 | 3.86 | 7.07 | 5.43 | 2.36 | corner |
| Sense ratio error before trim (%) | ±8 | -1.61 | 0.99 | -1.65 | -2.20 | sense |
| Sense ratio error, 30 mismatch samples at tt (%) | ±8 | -4.75 to 2.26 | | | | sense |
| Core supply current (mA) | 18 at tt | 11.06 | | | | typ |
| Tail margin above Vdsat, trimmed (mV) | 100 at ss_cold | | 127.4 | | | trim |
| Mirror loop phase margin (deg) | 60 | 81.7 | 83.6 | 85.0 | 79.8 | loop |
| PRBS7 bit errors | 0 at tt | 0 | | | | typ |
| 32-bit pattern bit errors | 0 | 0 | 0 | 0 | 0 | corner |
| Untrimmed modulation current, code 18 (mA) | reported | 8.008 | 7.894 | 7.816 | 8.427 | sense |
| Untrimmed, 30 mismatch samples at tt (mA) | reported | 7.735 to 8.351 | | | | sense |

The model rows, the register's bench and the flow rows are not measured yet
(section 6). The supply current counts the sense replica's 0.4 mA in normal
mode, since the specification excludes only the test-mode sense current.

The trim bench gives these further figures, each from the same run.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Code found at 1.8 V, 27 C, 3.0 V anode | 19 | 19 | 19 | 21 |
| Residual at the tester (%) | 0.42 | -0.28 | -0.28 | 0.02 |
| Tail margin above Vdsat (mV) | 307.5 | 127.4 | 151.7 | 483.4 |
| Change, test mode to normal mode (%) | 0.0037 | 0.0060 | 0.0088 | 0.0017 |

The sense bench prints the headroom chain's DC levels, taken from the
transient in a run of ones, in test mode at code 18, and the IREF pin's
headroom below VDD.

| Level (V) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| VDD | 1.800 | 1.710 | 1.710 | 1.890 |
| Switch gate high | 1.145 | 1.008 | 1.048 | 1.243 |
| Node A | 0.421 | 0.226 | 0.290 | 0.575 |
| Tail gate TG | 0.637 | 0.688 | 0.645 | 0.630 |
| VGT | 0.709 | 0.842 | 0.763 | 0.649 |
| IREF pin | 1.347 | 1.364 | 1.328 | 1.369 |
| IREF headroom (mV) | 453 | 346 | 382 | 521 |

The corner bench prints the tail gate's dip at each edge: its fall below the
settled level within one bit after the switch gates cross, and the time from
that crossing to its minimum (worst edge of the pattern).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Tail gate dip (mV) | 11.4 | 15.0 | 14.4 | 8.7 |
| Dip delay (ps) | 14.5 | 16.9 | 20.3 | 14.0 |

![Laser current and tail gate at every corner](doc/laser_current.png)

The plot is generated by `python3 doc/plots.py doc` from the corner bench's
waveforms of the same run. CI makes it again under build/plots/.

### 2.2 Switched tail against a constant tail

`make constant CORNER=name` runs the constant bench. It builds two variants
of the schematic core: the product, and one with the bottom end of every
divider (main and replicas) on VGT, so the tail no longer follows A. The
predriver's tail current of the constant variant is searched, from 0.7, 0.85
and 1.0 times the product's and then by false position, until its overshoot
is within 0.3 points of the product's, and both designs' edges are printed.

| Figure | tt, switched | tt, constant | ss_hot, switched | ss_hot, constant |
|---|---|---|---|---|
| Predriver tail current (mA) | 3.60 | 3.60 | 3.60 | 3.52 |
| Rise (ps) | 57.8 | 54.7 | 63.9 | 61.6 |
| Fall (ps) | 92.5 | 93.1 | 107.1 | 108.6 |
| Overshoot (%) | 3.76 | 3.95 | 4.90 | 5.04 |

The switched tail shortens the slower edge, the fall, by 0.6% at tt and 1.3%
at ss_hot (`make constant`, schematic, this release), far short of the 10%
design target. Larger AC shares of the divider reached 10.6% at ss_hot but
overshot 8% at ss_cold (sortail design notes, section 17).

### 2.3 Crossings

Each block's shortest benches ran once, outside CI, at six crossings of the
specification's ranges that the locked corners do not pair (`make
crossings`, extracted core). Every bit was decided right, the edges stayed
under 110 ps and the overshoot under 7.4%. Trimmed with the tester's 3.0 V
anode, a part run with a 2.85 V anode at ff gives 7.33 mA (1.89 V, -20 C)
and 7.39 mA (1.71 V, 85 C), below the 7.52 mA limit, because the cathode
level moves node A through the switch's DIBL. Both cases stand in
signoff/pending. The whole table is in the sortail design notes, section 22.

### 2.4 The drawn core

The core (switch pair, 20 tail units with dummies, both replicas with their
off partners, dividers and speed-up capacitors) is drawn by
`layout/core.py`, a klayout.db script, as a 62.7 um x 129.2 um cell
(8105 um2). The switch's fingers carry the replica switches at their centre.
The 20 tail units and both replica tail units sit in one row of two halves
around a central substrate tap, with the replica units beside the centre and
a dummy unit at each end of each half, so the replicas share the main
array's centroid. `signoff run signoff/core.toml`
passes DRC (the kit's KLayout deck and Magic's rules), LVS and the core's
own DC ratio row (0.02 to 0.15%), and catches the planted layout fault.
The extraction puts 401 fF of wiring on A, 140 fF on TG, 97 fF on OUT and
105 fF on OUTB.

![The drawn core](doc/core_layout.png)

The picture is written by `make layout`.

## 3. Set-up and use

Two commands do everything on a fresh machine of the project's kind. The
first runs the whole driver on transistors at typical with PRBS7, and the
second runs the tests that CI runs.

```
make typ
make test
```

Both install the Python packages of requirements.txt, compile the test
register for ngspice's d_cosim and draw the core first. `make test` runs the pytest tests and
then `signoff run` on each configuration in signoff/. Further targets are
`make corner CORNER=ss_cold`, `make trim CORNER=ss_cold`, `make sense`,
`make loop`, `make constant CORNER=ss_hot` (section 2.2), `make layout` (the
drawn core and its picture) and `make crossings` (section 2.3, outside CI).

The project needs the sign-off command `signoff`, which is installed on the
machine image with ngspice 45, Icarus Verilog and the SKY130 kit under
$PDK_ROOT, and on `$PYTHON_EXE`, a Python with the klayout module, for the
layout. Only a last line of SIGNOFF PASS is signed off. signoff/sortail.toml
ends in SIGNOFF OPEN, because the rows and parts of section 6 are still open.

## 4. Ports

The macro has one supply. The laser, its bias sink, the pad load, the CML
source and both reference currents belong to the testbenches.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | core supply |
| DINP, DINN | input | CML, high at VDD, 0.4 V swing | data |
| IREF | input | 500 uA into the pin, held at 0.76 VDD (1.33 to 1.40 V), at least 310 mV below VDD at every corner and code | mirror reference, drain of the bias replica |
| IBIAS | input | 100 uA into the pin | predriver, followers and DAC bias |
| OUT | output | 1.25 to 1.75 V | laser cathode |
| ATEST | analog | forced by the tester at vlaser - 1.5 V | sense current in test mode |
| CSB, SCK, SDI, RST_N | input | 1.8 V CMOS | test register |
| SDO | output | 1.8 V CMOS | test register read-back |

The test register takes a 16-bit frame, MSB first, sampled on rising SCK
while CSB is low and applied when CSB rises. Frames of any other length, with
a key other than 0xA5 or with a reserved bit set are ignored.

| Bits | Field | Reset |
|---|---|---|
| 15:8 | key, 0xA5 | |
| 7 | TEST | 0 |
| 6:5 | reserved, 0 | |
| 4:0 | TRIM | 18 |

## 5. Trim and integration

At the tester, a frame sets TEST with a trial code, the sense current at
ATEST is read with the pin forced at vlaser - 1.5 V, and a binary search
finds the code nearest 400 uA, keeping the nearer of the code found and its
neighbour. The trim bench does this on the transistors with the corner's
process and passives at 1.8 V and 27 C, then resets the register, writes the
code again with TEST = 0 and measures the modulation current at the corner's
own supply and temperature.

The macro stores no trim. RST_N restores code 18, so the transceiver must
store each part's code and write it with TEST = 0 after every reset, before
the laser is used.

The IREF pin is held at 0.76 VDD by the mirror's pin amplifier and leaves
the transceiver's reference source at least 310 mV at every corner and code
(346 mV at code 18 at ss_cold, sense bench of the last CI run). The trimmed current follows the laser's anode through the cathode level, by
about 5% per 0.15 V at ff, -20 C (section 2.3), so a part trimmed at a 3.0 V
anode and run from a 2.85 V rail loses that much.

## 6. Open items

Everything below stands in signoff/pending, which `signoff run` prints.

- The Python model, `make eye` and the model rows (model_rise, dj_stretch)
  are not built, nor the planted circuit fault that must move a model
  figure.
- The test register's self-checking bench, reset test and OpenROAD flow are
  not built (logic and flow rows), nor the planted logic fault.
- The datasheet is not written. The comparison it needs runs as `make
  constant` (section 2.2).
- Trimmed at the tester's 3.0 V anode, a part run with a 2.85 V anode at ff
  falls to 7.33 mA (section 2.3). No fix is in this release.
- At equal overshoot the switched tail beats the constant tail by 0.6 to
  1.3% on the slower edge, against a 10% design target (section 2.2).
- The ATEST pfet is 361 to 510 ohm at the ss corners against a 250 ohm
  design budget.

Two faults are planted and caught: a predriver load drawn at the first
circuit's squares, which fails the overshoot row (signoff/sortail.toml), and
missing vias on the replicas' sources in the drawing script, which fails LVS
(signoff/core.toml).

Design failures met on the way are kept in the sortail design notes, and the
findings of the plan's reviews in the sortail design review, both under doc/.

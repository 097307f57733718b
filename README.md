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
the reference source at every corner and code. The mirror loop is the one
feedback loop in the macro. No block is self-biased, because every bias comes
from IREF or IBIAS, so no start-up row applies.

Each replica is a scaled copy of the on-state switch: a switch unit on VH
(the gates' high level), an off switch unit on VL (their low level), a tail
unit and a divider unit. VH and VL come from followers equal to a tenth of
the main ones, on VDD and on PL, a predriver branch that carries a tenth of
its tail current through about ten times its load.

Each divider unit has a speed-up capacitor across its bottom resistor, which
makes the divider pass 0.25 of A to the tail gate from DC to 10 GHz. An ohmic
divider fast enough on its own would need about 60 ohm in all and some 10 mA
of DC current on the tail gate (sortail design notes, section 2).

## 2. Results

The table gives each row of the specification with the figure of the last
`signoff run signoff/sortail.toml` before this release. Every figure is from
the schematic with estimated wire loads, none from an extracted layout or the
model. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot
(1.71 V, 85 C) and ff_cold (1.89 V, -20 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| Modulation current after trim (mA) | 7.52 to 8.48 | 7.85 | 7.70 | 7.73 | 8.10 | trim |
| Rise, 10 to 90% (ps) | 150 (stretch 100) | 82.8 | 74.0 | 93.7 | 78.1 | corner |
| Fall, 10 to 90% (ps) | 150 | 118.9 | 114.9 | 139.8 | 101.8 | corner |
| Overshoot (%) | 8 | 5.38 | 6.91 | 6.52 | 4.33 | corner |
| Sense ratio error before trim (%) | ±8 | -2.14 | 1.29 | -1.77 | -3.42 | sense |
| Sense ratio error, 30 mismatch samples at tt (%) | ±8 | -6.91 to 1.16 | | | | sense |
| Core supply current (mA) | 18 at tt | 12.11 | | | | typ |
| Tail margin above Vdsat, trimmed (mV) | 100 at ss_cold | | 130.1 | | | trim |
| Mirror loop phase margin (deg) | 60 | 72.1 | 71.1 | 73.4 | 71.4 | loop |
| PRBS7 bit errors | 0 at tt | 0 | | | | typ |
| 32-bit pattern bit errors | 0 | 0 | 0 | 0 | 0 | corner |
| Untrimmed modulation current, code 18 (mA) | reported | 7.95 | 7.70 | 7.73 | 8.50 | sense |
| Untrimmed, 30 mismatch samples at tt (mA) | reported | 7.57 to 8.24 | | | | sense |

The model rows, the register's bench and the flow rows are not measured yet
(section 6). The worst mismatch sample of the sense ratio, -6.91%, leaves
little room against 8%, and design review rows R5 and N4 say why.

The trim bench gives these further figures, each from the same run.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Code found at 1.8 V, 27 C, 3.0 V anode | 19 | 18 | 18 | 22 |
| Residual at the tester (%) | 0.29 | 0.09 | 0.09 | -0.20 |
| Modulation current in test mode (mA) | 7.85 | 7.70 | 7.73 | 8.10 |
| Change, test mode to normal mode (%) | 0.0006 | 0.0004 | 0.0004 | 0.0012 |

The corner bench prints the tail dip at each edge. Its depth is the fall of
one tail unit's current below its settled value within one bit after the
switch gates cross, and its delay is the time from that crossing to the
minimum (worst edge of the pattern).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Tail dip depth (%) | 20.3 | 30.0 | 23.5 | 16.9 |
| Tail dip delay (ps) | 9.0 | 11.2 | 13.0 | 6.8 |

The sense bench prints the headroom chain's DC levels, taken from the
transient in a run of ones (the laser side on), in test mode at code 18.

| Level (V) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| VDD | 1.800 | 1.710 | 1.710 | 1.890 |
| Switch gate high | 1.141 | 1.004 | 1.044 | 1.239 |
| Node A | 0.418 | 0.226 | 0.289 | 0.570 |
| Tail gate TG | 0.671 | 0.721 | 0.680 | 0.663 |
| VGT | 0.755 | 0.887 | 0.811 | 0.694 |
| IREF pin (bias replica drain) | 1.354 | 1.548 | 1.419 | 1.280 |

![Laser current and tail current at every corner](doc/laser_current.png)

The plot is generated by `python3 doc/plots.py` from the corner bench's
waveforms of the same run.

## 3. Set-up and use

Two commands do everything on a fresh machine of the project's kind. The
first runs the whole driver on transistors at typical with PRBS7, and the
second runs the tests that CI runs.

```
make typ
make test
```

Both install the Python packages of requirements.txt and compile the test
register for ngspice's d_cosim first. `make test` runs the pytest tests and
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

## 6. Open items

Everything below stands in signoff/pending, which `signoff run` prints.

- The core is not drawn or extracted, so the rows that the specification
  judges on the extracted core are judged here on the schematic.
- The Python model, `make eye` and the model rows (model_rise, dj_stretch)
  are not built.
- The test register's self-checking bench, reset test and OpenROAD flow are
  not built (logic and flow rows).
- The datasheet comparison with a constant tail at equal overshoot is not
  built.
- No fault is planted yet.
- The corner crossings (ss with res low, ff with res high, ff at 85 C at both
  supplies, 1.71 V with a 3.15 V anode) were not run.

Design failures met on the way are kept in the sortail design notes, and the
findings of the plan's reviews in the sortail design review, both under doc/.

# sortail datasheet

sortail is the 2.5 Gb/s laser-driver output stage of a SKY130 optical-link
transceiver, delivered as a hard macro on the 1.8 V devices of sky130A. It
sinks a modulation current, trimmed to 8 mA, from the laser cathode through a
differential nfet_01v8_lvt current switch. The switch's tail is a switched
current source: its gate sits on a divider of kit resistors between the
mirror line VGT and the switch's common-source node A, so the tail current
dips with A at each crossover and the predriver can drive the switch harder
without the overshoot that a constant tail gives. A production tester trims
the current through a serial test register and a 1:20 sense replica routed
to the ATEST pin.

Every figure below names its run. "Extracted" means that the core (switch,
tail, divider and replicas) is simulated from its drawn layout with its
extracted capacitance, and the other blocks from their schematics with
estimated wire loads. "Schematic" means that every block is simulated from
its schematic. "Model" means the Python model of section 7, whose
parameters come from transistor runs at the same corner. The runs are those
of `signoff run signoff/sortail.toml` made by `.ci/run` on a clean clone
for this release, which took 30 minutes on 8 cores.

## 1. Design

The signal path has three blocks. A resistor-loaded CML predriver (40 ohm
poly loads, 4.86 mA tail at tt) takes the 0.4 V data input. Its tail is
copied from a current-mode bandgap in the same block (one substrate pnp
against eight, generic_po resistors, a native-input amplifier), whose
current is a flat voltage over the loads' own poly, so the swing at the
switch gates holds within a few percent of its 241 mV at tt over process,
resistor corner, supply and temperature. Its input pair pairs an lvt
device on DINP with a regular one on DINN, so the pair switches with DINP
about 0.1 V below DINN, which advances the laser current's rise and
delays its fall against the data's 60 ps edges and centres the laser
current's crossing. Two nfet_01v8_lvt
source followers in isolated p-wells (320 um, body on source) shift its
outputs down to the switch gates GP and GN through 20 ohm damping
resistors. Each follower has a fixed 1.5 mA sink, and a 4 mA tail is
steered onto the follower that must fall by an lvt pair driven from small
edge followers on the predriver outputs, so the gates fall as fast as they
rise. The switch (520 um, L = 0.2 um) steers the tail current between the
laser cathode OUT and the off side OUTB, which returns to VDD through a
20 ohm poly resistor inside the macro, so no 1.8 V device sees more than
the core supply. Its length keeps the cathode's level out of the
modulation current (section 6).

The tail is 20 identical units (70 um x 0.35 um), each with its own divider
of res_high_po (4.28 kohm from VGT to the tail gate TG, 38.5 kohm from TG to
A) and a 5.5 um square MIM speed-up capacitor across the bottom resistor.
The divider passes 0.10 of A's DC level to TG, which keeps the cathode's
pull on A out of the current, and 0.37 of A's movement above 1 GHz, so the
tail current dips deeply with A when the gates cross. Between the two
shares TG settles in about 1.5 ns.

The mirror holds the modulation current. IREF (500 uA) less the 5-bit DAC's
current (binary weighted, 5.5 uA a unit) flows into a bias replica in the
core: a switch unit on VH (the gates' high level), an off switch of twice
the unit on VL (their low level), a tail unit and a divider unit. The off
switch is twice the unit because the laser's step loses the main off
switch's leakage twice, from the tail while the data is high and in the
laser's low level while it is low. A pin amplifier holds
that node, the IREF pin, at PINREF, an nfet Vgs multiplier fed from IBIAS
near the cathode's on-level, and drives a native nfet_03v3_nvt VGT
buffer, so the main switch carries 20 times the replica's current whatever
the dividers draw. The amplifier's pair folds into pfet sources and an nfet
mirror that returns its output to VSS, so neither VGT nor the pin follows
VDD, and a small feed-forward of VDD lowers VGT as a supply step lifts
node A. A
sense replica of the same units, biased in the same way, carries 1/20 of the
modulation current to SNS, which the ATEST mux steers to the ATEST pin in
test mode and to VDD otherwise.

```
 DINP/DINN ─► predriver ─PDP/PDN─► level_shift ─GP/GN─► core: switch M1/M2 ─► OUT (laser cathode)
 (CML)        R-loaded CML         lvt followers         │  tail, 20 units          OUTB ─► 20 ohm ─► VDD
              swing reference      VH, VL replica        │  divider VGT─TG─A, speed-up capacitor
              IBIAS diode (VBN)                          │
              PL low-level replica followers             │  sense replica ─ SNS ─► atest_mux ─► ATEST / VDD
                                                         │  bias replica ─ IREF node
 IREF ─────────────────────────────────────────────────► mirror_dac: pin amplifier, VGT buffer, 5-bit DAC on VBN
 CSB SCK SDI RST_N ─► sortail_ctrl (TRIM[4:0], TEST) ─► sky130_fd_sc_hd__buf_2 ─► DAC and mux
```

The blocks are listed below with their files.

| Block | File | Content |
|---|---|---|
| predriver | spice/predriver.spice | offset CML pair, poly loads, bandgap swing reference, VBN bias diode, low-level replica PL |
| level_shift | spice/level_shift.spice | gate followers and sinks, VH and VL replica followers |
| core | spice/core.spice, layout/core.py | switch, tail, dividers, sense and bias replicas (drawn) |
| mirror_dac | spice/mirror_dac.spice | pin amplifier, VGT buffer, 5-bit DAC |
| atest_mux | spice/atest_mux.spice | make-before-break steering of SNS |
| sortail | spice/sortail.spice | top level, off-side resistor, wire loads |
| sortail_ctrl | rtl/sortail_ctrl.sv | serial test register |

## 2. Ports

The macro has one supply. The laser, its bias sink, the pad load, the CML
source and both reference currents are not part of it. The data inputs'
capacitance is that of the offset input pair at its switching point (AC
runs of the schematic at tt, ss_hot and ff_cold, 0.5 to 1.5 GHz), which
the transceiver's CML stage must drive.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | core supply |
| DINP, DINN | input | CML, high at VDD, 0.4 V swing, 50 ohm source; 0.39 to 0.41 pF on DINP, 0.52 to 0.58 pF on DINN | data |
| IREF | input | 500 uA into the pin, held at 1.14 to 1.37 V | mirror reference |
| IBIAS | input | 100 uA into the pin, present whenever VDD is | follower, PINREF and DAC bias |
| OUT | output | 1.25 to 1.75 V | laser cathode |
| ATEST | analog | forced by the tester at the anode less 1.5 V | sense current in test mode |
| CSB, SCK, SDI, RST_N | input | 1.8 V CMOS | test register |
| SDO | output | 1.8 V CMOS | test register read-back |

## 3. Operating conditions

The characteristics are given at the five corners below. The laser is 20 ohm
in parallel with 0.53 pF in series with 1.4 V, with its anode on the rail
given, a 2 mA bias sink and a 0.1 pF pad on the cathode. The data source has
60 ps edges behind 50 ohm. VDD is held ideal at the macro's pins in every
run.

| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors | Anode (V) |
|---|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical | 3.00 |
| ss_cold | slow | 1.71 | -20 | high | 2.85 |
| ss_hot | slow | 1.71 | 85 | high | 2.85 |
| ff_cold | fast | 1.89 | -20 | low | 3.15 |
| ff_low_anode | fast | 1.89 | -20 | low | 2.85 |

## 4. Electrical characteristics

The table gives each characteristic's least, typical (tt) and greatest
value over the five corners, from the run named. The limits are the
specification's.

| Characteristic | Limit | Min | Typ | Max | Unit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| Modulation current after trim | 7.52 to 8.48 | 7.973 | 8.073 | 8.160 | mA | trim | extracted |
| Modulation current after trim, 30 mismatch samples at tt | 7.52 to 8.48 | 7.617 | | 8.246 | mA | trim | extracted |
| Same, 30 samples at ff, 85 C, 1.71 V, res and cap low, 2.85 V anode | 7.52 to 8.48 | 7.551 | | 8.131 | mA | trim | extracted |
| Modulation current at reset code 18, untrimmed | reported | 8.084 | 8.188 | 8.273 | mA | sense | extracted |
| Same, 30 mismatch samples at tt | reported | 7.862 | | 8.306 | mA | sense | extracted |
| Rise, 10 to 90% | 150 (stretch 100) | 55.5 | 65.4 | 85.3 | ps | corner | extracted |
| Fall, 10 to 90% | 150 | 89.5 | 98.9 | 114.3 | ps | corner | extracted |
| Overshoot, share of the step | 8 | 4.81 | 5.99 | 5.99 | % | corner | extracted |
| Switch gates' swing | ±5% of tt (budget) | 232.9 | 240.8 | 240.8 | mV | corner | extracted |
| Sense ratio error before trim | ±8 | 0.33 | 0.76 | 1.06 | % | sense | extracted |
| Sense ratio error, 30 mismatch samples at tt | ±8 | -4.11 | | 2.95 | % | sense | extracted |
| Core supply current, less both switch branches | 18 at tt | | 17.48 | | mA | typ | extracted |
| Tail margin above Vdsat, trimmed, normal mode | 100 at ss_cold | 134.2 | 279.7 | 405.0 | mV | trim | extracted |
| Mirror loop phase margin | 60 | 77.3 | 80.6 | 84.6 | deg | loop | extracted |
| Swing reference phase margin | 60 (own row) | 85.0 | 86.0 | 86.9 | deg | swing | extracted |
| Swing reference start-up from a 1 us supply ramp | 5 (own row) | 0.80 | 0.81 | 0.93 | us | swing | extracted |
| IREF pin below VDD, code 18 | | 393 | 553 | 686 | mV | sense | extracted |
| Bits decided wrongly, PRBS7 | 0 at tt | | 0 | | | typ | extracted |
| Bits decided wrongly, 32-bit pattern | 0 | 0 | 0 | 0 | | corner | extracted |
| Deterministic jitter, PRBS7, transistors | 10 at tt (own row) | | 4.01 | | ps | typ | extracted |
| Model rise against the transistors | 15 | 0.6 | 3.2 | 6.4 | % | model | model |
| Deterministic jitter, PRBS7, model | stretch 25 | 2.7 | 5.0 | 9.5 | ps | model | model |
| Current at the reset code, from the tester's point | ±2.5 (budget) | -1.49 | -0.95 | +1.00 | % | drift | extracted |
| Same, anode alone | ±1.5 (budget) | -1.17 | -0.95 | -0.77 | % | drift | extracted |
| 50 mV supply step, at once | ±15 (budget) | +16.2 | +18.2 | +19.5 | % | supply | extracted |

The trimmed samples' lowest value at ff, 85 C, 1.71 V (sample 16 of the
fixed seeds) is 0.4% above the limit, and the same sample is the lowest
at tt, so the sense replica's own mismatch sets it. Over the 30 samples
at tt the sense ratio error has a mean of +0.08% and a sigma of 1.52
points, and the trimmed current a mean of 8.006 mA and a sigma of
0.131 mA. The
supply current counts the sense replica's 0.4 mA in normal mode. The
swing's budget row and the last three rows are the project's own design
budgets, not the specification's limits.

Each corner's edges and levels are given below (extracted core).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_low_anode | Run |
|---|---|---|---|---|---|---|
| Rise (ps) | 65.4 | 69.9 | 85.3 | 55.5 | 57.0 | corner |
| Fall (ps) | 98.9 | 97.3 | 114.3 | 89.5 | 90.2 | corner |
| Overshoot (%) | 5.99 | 4.97 | 5.35 | 5.50 | 4.81 | corner |
| Switch gate rise (ps) | 144.6 | 150.1 | 166.7 | 131.7 | 130.5 | corner |
| Switch gate fall (ps) | 89.6 | 90.2 | 105.3 | 81.2 | 82.1 | corner |
| Switch gates' swing (mV) | 240.8 | 232.9 | 237.2 | 239.5 | 239.5 | corner |
| Tail gate dip (mV) | 19.0 | 18.5 | 17.8 | 18.8 | 19.6 | corner |
| Dip delay after the gates cross (ps) | 27.6 | 28.8 | 32.7 | 23.3 | 23.4 | corner |
| GP high, data high (V) | 1.1439 | 1.0165 | 1.0543 | 1.2409 | 1.2408 | sense |
| GN high, data low (V) | 1.1436 | 1.0169 | 1.0543 | 1.2404 | 1.2405 | sense |
| High levels apart (mV) | +0.30 | -0.34 | +0.08 | +0.41 | +0.39 | sense |
| Node A, data high / low (V) | 0.394 / 0.398 | 0.234 / 0.239 | 0.296 / 0.300 | 0.499 / 0.503 | 0.491 / 0.503 | sense |
| Tail gate TG (V) | 0.639 | 0.689 | 0.649 | 0.629 | 0.628 | sense |
| VGT (V) | 0.666 | 0.740 | 0.688 | 0.644 | 0.644 | sense |
| IREF pin (V) | 1.247 | 1.317 | 1.289 | 1.204 | 1.204 | sense |

The sense bench's levels are taken from its transient in test mode at
code 18, in the settled runs of five ones (GP's high level, node A with
the data high, TG, VGT and the pin) and of five zeros (GN's high level,
node A with the data low). Node A sits about 4 mV lower with the data
high, because the laser-side switch's drain, the cathode, sits below
OUTB.

![Laser current and tail gate at every corner](laser_current.png)

## 5. Switched tail against a constant tail

The constant bench builds two variants of the schematic core: the product,
and one with the bottom end of every divider (main and replicas) on VGT, so
that the tail no longer follows A while the mirror still matches. The
predriver's tail current of the constant variant is searched until its
overshoot is within 0.3 points of the product's. Both are then compared on
the 32-bit pattern.

| Figure | tt, switched | tt, constant | ss_hot, switched | ss_hot, constant |
|---|---|---|---|---|
| Predriver tail parameter itail (mA) | 4.50 | 3.50 | 4.50 | 3.53 |
| Rise (ps) | 60.6 | 58.9 | 78.9 | 76.2 |
| Fall (ps) | 94.6 | 98.7 | 108.8 | 114.8 |
| Overshoot (%) | 5.31 | 5.28 | 4.82 | 4.78 |

The parameter itail scales the predriver's tail from the swing
reference, which gives 4.86 mA at tt at its product value of 4.5 mA. At
equal overshoot the switched tail shortens the slower edge, the fall, by
4.16% at tt and 5.22% at ss_hot, and the rise is 2.9 to 3.5% longer
(constant bench, schematic). The design target was 10%. The fall's last
part is the cathode recharging through the laser's 20 ohm and 0.53 pF after
the switch is off, which no tail current can speed, so the gain follows
the divider's share at the crossover and levels off as it grows (sortail
design notes, sections 17 and 38). The dip that the divider passes to the
tail gate is 17.8 to 19.6 mV (section 4).

![Switched and constant tail at equal overshoot](constant.png)

## 6. Trim

The tester writes a frame that sets TEST with a trial code, reads the sense
current at ATEST with the pin forced at the anode less 1.5 V, and
binary-searches the code nearest 400 uA, keeping the nearer of the code
found and its neighbour. It then resets the register and writes the code
found with TEST = 0. The trim bench runs this procedure on the transistors,
with the corner's process and passives at the tester's 1.8 V, 27 C and
3.0 V anode, and measures the modulation current at the corner's own supply,
temperature and anode. The table gives its figures (trim bench, extracted
core).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_low_anode |
|---|---|---|---|---|---|
| Code found | 19 | 19 | 19 | 19 | 19 |
| Sense current at the code (uA) | 400.8 | 400.0 | 400.0 | 402.7 | 402.7 |
| Residual at the tester (%) | 0.19 | -0.01 | -0.01 | 0.69 | 0.69 |
| Modulation current, normal mode (mA) | 8.073 | 7.997 | 8.003 | 8.160 | 7.973 |
| Change from test mode (%) | 0.081 | 0.056 | 0.079 | 0.065 | 0.066 |

The DAC subtracts code times 5.5 uA from IREF. The model bench measures the
modulation current at code 0 and with each bit alone from transistor
operating points, and the curve below is the model's sum of those bit
weights. Each step is 1.05 to 1.59% of the current, the current spans 9.95
to 10.21 mA at code 0 and 6.69 to 6.81 mA at code 31, and the curve is
monotonic at every corner (model bench, operating points with the
extracted core).

![Modulation current against the trim code](trim.png)

The trim reads the sense replica, so a trimmed part carries the sense
ratio's mismatch. Over 30 mismatch samples the trimmed current lies from
7.617 to 8.246 mA at tt, and from 7.551 to 8.131 mA at ff, 85 C, 1.71 V,
res and cap low with a 2.85 V anode, the lowest point of the
specification's ranges (trim bench, extracted core).

### 6.1 Current at a fixed code

A part is trimmed once, at the tester's 1.8 V, 27 C and 3.0 V anode, and
then runs at its own supply, temperature and anode. The drift bench holds
the reset code and measures the modulation current at the tester's point
and at each corner's supply and temperature with the anode at 2.85, 3.0
and 3.15 V, on the corner's process (drift bench, extracted core). The
design budgets are ±2.5% from the tester's point and ±1.5% for the anode
alone.

| Figure | tt | ss_cold | ss_hot | ff_cold, ff_low_anode |
|---|---|---|---|---|
| At the tester's point (mA) | 8.168 | 8.159 | 8.159 | 8.190 |
| Anode 2.85 / 3.0 / 3.15 V (mA) | 8.091 / 8.168 / 8.243 | 8.092 / 8.168 / 8.241 | 8.099 / 8.161 / 8.221 | 8.068 / 8.163 / 8.256 |
| Largest departure from the tester's point (%) | -0.95 | +1.00 | +0.75 | -1.49 |
| Anode alone (%) | -0.95 | -0.92 | -0.77 | -1.17 |

The cathode moves node A through the switch's drain-induced barrier
lowering, which the 0.2 um switch and the divider's DC share of 0.10 keep
small. The replicas' off partners of twice the unit carry the off
switch's leakage, which grows when hot, into the bias and the trim, so
the current at ff, 85 C, 1.71 V with a 2.85 V anode departs only +1.01%
from the tester's point (drift bench at that crossing, design notes,
section 47).

### 6.2 Supply rejection

The supply bench holds the data high and steps VDD by 50 mV in 100 ps, then
back. Each figure is the larger of the two steps, as a share of the
modulation current before the step (supply bench, extracted core).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_low_anode | Budget |
|---|---|---|---|---|---|---|
| At once (%) | +18.2 | +19.5 | +16.2 | +19.3 | +19.3 | ±15 |
| 20 ns after the step (%) | +0.23 | +0.30 | +0.73 | +0.10 | +0.12 | ±2 |
| Settled (%) | +0.26 | +0.17 | +0.23 | +0.22 | +0.20 | ±1 |

The at-once figure misses its budget. The switch gates' high level follows
VDD through the predriver and the followers, so node A rises about 44 mV,
and the divider passes 0.37 of that to the tail gate before the mirror or
the feed-forward can act. VGT and the IREF pin are held against VDD, so the
current recovers within a few ns.

## 7. Eye and jitter

### 7.1 The model

The model (sortail/model.py) runs the laser current from block
characteristics that the model bench measures on the transistors at the
same corner, through the same kit models and netlists as every other bench.

| Part | Equation | Parameters and their run |
|---|---|---|
| Gate drive | v_G(t) = V_L + (V_H - V_L) (b_0 + sum of ± h(t - t_k)) | each gate's response h to one rising and one falling input edge, from a step run of the whole driver |
| Switches | i_P = f_P(v_GS) + g_D(v_GS) R (f_P + I_B - i_L), i_N = f_N(v_GN - v_A) | each switch's current against its gate-source voltage, from a quasi-static sweep of the input (ramped over ±0.45 V, 300 ns each way, the two directions averaged); the laser-side drain conductance g_D from a second sweep with the anode 0.1 V higher; above the table, the slope fitted over its top 2 mV |
| Drain charge | i_D = i_P - C_D dv_GS/dt | C_D from the laser-side drain's transadmittance at the crossing, node A and the cathode held |
| Node A | C_A dv_A/dt = i_P + i_N - I_T | C_A from node A's AC admittance at 5 to 20 GHz |
| Tail | I_T = I_T0 + g_m Δv_TG + (g_T - g_m k_DC) Δv_A, Δv_TG = k_AC Δv_A + (k_DC - k_AC) LP(Δv_A) | tail line g_T from the same sweep; k_DC, k_AC and the pole of LP fitted to TG over A from the AC run; g_m from an operating point with 10 uA forced into TG |
| Laser | tau_L di_L/dt = i_D + I_B - i_L | tau_L from a one-pole fit of the cathode's AC response (laser, pad and drains) |
| DAC | I_mod(code) = I_mod(0) - sum of set bits' weights | operating points at code 0 and each bit alone |

Random jitter is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The output current noise
is integrated from 1.5 MHz to 10 GHz in a .noise analysis at the balanced
input (sparse solver, with the poly resistors' thermal noise checked to be
present), and RJ is that noise over the slower edge's slope at the middle
level. Total jitter at a bit error ratio of 1e-12 is DJ + 2 x 7.034 RJ.

The fitted parameters at each corner are given below (model bench, from
transistor runs with the extracted core).

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_low_anode |
|---|---|---|---|---|---|
| Gate rise, 10 to 90% (ps) | 122.4 | 130.8 | 144.0 | 109.0 | 110.3 |
| Gate fall, 10 to 90% (ps) | 89.6 | 90.1 | 105.3 | 81.2 | 82.1 |
| Gate swing (mV) | 244 | 236 | 240 | 243 | 243 |
| Switch transconductance at the table's top (mS) | 71.1 | 71.3 | 70.0 | 70.6 | 72.4 |
| Drain conductance at the table's top (mS) | 1.76 | 1.54 | 1.53 | 2.18 | 2.27 |
| Drain charge capacitance (pF) | 0.305 | 0.304 | 0.297 | 0.314 | 0.317 |
| Tail current on its line (mA) | 8.10 | 7.97 | 8.28 | 8.08 | 8.00 |
| Tail conductance to node A, DC (mS) | 14.6 | 17.7 | 14.5 | 15.7 | 15.6 |
| Tail transconductance from its gate (mS) | 114 | 122 | 100 | 129 | 128 |
| Divider share at DC | 0.090 | 0.083 | 0.094 | 0.091 | 0.091 |
| Divider share at the crossover | 0.372 | 0.407 | 0.407 | 0.346 | 0.346 |
| Divider time constant (ns) | 1.58 | 1.62 | 1.82 | 1.35 | 1.35 |
| Node A capacitance (pF) | 2.14 | 2.44 | 2.44 | 1.90 | 1.90 |
| Cathode time constant (ps) | 19.3 | 19.6 | 19.6 | 19.1 | 19.2 |
| Output current noise (uA rms) | 29.34 | 31.53 | 24.72 | 32.87 | 32.28 |

### 7.2 Model against the transistors

The model bench also runs the transistors on the 32-bit pattern and
measures both with the same code, so the table compares the model with the
extracted core. Its transistor run holds TRIM and TEST by
sources rather than through the register, so its figures differ from the
corner bench's by up to 0.4 ps.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_low_anode |
|---|---|---|---|---|---|
| Rise, model (ps) | 67.3 | 73.6 | 84.7 | 59.1 | 59.7 |
| Rise, transistors (ps) | 65.0 | 69.6 | 84.1 | 55.3 | 56.8 |
| Rise error (%) | 3.6 | 5.7 | 0.6 | 6.8 | 5.1 |
| Fall, model (ps) | 96.4 | 94.2 | 109.9 | 89.4 | 90.8 |
| Fall, transistors (ps) | 98.7 | 97.1 | 113.7 | 89.3 | 90.0 |
| Overshoot, model (%) | 4.93 | 5.25 | 5.24 | 6.98 | 7.82 |
| Overshoot, transistors (%) | 5.63 | 4.76 | 4.77 | 5.23 | 4.73 |

The model's rise is 0.6 to 6.8% slow and its fall within 3.4% of the
transistors', and its overshoot is 0.7 points lower to 3.1 points higher
(model bench of the sign-off run). The drain's
share of the gate charge and the divider's two shares, each measured at
the corner, carry most of the edge shape that the DC tables miss (sortail
design notes, sections 34 and 39).

![Model and transistors on the 32-bit pattern](model_pattern.png)

### 7.3 Eye

The model bench runs 101 PRBS7 records of 137 bits side by side. The first
has no jitter and gives DJ. Each of the other 100 moves every edge by a
Gaussian offset of the RJ estimate, drawn from a fixed seed (7). `make eye
CORNER=name` runs the same bench at any corner and plots the eye. Every
figure of the table is the model's.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_low_anode |
|---|---|---|---|---|---|
| Deterministic jitter, pk-pk (ps) | 5.0 | 9.5 | 8.1 | 3.3 | 2.7 |
| Random jitter estimate, rms (ps) | 0.315 | 0.330 | 0.315 | 0.314 | 0.317 |
| Total jitter at 1e-12 (ps) | 9.4 | 14.2 | 12.6 | 7.7 | 7.1 |
| Eye width at 1e-12 (ps) | 390.6 | 385.8 | 387.4 | 392.3 | 392.9 |
| Eye width over the records (ps) | 393.3 | 388.7 | 390.2 | 395.0 | 395.6 |
| Eye height at the best phase (mA) | 8.144 | 8.053 | 8.077 | 8.232 | 8.003 |

The eye is open to within 2% of its full step at mid-bit. The falling
edges used to cross the middle level 17 to 29 ps ahead of the rising
ones. The offset input pair (section 1) now centres the crossing: on the
transistors at tt the PRBS7 deterministic jitter is 4.0 ps, with the
rising crossings 7.7 ps and the falling ones 4.4 ps after their bit
boundaries on average (typ bench, extracted core). The rest comes from the
divider's 1.5 ns settling, which carries each edge's dip into the next
bits, and from the offset's spread over the corners (sortail design
notes, sections 39 and 44).

![Model eye at tt](eye_tt.png)

## 8. Layout

The core (switch pair, 20 tail units with dummies, both replicas with their
off partners, dividers and speed-up capacitors) is drawn by `layout/core.py`,
a klayout.db script, as a 69.8 um x 145.8 um cell (10175 um2). The
replicas' off partners are four fingers each, twice the replica switch's
two. The switch's
fingers carry the replica switches at their centre. The 20 tail units and
both replica tail units sit in one row of two halves around a central
substrate tap, with the replica units beside the centre and a dummy at each
end of each half, so the replicas share the main array's centroid.
`signoff run signoff/core.toml` passes DRC (the kit's KLayout deck and
Magic's rules), LVS and extraction. The extracted core of the sign-off run
carries 469 fF on A, 182 fF on TG, 114 fF on OUT and 131 fF on OUTB
(every extracted capacitor on the net, couplings counted on both of their
nets).

![The drawn core](core_layout.png)

The test register is placed and routed by the kit's stock OpenROAD flow in
an 80 um x 80 um block with 2325 um2 of cells (49% of its core area, flow
bench of the sign-off run).

![The routed test register](register_layout.png)

## 9. Test register

### 9.1 Frame

The register takes a 16-bit frame on SDI, MSB first, sampled on rising SCK
while CSB is low, and applies it when CSB rises. A frame of any other
length, with a key other than 0xA5 or with a reserved bit set is ignored. A
reset inside a frame restarts the frame with the bits clocked after it.

| Bits | Field | Reset |
|---|---|---|
| 15:8 | key, 0xA5 | |
| 7 | TEST | 0 |
| 6:5 | reserved, 0 | |
| 4:0 | TRIM | 18 |

SDO returns {0xA5, TEST, 00, TRIM}, MSB first: bit 15 when CSB falls and
each later bit after an SCK falling edge. It is low outside a frame and
after the sixteenth bit.

### 9.2 Timing

The timing below is the one the flow is constrained to, with a 5% derate
on every cell and wire.

| Parameter | Value |
|---|---|
| SCK period, least | 4 ns |
| SDI valid | within 0.5 ns of each SCK falling edge, either side |
| CSB | falls half a period before the first SCK rise, rises half a period after the last SCK fall |
| SDO strobe | at the next SCK falling edge, 0.5 ns setup and hold |
| RST_N release | between frames, 0.5 to 1.5 ns after a CSB rise |

### 9.3 Verification

The self-checking bench runs the RTL beside a reference model of the frame
rules in Icarus: 271 directed frames (every length from 0 to 32 bits and
40, 47, 48, 49 and 64 bits, each wrong key bit, each reserved bit, every TRIM value with
TEST 0 and 1, resets at eight points inside a frame, back-to-back frames)
and 4000 random frames from a fixed seed. In the sign-off run's logic bench
it made 81,956 checks of TRIM,
TEST and SDO with no failure. The reset test, with RST_N low from time
zero, a reset after power-up and a reset inside a frame, checked the
outputs 1184 times for unknown values and found none. A planted fault, a
bit count that stops at 16 so that longer frames are applied, fails the
bench.

The stock flow on sky130hd gives the figures below (flow bench of the
sign-off run), each corner timed alone with its own Liberty file on the
routed design's parasitics.

| Figure | Slow (ss, 1.60 V, 100 C) | Fast (ff, 1.95 V, -40 C) |
|---|---|---|
| Worst setup slack (ns) | 0.161 | 1.322 |
| Worst hold slack (ns) | 0.568 | 0.206 |
| Detailed-route violations | 0 | |

## 10. Integration

The macro stores no trim. RST_N restores code 18 and TEST = 0, so the
transceiver must store each part's code and write it with TEST = 0 after
every reset, before the laser is used.

The IREF pin is held at PINREF by the mirror's pin amplifier and leaves
the transceiver's reference source at least 394 mV at code 18 (ss_cold,
sense bench, extracted core).

IBIAS must be present whenever VDD is. With VDD and IREF up and IBIAS
absent, the pin amplifier and the VGT buffer are unbiased, VGT floats up
toward node A, and the laser-side switch sinks 24 to 33 mA (DC operating
points, schematic, design review row M4). No clamp is in this release.

A part trimmed at the tester's 3.0 V anode keeps its current within the
drift of section 6.1 at the application's anode, so the tester need not
trim at the application's anode voltage.

The off side returns to VDD, so the macro's VDD current steps by the
modulation current at every bit. The transceiver must hold VDD at the pins
with its own decoupling. With package inductance and too little decoupling,
VDD rings with the data and the overshoot exceeds the specification's 8%.

## 11. Limitations

The items below are listed in signoff/pending or are stretch targets.

| Item | Figure | Target | Run |
|---|---|---|---|
| Current jump at once after a 50 mV, 100 ps supply step | 16.2 to 19.5% | 15% (design budget) | supply bench, extracted core |
| Switched tail's gain on the slower edge at equal overshoot | 4.16% (tt), 5.22% (ss_hot) | 10% (design target) | constant bench, schematic core |
| Switch-gate edges at ss_hot | 166.7 ps up, 105.3 ps down | 90 ps (design budget) | corner bench, extracted core |
| Fall at ss_hot | 114.3 ps | 100 ps (design budget) | corner bench, extracted core |
| PRBS7 deterministic jitter, model | 2.7 to 9.5 ps | 10 ps (design budget), 25 ps (stretch) | model bench, model |
| Core supply current at tt | 17.48 mA | 16 mA (design target), 17.5 mA (budget of this release) | typ bench, extracted core |
| ATEST mux on-resistance at the ss corners | 361 to 510 ohm | 250 ohm (design budget) | mux deck, schematic |
| Switch gates' high levels apart at ff, 85 C | 2.15 and 2.19 mV | 1 mV (design budget) | sense bench at two crossings, extracted core |
| Swing reference's resistor area | about 8,900 um2 | none yet | netlist |
| Laser-side current with IBIAS absent | about 30 mA at tt | none | DC operating point, schematic, design review |
| Laser current at power-up with every bias at once | about three times its settled value from a 1 us ramp (margins release), and more from a faster ramp | none yet | runs of the design review |

The lowest trimmed sample at ff, 85 C, 1.71 V meets the specification by
0.4% (section 4). The predriver, level shifter, mirror and mux are still
simulated from their schematics with estimated wire loads.

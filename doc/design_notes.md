# sortail design notes

Each entry is a failure met while building the circuit: what failed, its
cause and its fix. Figures name the run that gave them. "Device sweep" means
a one-off ngspice run of single devices on the kit's models, outside the
benches. Sections 1 to 13 come from the first circuit, 14 to 31 from the
work that closed the corners and drew the core and brought the model, and
32 to 41 from the work on a production part's margins (the cathode's pull,
the gate edges, supply rejection and the divider's share), and 42 onward
from the work on the whole operating range and the crossing (the flat
swing, the off partners, the offset pair), so a later section's sizes
replace an earlier one's. The mirror of section 36 replaces
the pin amplifier and 0.76 VDD reference of sections 10 and 19 to 21.

## 1. Headroom chain short of the planned budget

**Failed.** The plan put node A at 0.41 V or more at ss, 1.71 V, -20 C, from a
follower drop of at most 0.60 V and a switch drop of at most 0.70 V. A device
sweep of a body-tied nfet_01v8_lvt follower at 4 mA and an nfet_01v8_lvt switch
at 8 mA gave drops of 0.70 to 0.79 V and about 0.80 V, so A sat between 0.13
and 0.26 V depending on the widths tried.

**Cause.** The kit's nfet_01v8_lvt threshold at ss, -20 C is 0.647 V at
L = 0.15 um and still 0.590 V at 0.25 um (constant-current threshold, device
sweep). At the densities that keep the predriver's load small, each device
adds 0.1 to 0.2 V of overdrive on top of that.

**Fix.** The margin is taken from wide, low-density devices instead of the
plan's chain: followers of 600 um at L = 0.25 um, a switch of 400 um and tail
units of 50 um at L = 0.25 um, so that the tail's Vdsat falls to 0.097 V. The
first sizes (400, 300 and 40 um) gave a tail margin of 77.9 mV at ss_cold in
the trim bench, below the specification's 100 mV. With the wider devices it is
129 mV (trim bench, ss_cold, schematic), still short of the plan's 150 mV
design target. A stays near 0.23 V there rather than the planned 0.41 V. The
chain's levels at every corner are in the sense bench's output (README,
section 4).

## 2. A 15 ps ohmic divider needs about 10 mA

**Failed.** The plan asks for a divider time constant of at most 15 ps. The
tail gate of 20 units of 40 um by 0.25 um has about 1.0 pF of gate
capacitance (device sweep, Cgg at ss), so R_top in parallel with R_bot must
be about 14 ohm, and with k = 0.25 the two in series about 57 ohm. With VGT
some 0.3 to 0.9 V above A this draws 5 to 15 mA.

**Cause.** A tail sized for matching and a low Vdsat has a large gate.

**Fix.** Each divider unit is 10 kohm over 30 kohm (k = 0.25) of
sky130_fd_pr__res_high_po, with an 18.5 fF MIM capacitor across the 30 kohm
resistor. Together with the tail's own Cgd it matches the top resistor's time
constant, so the share of A that reaches the tail gate is about 0.25 at DC
and at the dip. The plan allows this speed-up capacitor where the ohmic
divider alone cannot place the dip, and the README says so.

## 3. Channel-length modulation of the reference

**Failed.** The reference transistor of the plan (one tail unit, drain at
about 1.4 V) carries 27% more current than a tail unit at the same gate
voltage with its drain at A: 506 uA against 400 uA at 1.4 V and 0.42 V
(device sweep, tt, 40 um by 0.25 um).

**Cause.** L = 0.25 um, which the headroom chain needs, has strong
channel-length modulation. The plan's 10% untrimmed budget cannot absorb it.

**Fix.** A switch unit on VH cascodes the reference so that its drain sits at
the replica's A level. Section 4 then turned this cascoded reference into the
bias replica.

## 4. Reference on the sense replica's tap

**Failed.** With the reference's gate on TGR, the modulation current at code
18 was 7.42 mA (corner bench, tt, schematic) against 8.02 mA intended, and it
moved when the mux moved the sense replica's drain between VDD and ATEST.

**Cause.** Two effects. The dividers' DC current flows through the tail but
not through the switch, so the switch carries the tail current less about 2%.
The sense replica's A node follows its own drain through the switch's DIBL,
so TGR, and with it the whole bias, depended on where the mux put SNS.

**Fix.** A bias replica (switch unit on VH, tail unit and divider unit) was
added to the core. IREF less the DAC current flows into its switch drain, and
the VGT buffer takes its gate from there. The mirror loop therefore holds the
bias replica's switch current, the divider current cancels, and the sense
replica no longer touches the bias. The modulation current at code 18 became
7.81 mA (corner bench, tt), and imod_ma and imod_test_ma now agree within
0.002% (trim bench, every corner).

## 5. The kit's p-well diode stops the transient

**Failed.** With sky130_fd_pr__model__parasitic__diode_pw2dn on the followers'
sources, every transient stopped at t = 0 with "Timestep too small". A lone
diode behind 100 ohm driven by a 0.5 V step failed the same way.

**Cause.** The kit's diode model, under ngspice 45. It also warns that IKR is
too small.

**Fix.** Each p-well to deep n-well junction is entered as a fixed capacitor
to VDD with the value that the same diode gives in an AC analysis at 0.6 to
1.2 V of reverse bias (225 fF for a 600 um follower). The junction's variation
with voltage is lost.

## 6. Overshoot with the planned predriver swing

**Failed.** With the predriver at 2.4 mA and 208 ohm (0.5 V swing), overshoot
was 20.8% at tt (corner bench, schematic). At 1.2 mA it was 11.5%, and a
bench variant with every divider's bottom end on VGT (constant tail) gave
8.9% at the same drive, so the switched tail added overshoot.

**Cause.** The followers' output is inductive, because the predriver's
resistance is far above their 1/gm, and the switch gates rang about 40 mV
above their level. Node A follows the gates, and the divider passes A's
overshoot on to the tail as readily as its dip.

**Fix.** An 87 ohm poly resistor between each follower and its switch gate
damps the ringing, and the predriver swing is 0.25 V (1.8 mA into 139 ohm).
Overshoot is now 6.6 to 6.8% at the slow corners (corner bench, ss_cold and
ss_hot). The damping costs edge time, and the fall at ss_hot is 139 ps against
150 ps, so the two limits are traded against each other here.

## 7. The register's RTL path lost its capitals

**Failed.** Benches run from a copy of the project in a folder with a capital
letter in its name left TRIM and TEST undriven. ngspice printed only
"mismatched XSPICE/co-simulator input counts: 4/0", and the trim search read
no sense current.

**Cause.** ngspice lowercases the d_cosim model's sim_args, so an absolute
path with capitals names a file that does not exist.

**Fix.** The decks give the compiled RTL by a relative path from their run
folder, and the trim bench copies it beside each of its decks. Every bench now
reads TRIM and TEST back from the buffer outputs and prints no figure unless
they hold the expected code.

## 8. Loop-gain formula divided by zero

**Failed.** The loop bench's Middlebrook formula, run on a known two-pole
loop (tests/cases/loop_known.cir), stopped with a division by zero.

**Cause.** An ideal gate draws no forward current, so the current-injection
ratio is infinite.

**Fix.** The formula is multiplied through by the forward current, which
leaves the voltage-injection ratio when the gate draws nothing. The known loop
now reads within 1 degree of its analytic phase margin.

## 9. Mirror loop phase margin

**Failed.** With 7.4 pF on the bias replica's drain, the phase margin was 66
to 69 degrees (loop bench, every corner), under the plan's 70-degree target.

**Cause.** The replica tap's pole (about 7.5 kohm with the tail unit's gate)
lies near 150 MHz, close to a 50 MHz unity-gain frequency.

**Fix.** The dominant-pole capacitor is 10 pF. The margin is 67 to 70
degrees with the final device sizes (loop bench, every corner), above the
specification's 60 degrees but still short of 70 at some corners.

## 10. No room for the reference source at ss, -20 C

**Failed.** The bias replica's drain (the IREF pin) sat at 1.676 V with a
1.71 V supply at ss_cold (sense bench, schematic), leaving 34 mV for the
transceiver's reference source. The bench's ideal current source hid this.

**Cause.** The 50 um VGT buffer ran at about 17 uA/um once it carried the
dividers' current, so its gate-source drop was 0.78 V.

**Fix.** The buffer is 200 um wide. The IREF pin now sits at 1.555 V there
(sense bench, ss_cold), 155 mV below VDD.

## 11. Speed-up capacitor too large

**Failed.** The 18.5 fF capacitor across each 30 kohm resistor passed 0.30
of A to the tail gate above 1 GHz, against 0.25 at DC (AC check of one
divider unit with a 50 um tail unit, tt).

**Cause.** The tail unit's own Cgd already couples A to its gate, so the
capacitor needed is smaller than R_top / R_bot times the gate capacitance.

**Fix.** 11.4 fF (2.35 um square), which gives 0.25 from DC to 3 GHz in the
same check.

## 12. Narrow DAC unit

**Failed.** The DAC's unit sink of 0.55 um x 0.5 um gave 4.98 uA instead of
5.5 uA (device sweep, tt), and a review run found 11.5% of mismatch sigma and
non-monotonic codes.

**Cause.** The narrow-width effect at 0.55 um, and the unit's small area.

**Fix.** Each unit is four 2.8 um x 0.5 um devices in series on VBN, which
gives 5.48 uA (device sweep, tt) at 22 times the area.

## 13. Mux resistance over its budget at the slow corners

**Failed.** The ATEST pfet of 20 um measures 247 ohm at 0.4 mA at tt, 361
ohm at ss, 85 C and 510 ohm at ss, -20 C (mux deck of tests/cases, ATEST at
vlaser - 1.5 V), against the plan's 250 ohm.

**Cause.** With SNS near 1.4 V and its body on VDD the pfet has little
overdrive, and less still at ss and cold.

**Fix.** None yet. An 80 um pfet gives 57 ohm at tt, but it lifts SNS by
0.08 V, and the replica's DIBL then moved the sense ratio from -2.1% to -3.6%
at tt (sense bench, tt), because the tester's vlaser - 1.5 V setting assumes a
0.1 V mux drop. The mux drop and the tester's ATEST level must be chosen
together when the corners are closed.

## 14. Sense ratio mismatch carried by the replica's own units

**Failed.** Over 30 mismatch samples at tt the sense ratio error spread from
-6.91 to 1.16%, with a sigma of 1.97% (sense bench, schematic, first
circuit). A trimmed part carries this error into its modulation current.

**Cause.** A sensitivity run found where the sigma comes from. Each
transistor of the core in turn got a 1 mV gate offset and each resistor a
1% change, and the ratio was taken from two DC operating points (data high
and low) at tt. Scaled by the kit's mismatch coefficients (5.456 mV um for
the nfet_01v8_lvt threshold, 2.06% um for res_high_po, both over the square
root of the area), the first circuit gave 2.11% in all. The sense replica's
tail unit carried 1.69%, its switch 0.85% (its threshold moves AR, and the
divider passes a quarter of that to TGR), its divider 0.70% (top) and 0.42%
(bottom). The main tail gave 0.37% and the main switch 0.19%. The bias
replica's units gave at most 0.04%, because they move the main tail and the
sense replica alike.

**Fix.** The tail units are 70 um x 0.35 um (twice the area at a W/L near
200, so Vdsat stays near 0.11 V) and the divider resistors 0.69 um wide (twice
the width and length). The same sensitivity run gives 1.55%: tail unit
1.21%, replica switch 0.83%, divider 0.35%. Over 30 samples at tt the ratio
error is -6.04 to 0.37% with a sigma of 1.49% (sense bench, schematic). Tail
units of 100 um x 0.5 um gave 1.26%, but the overshoot rose from 5.2 to 9.4%
at tt (corner bench, schematic), because their drains, Cgd and speed-up
capacitors add about 0.5 pF to node A, so the double area was kept.

The mean of -2.2% at tt is mostly the off switch, which carries 101 uA with
the data high and 51 uA with it low at a 0.25 V predriver swing (DC operating
point, tt). Together they take 1.9% from the modulation step while the sense
replica has no off partner (design review, row N4).

## 15. Device probes lost on the extracted core

**Failed.** The corner, typ and trim benches read currents and Vdsat of
named core devices (XT1, XM2, XMR), which an extracted netlist numbers anew.

**Cause.** Extraction renames every device, while labelled nets keep their
names.

**Fix.** The corner bench takes the tail dip from the tail gate TG (in mV),
the typ bench takes the off side's current from its 20 ohm return resistor
in the top level, and the trim bench finds a main tail unit in the netlist by
its terminals (drain A, gate TG, source VSS) before it asks for its Vdsat.
The typ bench no longer subtracts the sense replica's current, because only
the test-mode sense current is excluded from the supply row. It counts
0.4 mA more than before (12.52 mA at tt, typ bench, schematic).

## 16. Slow switch-gate edges (review finding F1)

**Failed.** The fall was 139.8 ps at ss_hot against 150 ps, with the switch
gates moving 183 ps up and 210 ps down (corner bench, schematic, first
circuit). A larger predriver swing did not help the fall.

**Cause.** Not the followers' sinks: probed at a falling edge at ss_hot, the
follower's current only dropped from 4.28 to 2.17 mA, and doubling the sinks
gave 130 ps with the modulation current down to 6.65 mA. The predriver's
139 ohm load on the gates of the 600 um followers made a pole of its own
(PDP edges of 134 ps down and 150 ps up), and the 87 ohm damping resistor
added 64 ps to the gates' fall, because the follower's gm halves as its
current drops.

**Fix.** The predriver runs 3.6 mA into 69 ohm (the same 0.25 V swing), the
followers are 320 um at 2 mA and the damping resistor is 37 ohm. The gates
now move in 123 ps up and 159 ps down at ss_hot, and the supply current fell.
Sinks driven from the opposite predriver output through a MIM capacitor were
tried on both follower sizes and made the fall no faster (106 to 115 ps
against 105.8 ps at ss_hot), so they were not kept. With the rest of this
release the worst edges are 64.0 ps up and 107.3 ps down, at ss_hot (corner
bench, schematic, `signoff sim`).

## 17. The switched tail's gain at equal overshoot (review finding F2)

**Failed.** The design target asks the switched tail to beat the constant
tail on the slower edge by 10% at equal overshoot, at tt and ss_hot. The
product, with a compensated divider of k = 0.25 and 3.6 mA of predriver
drive, gains 0.64% at tt and 1.35% at ss_hot (`make constant`, schematic,
this release).

**Cause.** The overshoot is mostly node A's capacitance, charged through the
on switch while A follows the rising gate after the crossing. The divider
dips the tail at the crossing itself, before that charge flows, so it cancels
only part of it. Larger shares move the balance, but they also swing the tail
near the triode edge at ss_cold, where A is lowest.

**Attempts.** Each was run on a scratch copy of the project with the constant
bench at tt and ss_hot, schematic.

| Attempt | Share above 1 GHz | Drive (mA) | Gain tt (%) | Gain ss_hot (%) | Overshoot tt / ss_hot (%) |
|---|---|---|---|---|---|
| 1. Compensated, k = 0.25 (3.6 um capacitor) | 0.25 | 3.6 / 4.5 | 1.4 / 1.8 | 1.5 / - | 3.5 / 6.1 at tt |
| 2. Over-compensated (5.0 and 6.2 um) | 0.38, 0.5 | 4.5 / 5.4 | 2.7 to 4.9 | 6.6 | 5.4 to 7.3 / 9.1 |
| 3. Strongly over-compensated (9, 12, 16 um) | 0.6 to 0.8 | 4.5 to 6.3 | 5.3 to 10.0 | 8.1 to 13.3 | 4.9 to 8.1 / 5.7 to 9.7 |

The best of attempt 3 inside the limits at tt and ss_hot is the 12 um
capacitor at 5.4 mA: 7.9% at tt and 10.6% at ss_hot, at 6.5 and 7.3%
overshoot. Its corner bench at ss_cold gave 11.9% overshoot at 4.5 mA and
13.5% at 5.4 mA, over the 8% limit, and the over-compensated divider's slow
settling pulled the modulation current 4% low there. The product therefore
keeps the compensated divider, and the budget stays unmet with 0.64% (tt)
and 1.35% (ss_hot) as its figure.

## 18. Sense replica without an off partner (review row N4)

**Failed.** The ratio error's mean over 30 samples was -2.2% at tt and the
corners spread from -3.4 to 1.2% (sense bench, schematic), because the main
off switch takes 105 uA of the tail with the data high (DC operating point,
tt) and the replica had no such share.

**Fix.** Each replica has an off partner, a switch unit with its gate on VL
and its drain on OUTB. VL comes from a low-level replica: a tenth of the
predriver's tail current in 9.2 times the outputs' load gives PL within 3 mV of the
outputs' low level at tt, ss_cold and ff_cold, and a follower equal to the
VH follower buffers it. A load of ten times the outputs' gave PL 20 mV low, because the
replica sink's drain sits 0.6 V above the tail's and carries 8% more. The
ratio error is now -1.63, 1.17, -1.51 and -2.41% at tt, ss_cold, ss_hot and
ff_cold (sense bench, schematic). The rest at tt is the laser-side switch's
own off current with the data low (about 0.6%), which the step loses and
the replica cannot see, and VH sitting 1.3 mV above the gates' high level.

## 19. IREF pin one follower drop above VGT (review finding F4)

**Failed.** The IREF pin sat 136 mV below VDD at ss_cold and code 0 (sense
bench, schematic), too little for the transceiver's pfet reference source.

**Cause.** The pin was the VGT buffer's gate, so it sat at VGT plus 0.6 to
0.66 V. Moving it also moves the bias replica's drain away from the main
switch's drain: a uniform shift of 0.15 V raised the untrimmed current at
ff_cold to 8.87 mA, and a native nfet buffer put the pin at 0.85 to 1.2 V and
the current at 9.65 mA (scratch decks, ideal shift and nfet_03v3_nvt).

**Fix.** A kit-resistor divider sets PINREF at 0.76 VDD, near the main
switch's drain, and an lvt pair with resistor loads compares the pin with it
and drives the VGT buffer's gate. A 36 pF MIM at the pin is the dominant
pole. The pin keeps at least 310 mV at every locked corner and every code
(DC operating points of codes 0 to 31) and 346 mV at code 18 at ss_cold
(sense bench, schematic). A high-gain version with an integrating output
settled too slowly for the trim bench's 40 ns, and a reference biased from
VBN moved 40 mV when the data started, so both were dropped. The slower loop
(22 to 38 MHz) costs 0.3 to 0.5 points of overshoot in the 28 ns corner
bench, which starts from code 0.

## 20. Mirror loop margin below its target

**Failed.** The loop's phase margin is 65.2 to 68.8 degrees at the locked
corners (loop bench, schematic), above the 60-degree limit but short of the
70-degree design target.

**Cause.** The tail units of 70 um x 0.35 um double the bias replica's gate
capacitance, so the pole at its tap TGB (about 8 kohm with that gate) moved
down toward the loop's crossover.

**Fix.** The lead zero of section 21, which brings the margin to 80 to
85 degrees.

## 21. Mirror loop margin at ff with res high

**Failed.** The loop's phase margin was 59.2 degrees at code 18 and 54.6
degrees at code 0 at ff, 1.89 V, -20 C with res and cap high, below the
60-degree limit (loop bench and a copy of it at other codes, crossing corner,
schematic, design review of the changed plan). At the locked corners it was
64.6 to 68.2 degrees.

**Cause.** High poly resistance moves the pair's load pole (BUFG, 2.7 kohm)
and the bias replica's divider pole down toward the 35 to 44 MHz crossover,
and the crossover rises with the replica current at low codes.

**Fix.** 45 ohm of poly in series with the 36 pF dominant-pole capacitor
puts a zero near 100 MHz. The margin is 81.7 degrees at that crossing, 79.8
at ff_cold and 85.0 at ss_hot (loop bench, code 18, schematic).

## 22. Crossing runs

Each block's shortest benches ran once at the crossings of the
specification's ranges that the locked corners do not pair (`make
crossings`, benches/crossings.toml, extracted core, one run each, no
mismatch). Corner bench for the predriver, level shifter and core, sense
bench for the replicas and the mux, loop bench for the mirror, trim bench
for the trimmed current.

| Crossing | Rise / fall (ps) | Overshoot (%) | Ratio error (%) | Phase margin (deg) | Trimmed current (mA) | Tail margin (mV) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, -20 C, res and cap low, 2.85 V | 60.3 / 90.0 | 3.47 | 0.44 | 82.1 | 7.725 | 127.3 |
| ff, 1.89 V, -20 C, res and cap high, 3.15 V | 52.0 / 87.5 | 5.21 | -1.40 | 80.8 | 8.207 | 483.1 |
| ff, 1.71 V, 85 C, res and cap low, 2.85 V | 83.5 / 107.3 | 1.43 | -4.48 | 83.6 | **7.387** | 331.0 |
| ff, 1.89 V, 85 C, res and cap low, 3.15 V | 82.8 / 109.2 | 1.74 | -5.56 | 85.9 | 7.964 | 502.8 |
| ss, 1.71 V, -20 C, res and cap high, 3.15 V | 52.5 / 94.8 | 7.40 | -0.63 | 83.6 | 8.181 | 135.9 |
| ff, 1.89 V, -20 C, res and cap low, 2.85 V | 61.5 / 79.3 | 3.10 | -0.24 | 79.9 | **7.329** | 466.9 |

Every bench decided every bit right. Two trimmed currents miss the
specification's 7.52 mA, both at ff with a 2.85 V anode. The trim search runs
with a 3.0 V anode, and 0.15 V less on the cathode moves node A through the
switch's DIBL, and the tail with it, while the bias replica's drain stays at
0.76 VDD (design review rows N3 and G1). No fix is in this release: a longer
switch costs the ss_cold headroom, a smaller share weakens the technique
further, and a reference that follows the cathode's on-level would carry the
data pattern into the bias. Both cases are listed in signoff/pending. The
ratio errors at ff, 85 C (-4.5 and -5.6%) come from the laser-side switch's
leak with the data low at the narrower 215 mV swing (design review row G4);
they stay inside 8%.

## 23. The planted fault's runs could not load the register

**Failed.** In CI the planted predriver fault gave no overshoot at any
corner: ngspice could not open ../../../../../../build/rtl/sortail_ctrl.vvp,
and the d_cosim register had no inputs.

**Cause.** signoff plants a fault in a copy of the project elsewhere and
writes its runs three levels deeper under the original build folder, so the
fixed relative path from the run folder to the compiled RTL no longer
reached it.

**Fix.** Each deck gives the RTL as $ROOT/build/rtl/sortail_ctrl.vvp in its
own d_cosim model card. signoff substitutes $ROOT in the deck and links the
file into the run folder under a lowercase name, which also spares the path
ngspice's lowercasing (section 7). A copy of the project under a folder with
capitals in its name ran the corner bench with the register driving TRIM and
TEST.

## 24. Design targets left short

Two targets that the corner and mismatch work set are missed by a little.
Each figure names its run.

**Overshoot at most 6.5% at every corner.** The worst is ss_cold, 7.05% on
the schematic and 7.07% with the extracted core (corner bench; `.ci/run`),
against the specification's 8%. Three attempts, each a scratch copy of the
project run with the corner bench before the pin amplifier was merged:

| Attempt | Overshoot ss_cold (%) | Cost |
|---|---|---|
| Predriver tail 3.2 mA instead of 3.6 mA | 5.43 | fall 109.1 ps at ss_hot, ratio error -3.7% at tt (sense bench) |
| Predriver tail 3.4 mA | 6.20 | fall 108.0 ps at ss_hot, ratio error -2.9% at tt (sense bench) |
| Gate damping 50 ohm instead of 37 ohm | 5.19 | fall 112.5 ps at ss_hot |

Each traded the overshoot for the fall at ss_hot, which the extraction
lengthens further (114.0 ps with the extracted core, `.ci/run`), or for the
off switch's share of the sense ratio. The product keeps 3.6 mA and 37 ohm.

**Mean of the sense ratio's 30 samples within ±1%.** The mean is -1.22% with
a sigma of 1.64% (sense bench, 30 samples at tt, extracted core, `.ci/run`).
The larger tail units (section 14) left the mean where it was, the off
partners (section 18) moved it from about -2.2 to -1.2%, and a smaller
predriver swing moved it the wrong way (-3.7% at tt at 3.2 mA, above). The
rest is the laser-side switch's leak with the data low. The trimmed current's
30 samples lie from 7.632 to 8.217 mA, mean 7.913 mA, inside the ±5% target
and the specification's ±6% (trim bench, `.ci/run`).

## 25. Wiring capacitance across the divider

**Found.** The extraction puts 76 fF between A and TG, 3.8 fF for each main
unit, and 3.5 fF between each replica's A and tap (build/signoff/sortail/
netlists/core.spice of the last `.ci/run`). It sits across the speed-up
capacitor, so the divider passes 0.263 of A to the tail gate above 1 GHz
instead of 0.250 (AC check of one unit at tt with 3.8 fF added).

**Kept.** The main and replica units carry nearly the same coupling, so the
ratio is not touched, and a 5% larger dip only deepens the tail's share of
the crossover. The speed-up capacitor was not shrunk to compensate, because
the edge and overshoot rows were judged with the drawing as it is.

## 26. The laser current was read at the wrong branch

**Failed.** The laser model's current probe sat in series with the 20 ohm
resistor and the 0.53 pF junction capacitance together, so every bench read
the laser's terminal current, while the specification's laser current is the
current in the 20 ohm alone. The model's first AC fit of the cathode gave a
6 ps pole for the probe's current, far below 20 ohm times the 0.53 pF that
the laser alone carries, which showed the fault.

**Fix.** The probe is now in series with the resistor only. Settled levels
are unchanged, so the trim and sense figures keep their values. The edges
now include the laser's own pole: at tt the rise went from 62.5 to 67.0 ps,
the fall from 98.1 to 102.2 ps and the overshoot from 3.86 to 3.59%; at
ss_hot the fall went from 114.0 to 117.6 ps; at ss_cold the overshoot went
from 7.07 to 6.62% (corner bench, extracted core, single runs with the
probe moved). The figures of section 24 were taken with the old probe.

## 27. The model's rise runs about 10% slow

**Seen.** The model's rise is 8.7 to 11.3% longer than the transistors' at
every locked corner (model bench, extracted core), inside the specification's
15% but with little margin. The gates, node A and the cathode pole each
match the transistors closely in the step run at tt. What differs is the
laser-side switch's current: the transistors' channel current, worked out
from the cathode's current and capacitance, rises 10 to 90% in 59 ps, while
the DC table driven by the transistors' own gate and node A waveforms gives
65 ps. The table holds each point at its DC drain voltage and body bias,
and the transistors' current leads it at the foot of the edge.

**Tried.** Two corrections were added to a copy of the model and dropped,
because neither moved the rise by more than 1.2 ps at tt: the switch's DIBL
(node A rises 0.047 V per volt of cathode, from a DC sweep of the anode) and
the switch's gate-to-drain feedthrough (120 fF from the devices' overlap
capacitance). The model keeps the quasi-static table.

## 28. Choosing the model's planted fault

**Failed.** The first slip planted for the model bench was a follower sink
drawn 20 um wide instead of 200 um (0.2 mA). The transistors' fall then took
longer than one bit, so the bench stopped on an edge it could not measure,
and a crash is no catch.

**Fix.** The planted slip is a sink of 40 um (0.4 mA, sized at 50 uA/um).
The model's rise then reaches 268 ps at tt and 298 ps at ss_hot against the
150 ps of the project's own row model_edge, and still agrees with the
transistors within 2.3% (model bench with the patch applied to a copy). A
sink drawn at L = 2 um (about 0.5 mA) gave 128 and 140 ps, short of the row.

## 29. SDO strobe at 4 ns

**Failed.** In the first flow run, with the tester strobing SDO on the SCK
rising edge, the slow corner's setup slack at SDO was -1.67 ns. SDO changes
after an SCK falling edge, and the tree, the flop's clock-to-output and the
pin's buffer take about 3.2 ns at the slow corner, more than the 2 ns half
period.

**Fix.** The tester strobes each bit at the next SCK falling edge, a whole
period after it changes, as the port table and the RTL comment now state.
The RTL is unchanged. A first constraint on RST_N against the SCK fall made
its release a race at the falling-edge flops and drew a 3.7 ns repair
chain. RST_N is released between frames, so it is now timed against the CSB
rise.

## 30. Register behaviour the testbench pinned down

A reset inside a frame clears the bit count, so the bits clocked after RST_N
is released start a new frame: a 20-bit frame with a reset after its fourth
bit applies its last 16 bits if they form a good frame. The reference model
of the self-checking bench follows that rule. In Icarus, a reset flop sees
only a falling edge, so the reset test drives RST_N low at time zero rather
than declaring it low, and the bench compares the outputs bit by bit because
Icarus 13's `$isunknown` reported a known concatenation as unknown once.
`/usr/bin/vvp` is Icarus 12 and refuses Icarus 13's files, so a PATH that
finds it first makes the logic bench fail with vvp's own message.

## 31. Deterministic jitter is duty-cycle distortion

**Seen.** The model's PRBS7 deterministic jitter is 17.2 to 27.3 ps (model
bench), above the 25 ps stretch target at ss_cold and ss_hot. In the
jitter-free record at tt the falling edges cross the middle level 21.5 ps
earlier than the rising ones, and each group spreads by less than 0.03 ps,
so intersymbol interference is negligible and the figure is the two edges'
different delays.

**Studied, not applied.** Raising both levels of the laser-side gate in a
copy of the model's tt parameters moves the two groups together by 0.39 ps
per mV (21.5 ps at 0 mV, 13.7 ps at 20 mV), because the laser-side switch
then turns on earlier and off later. The same offset raises the modulation
current by 1.2% per 10 mV through node A and the tail line, and it would
move the switch gates away from VH and VL, on which the replicas are
biased, so the sense ratio would shift with it. Cancelling the 21.5 ps
would take about 55 mV. The stretch target is left unmet in this release.

## 32. The modulation current followed the cathode (review finding H1)

**Failed.** Trimmed at the tester's 3.0 V anode and run with a 2.85 V anode,
ff, 1.89 V, -20 C gave 7.33 mA, below the specification's 7.52 mA (trim
bench, ff_low_anode, extracted core). At the reset code the current moved
-5.1% from 3.0 to 2.85 V at ff_cold and -3.0% at tt, and -5.8% in all from
the tester's point to ff_cold (drift bench, extracted core, 0.15 um switch).

**Cause.** The on switch's drain-induced barrier lowering. With its gate at
the corner's high level and 8.4 mA in it, a 0.15 um switch moves node A
27 mV for 0.3 V of drain at ff, -20 C and 13 mV at ss, -20 C (device sweep).
The divider passes a quarter of that to the tail gate, about 4.5% of
current for 10 mV of A. The bias replica's drain is held at 0.76 VDD, so
it sees the supply instead of the cathode, and the same effect then
follows VDD.

**Fix.** Every switch device is 0.2 um long: the main pair 520 um (40
fingers of 13 um, W/L near the old 400 um at 0.15 um) and the four replica
switch units 26 um. The same sweep gives 9.2 mV at ff, -20 C and 6.4 mV at
ss, -20 C, and node A at ss, -20 C stays within 1 mV of the 0.15 um
switch's level. The trimmed current at ff_low_anode is 7.76 mA (trim
bench, extracted core, before the gate drive was changed). The drift bench
gives the figures below (extracted core, with the first circuit's gate
drive).

| Corner | Tester point (mA) | 2.85 / 3.0 / 3.15 V (mA) | From the tester (%) | Anode alone (%) |
|---|---|---|---|---|
| tt | 7.977 | 7.875 / 7.977 / 8.076 | -1.28 | -1.28 |
| ss_cold | 8.008 | 7.984 / 8.080 / 8.174 | 2.08 | -1.18 |
| ss_hot | 8.008 | 7.878 / 7.958 / 8.034 | -1.61 | -0.99 |
| ff_cold, ff_low_anode | 7.957 | 7.863 / 7.997 / 8.128 | 2.15 | -1.68 |

The whole drift is inside its ±2.5% budget, and the anode alone misses its
±1.5% budget at ff only. Three switch lengths were run with the same gate
drive (drift bench at ff_cold, corner bench at ss_hot, extracted core).

| Attempt | Anode alone, ff_cold (%) | From the tester, ff_cold (%) | Fall at ss_hot (ps) |
|---|---|---|---|
| 0.15 um, 400 um (before) | -5.12 | -5.81 | 117.6 |
| 1. 0.2 um, 520 um | -1.68 | 2.15 | 147.4 |
| 2. 0.22 um, 572 um | -1.35 | 1.91 | 161.9 |
| 3. 0.25 um, 667 um | -1.27 | 1.86 | 189.0 |

The 0.22 and 0.25 um switches meet the anode budget, but each step in
length costs the fall far more than it gains, because the followers drive
the larger gate. The anode effect also shrinks more slowly than the
switch's sweep, so part of it is not node A's drain-induced shift. The
product keeps 0.2 um, and the anode budget stands unmet at ff with -1.68%.

## 33. The switch-gate fall was slewed by the follower sinks (review findings H2, H3)

**Failed.** With the 0.2 um switch the gates fell in 209 ps and rose in
156 ps at ss_hot, and the laser current fell in 147.4 ps against the
specification's 150 ps (corner bench, extracted core). The model's PRBS7
jitter was 32.8 ps there (model bench).

**Cause.** Two things, found in turn. A core-alone run at tt (ideal gate
ramps from 0.898 to 1.145 V, VGT, VH and VL held, run outside the project)
showed what the fall waits on. With 60 ps ramps the extracted core rises
in 33.5 ps and falls in 77.7 ps, and with 20 ps ramps in 31.5 and 50.9 ps.
Node A gives up about 70 fC before its 58 mV dip and takes it back after,
but only about 9 fC of that is node A's own capacitance. The rest is the
switches' gate-source charge, about 0.85 pF of gate a side, so the fall
follows the gate edges once they are fast. Probed at a falling edge at
ss_hot, the follower's current fell to 0.32 mA while its 2 mA sink stayed
constant, so the sink slewed the gate. The capacitor-driven sinks of
section 16 were no faster because the followers there never came near
cut-off (4.28 to 2.17 mA).

**Fix.** A 4 mA tail is steered onto the follower that must fall, by an lvt
pair (40 um) whose gates come from small edge followers (40 um, 0.4 mA) on
the predriver outputs, so the pair switches ahead of the main followers and
no loop closes around them. The fixed sinks are 1.5 mA. The predriver runs
4.5 mA into 40 ohm, and the gate damping is 20 ohm. Every device is copied
at a tenth into the VH and VL replicas, whose levels stay within 0.2 to
3.1 mV of the gates' own (tt, ss_cold and ff_cold). The table gives the
corner bench before and after (extracted core).

| Corner | Rise / fall (ps), before | Rise / fall (ps), after | Overshoot (%), after | Gate rise / fall (ps), after |
|---|---|---|---|---|
| tt | 84.4 / 129.3 | 61.6 / 99.2 | 4.78 | 107.4 / 95.7 |
| ss_cold | 74.9 / 121.2 | 59.1 / 99.0 | 5.57 | 111.9 / 97.9 |
| ss_hot | 94.7 / 147.4 | 72.9 / 115.5 | 5.24 | 125.7 / 116.7 |
| ff_cold | 77.9 / 114.1 | 56.6 / 87.5 | 3.34 | 95.9 / 82.2 |
| ff_low_anode | 79.4 / 111.6 | 57.4 / 86.8 | 3.43 | 97.4 / 84.0 |

The typical supply current rose to 16.03 mA (typ bench), against the
16 mA design target and the specification's 18 mA.

**Attempts at the budgets left short.** The gate edges (90 ps at ss_hot),
the fall (100 ps at ss_hot) and the jitter (20 ps) were each run three
ways. Attempts 1 and 2 ran as scratch copies of the corner deck without
the sign-off's ngspice settings (section 35), so they compare only with
each other.

| Attempt | Gate rise / fall at ss_hot (ps) | Laser fall at ss_hot (ps) | Cost |
|---|---|---|---|
| 1. Sinks steered by the opposite follower's output, 37 ohm | 158 / 154 | | |
| 2. Edge-follower drive, 50 ohm predriver, 10 ohm damping | 108 / 104 | | overshoot 8.5% |
| 3. The product at 10 ohm damping (corner bench) | 109.1 / 104.5 | 110.5 | overshoot 6.87% at ss_hot, 7.34% at ss_cold |
| The product at 15 ohm damping | | 112.9 | overshoot 6.77% at ss_low_core_high_anode, model rise 16.1% off at ff_cold (before section 34) |

Less damping rings the gates into the overshoot budget before it brings
the gate edges to 90 ps, so 20 ohm is kept. Best figures: gate edges
109.1 / 104.5 ps and fall 110.5 ps (attempt 3); the product's are in the
table above.

## 34. The model ran slow on the rise and fast on the fall

**Failed.** With the faster gates the model's rise was 14.5 to 14.9%
longer than the transistors' at ss_cold, ff_cold and ff_low_anode, against
the specification's 15%, and its fall 13% shorter (model bench). At 15 ohm
of gate damping it crossed 15%.

**Cause.** The drain's share of the switch's channel charge. The switch
table holds each point at DC, so it carries no current for the charge that
the drain gives up as the switch turns on and takes back as it turns off.
Driven by the transistors' own gate and node A waveforms, the table still
gave 64.1 ps against the transistors' 56.8 ps (ff_cold). A least-squares
fit of the drain current that the cathode pole implies, less the table,
against the time derivatives of the nodes left 0.27 pF times d(vgs)/dt
(93% of the variance explained), so the foot of the rise is held back by
that charge and the upper part catches up, and the fall keeps a tail.

**Fix.** The model bench measures the laser-side drain's transadmittance
at the crossing with node A and the cathode held by 1 F at AC (0.30 pF at
ff_cold, 0.29 pF at ss_cold), and the model subtracts that capacitance
times d(vgs)/dt from the drain current. A second switch sweep with the
anode 0.1 V higher gives the drain conductance (3.0 mS at ff_cold), and
the model adds the current that it gains while the cathode lags its
settled level. The conductance alone moved the rise error by 0.6 points.
The rise error is now 4.7% at ff_cold and 3.9% at ss_cold, and the fall
agrees within 1% there (model bench, extracted core). The follower fault
still makes the model's rise 234.8 ps at tt (model bench on a patched
copy).

## 35. Scratch decks need the sign-off's ngspice settings

**Failed.** A copy of the corner deck run without the `.spiceinit` that
`signoff sim` writes gave 5.70% overshoot at tt where the sign-off run gave
6.45% (extracted core). The predriver's figures differed and the core's
did not.

**Cause.** The `.spiceinit` sets `ngbehavior=hsa`, which changes how the
kit's models are read.

**Fix.** Scratch runs copy that `.spiceinit` beside the deck.

## 36. A supply step moved the current by a third (review findings H5, P5)

**Failed.** A 50 mV step of VDD in 100 ps with the laser on moved the
modulation current 31.6% at once at tt and 35.7% at ss_cold, and 9 to 10%
was still left 20 ns later (supply bench, extracted core, first circuit's
mirror).

**Cause.** Three couplings, found in turn. The pin amplifier's loads
returned BUFG to VDD, and the VGT buffer followed BUFG within about 1 ns,
so VGT jumped with the supply. PINREF was 0.76 VDD behind an 18 ns RC, so
it crept 37.5 mV after each step, and the pin had to follow it by charging
the 36 pF at the pin. And the switch gates' high level follows VDD through
the predriver loads and the followers, so node A rises about 44 mV per
50 mV, and the divider passes a quarter of that to the tail at once.

**Fix.** PINREF is an nfet Vgs multiplier fed from a cascoded,
weak-inversion copy of IBIAS (0.3 to 1.4 mV per 50 mV of VDD), filtered
from VBN by 40 k and a 30 um MIM. The pin amplifier's pair folds into
cascoded lvt pfet sources and an nfet mirror, and BUFG returns through
2.8 k to the mirror node, so BUFG and VGT are referenced to VSS. A native
nfet_03v3_nvt buffer (Vgs 0.14 to 0.26 V) lets BUFG sit low enough for the
fold at ss, -20 C, where the lvt buffer needed BUFG at 1.50 V from a
1.71 V supply. A 3.6 k resistor from VDD into the mirror node and a 10 um
MIM from VDD onto the mirror's output gate lower VGT by about a third of
node A's rise, which cancels part of A's share at the tail gate. The IREF
pin now moves 3.1 to 3.4 mV and the current 0.01 to 0.06% for 50 mV of VDD
(DC sweeps, four corners). The fold and feed-forward cost about 1 mA of
supply current.

Failures met on the way, each mended as stated:

| Failure | Cause | Fix |
|---|---|---|
| With PINREF fixed, the pair nearly cut off one side at ff_cold: -19.9% at 20 ns, -5.3% settled | the pair's 2 k tail at ff, where BUFG had to sit 0.65 V below VDD | 1.75 k tail |
| With BUFG loaded to VSS, a 1% bias change moved BUFG 17 mV, and VBN's 2 mV kick at the step left a 1 to 3% wander | the fold's level set by its bias current | an nfet mirror at the fold's bottom, so the output is the pair's difference |
| PINREF moved 2.7 to 5.5 mV per 50 mV, and the settled shift was +1.15% at ss_hot | drain coefficients of its feed devices | a cascoded weak-inversion feed |
| Cascode gates on the mirror node made PINREF part of the loop's state | a shared bias | a native cascode on the filtered VBN for PINREF's feed, the Vgs multiplier's node for the fold |
| A code change kicked VBN by 12 mV and left -1.3% at 35 ns | 0.2 pF of filter | 1.8 pF (30 um MIM), -0.28% |
| A 12 um and a 16 um feed-forward capacitor undershot by 8% and 30% at 2 ns | too strong a kick | 10 um, 3.6% |
| The single 135 um dominant-pole MIM broke the kit's 40 um rule | one unit | 12 units of 39 um |

The supply bench then gives the table below (extracted core).

| Corner | At once, up / back (%) | After 20 ns (%) | Settled (%) |
|---|---|---|---|
| tt | +14.69 / -13.70 | +0.16 | +0.25 |
| ss_cold | +17.28 / -15.78 | +0.11 | +0.17 |
| ss_hot | +14.14 / -13.15 | +0.14 | +0.24 |
| ff_cold | +15.30 / -14.18 | +0.13 | +0.26 |
| ff_low_anode | +15.39 / -14.26 | +0.08 | +0.21 |

**Budget left short.** The at-once figure misses its ±15% at ss_cold and at
ff. Three attempts, in scratch copies:

| Attempt | At once, ss_cold (%) | At once, ff_cold (%) | Cost |
|---|---|---|---|
| 1. VGT held ideally at -0.3 of the VDD step from the step on (the floor for this block) | 16.42 / -15.04 | 14.10 | not a circuit |
| 2. Native buffer cascoded with its gate on PINREF | 17.14 | 15.08 | loads PINREF, costs headroom |
| 3. A stronger kick (16 um, 1.6 k) | | | undershoot of -30% at 2 ns at tt and ff_cold |

The floor is node A: the speed-up capacitors pass A's share to the tail
gate at once, while VGT reaches it only through the divider's 1.5 ns.
With the predriver and level shifter on an unstepped supply, the same
mirror gives 3.31% at ss_cold and 2.51% at ff_cold (scratch), so the budget
needs a VSS-referenced rail for the switch-gate drive, a change to two
blocks that is not made here. Best figure: 16.2% at ss_cold (supply bench
with the gate drive of section 33).

## 37. The current at a fixed code drifts past its budget at ff

**Failed.** From the tester's point to ff_cold the reset code's current
rises 3.0%, against a ±2.5% budget: 8.015 mA at the tester's point, 8.128
mA at 1.89 V and -20 C with a 3.0 V anode and 8.257 mA with 3.15 V (drift
bench, extracted core, the product as merged). Before the mirror of section
36 it was 2.15%.

**Cause.** Three parts. The anode alone gives -1.65% / +1.6% (section 32).
The laser-side switch's leakage with the data low falls from 27 C to
-20 C: at a 3.0 V anode the low level falls from 2.156 to 2.076 mA while
the high level rises only from 10.171 to 10.203 mA, so the step grows 1.0%
through the low level alone, which the sense replica cannot see (review
row G4; levels of the drift bench's runs at ff_cold). And the old
0.76 VDD pin had taken about 0.6% off at ff, through the bias replica's
drain, which the supply rejection of section 36 removed on purpose.

**Attempts.** The first pass of section 36 (fixed PINREF, resistor loads)
gave 3.26%, the folded amplifier with a 0.2 pF filter 2.84% and with the
final filter 2.72%, each at ff_cold on the gate drive before section 33
(drift bench). With that gate drive the product gives 3.02%. The trimmed
current at ff_cold is 8.06 mA and at ff_low_anode 7.80 mA (trim bench),
inside the specification's 7.52 to 8.48 mA, so the budget is left unmet
with 3.02% as its figure.

## 38. The switched tail's gain with the fast gates (review findings F2, H4)

**Failed.** With the gate drive of section 33 and the compensated divider
of share 0.25, the switched tail beat the constant tail on the slower edge
by 1.43% at tt and 2.12% at ss_hot at equal overshoot, against the 10%
design target (constant bench, schematic core).

**Cause.** The fall is the slower edge, and its last part is set by the
cathode rather than by the tail. In the constant bench's switched run at
tt with the internal nodes saved, the switch current fell 10 to 90% in
74.7 ps and the laser current in 94.7 ps, whose 10% point lagged the
switch's by 36 ps while the cathode recharged through the laser's 20 ohm
and 0.53 pF. The tail's dip shortens only the switch's own turn-off, so the
gain follows the share of A that reaches the tail gate at the crossover and
levels off as that share grows. The DC share instead sets how much of node
A's drain-induced shift from the cathode reaches the tail (section 32).

**Fix.** Each divider unit, main and replica alike, is 4.28 k over 38.5 k
(DC share 0.10) with a 5.5 um MIM square across the bottom resistor, which
passes 0.36 of A above 1 GHz (0.37 with the drawing's coupling). The
capacitor is larger than the compensated one, so the tail gate settles
from the one share to the other in about 1.3 to 1.5 ns (model bench's fit
of TG against A). The gain is 2.94% at tt and 3.41% at ss_hot (constant
bench), and the anode alone moves the current -1.24% at ff_cold (drift
bench), inside its 1.5% budget. The core grows to 67.13 x 145.84 um. The
attempts are below, each on a scratch copy at 4.5 mA of predriver drive
unless noted (constant bench, schematic; drift bench at ff_cold, extracted
core, before the mirror of section 36).

| Attempt | DC share | Capacitor (um) | Share above 1 GHz | Gain tt / ss_hot (%) | Anode alone, ff_cold (%) |
|---|---|---|---|---|---|
| Before | 0.25 | 3.6 | 0.25 | 1.43 / 2.12 | -1.69 |
| Over-compensated | 0.25 | 5.5, 8.0, 11.0 | 0.37, 0.52, 0.65 | 3.15, 4.22 / 4.97, 5.28 | -2.02 (8.0 um) |
| Compensated, larger share | 0.33, 0.40 | 4.8, 6.0 | 0.33, 0.41 | 2.63, 3.40 | |
| Drive at the 0.52 share | 0.25 | 8.0 | 0.52 | 4.51 (4.0 mA), 3.98 (5.0 mA) | |
| Smaller DC share | 0.20, 0.15 | 8.0, 6.5 | 0.52, 0.43 | 4.22 / 4.99, 3.63 | -1.89, -1.62 |
| Share 0.10, 8.0 um | 0.10 | 8.0 | 0.51 | 4.28 / 5.03 | -1.58 |
| Share 0.10, 5.5 um (product) | 0.10 | 5.5 | 0.36 | 2.94 / 3.41 | -1.35 |

The 8.0 um capacitor at a share of 0.25 also took the current's drift from
the tester to 2.52% at ff_cold. Every candidate met the corner, trim and
sense rows. The 10% target stays unmet.

**Costs.** The larger share at the crossover passes more of node A's rise
at a supply step to the tail at once: the supply bench's at-once figure
went from 14.7 to 18.0% at tt and from 16.2 to 27.0% at ss_cold with the
feed-forward of section 36. Its kick capacitor was then cut from 10 to
8 um, which gave 19.6% at ss_cold and changed tt and ff by under 0.2
points (supply bench, scratch copies with 0, 6, 8, 10, 12, 14 and 16 um).
The divider's slow settling also adds pattern dependence, which the model's
PRBS7 jitter shows (section 39).

## 39. The model's tail took only the DC share

**Failed.** With the divider of section 38 the model's rise ran 12.5% fast
at ff_low_anode (model bench), because its tail line came from the DC
sweep and so carried the 0.10 DC share, while the tail sees 0.36 of node A
at the crossover. A first repair scaled the DC line by the ratio of the
shares and ran 20.7% slow at ss_cold (sign-off run), because at ss_cold,
where node A sits only about 0.12 V above the tail's Vdsat, half of the
DC line is the tail's own drain conductance, which no divider scales.

**Fix.** The model bench writes TG over A from node A's AC run and fits a
DC share, a share at the crossover and one pole between them (0.081,
0.420 and 1.62 ns at ss_cold; 0.092, 0.374 and 1.55 ns at tt). A DC
operating point with 10 uA forced into TG gives the tail's transconductance
from its gate (113 mS at ss_cold, 110 mS at tt), and the rest of the DC
line is taken as the drain's. The model's tail then follows its gate
through the fitted divider and its drain directly. The rise error is 2.9
to 7.9% at the five corners (model bench, extracted core). The PRBS7
deterministic jitter is 17.0 to 28.2 ps, up from 14.4 to 24.2 ps with the
compensated divider, because the tail gate's 1.5 ns settling carries each
edge's dip into the next bits.

## 40. Crossing runs of the margins work

Each block's shortest benches ran once more at the crossings of the
specification's ranges that the locked corners do not pair (the benches of
`make crossings`, benches/crossings.toml, extracted core, one run each, no
mismatch, on the design as it now stands). The table replaces section 22's.

| Crossing | Rise / fall (ps) | Overshoot (%) | Ratio error (%) | Phase margin (deg) | Trimmed current (mA) | Tail margin (mV) | Drift, all / anode (%) |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -20 C, res and cap low, 2.85 V | 70.3 / 97.3 | 2.45 | -0.90 | 79.2 | 7.858 | 129.9 | +1.79 / -0.87 |
| ff, 1.89 V, -20 C, res and cap high, 3.15 V | 53.7 / 89.6 | 5.96 | +0.31 | 79.9 | 8.105 | 407.7 | +1.53 / -1.30 |
| ff, 1.71 V, 85 C, res and cap low, 2.85 V | 81.1 / 108.5 | 2.22 | -4.38 | 83.4 | **7.527** | 261.5 | **-3.24** / -0.96 |
| ff, 1.89 V, 85 C, res and cap low, 3.15 V | 77.7 / 106.8 | 2.65 | -4.13 | 83.2 | 7.713 | 426.8 | **-2.89** / -1.08 |
| ss, 1.71 V, -20 C, res and cap high, 3.15 V | 62.0 / 98.3 | 5.14 | +0.60 | 80.1 | 8.112 | 141.2 | +1.56 / -0.94 |
| ff, 1.89 V, -20 C, res and cap low, 2.85 V | 62.7 / 88.1 | 3.39 | -1.10 | 77.8 | 7.754 | 394.8 | +2.19 / -1.24 |

Every bench decided every bit right, and the overshoot is at most 5.96%,
inside the 6.5% budget at every anode level (review finding H6). The
cathode's pull is mended: the crossing that gave 7.33 mA now gives
7.754 mA (the locked corner ff_low_anode).

**Failed.** At ff, 85 C the trimmed current sits at the specification's
edge: 7.527 mA at 1.71 V with a 2.85 V anode, and 10 of 20 mismatch samples
fall below 7.52 mA, down to 7.378 mA (trim bench at ff_low_anode with
`--at temp=85 --at vdd=1.71`, 20 samples, extracted core). A review run on
the schematic before the divider's change had found 2 of 20 (review row
M1).

**Cause.** The laser-side switch leaks with the data low. At ff and 85 C
the gates swing little and the subthreshold slope is shallow, so the low
level rises and the step shrinks, which the sense replica cannot see: the
ratio error is -4.4% there and the fixed code drifts -3.2% from the
tester's point (review rows G4 and M1).

**Attempt.** Predriver loads of 46 ohm instead of 40 ohm (15% more swing)
gave 7.752 mA at that crossing and a -2.7% ratio error, but 8.31%
overshoot at ff, 1.89 V, -20 C with res and cap high and 6.09% at ss_cold
(corner bench, scratch copy), over the specification's 8%. The swing
follows the poly's corner, so it cannot grow at ff, 85 C alone. The case is
listed in signoff/pending and not mended in this release.

## 41. Deterministic jitter left over its budget

The model's PRBS7 deterministic jitter has a 20 ps design budget at every
corner and a 25 ps stretch row. Three states of the design were run with
the model bench, each at the corners named.

| Attempt | tt (ps) | ss_cold (ps) | ss_hot (ps) |
|---|---|---|---|
| 1. Steered-sink gate drive, 20 ohm damping, compensated divider | 19.6 | 23.4 | 24.8 |
| 2. The same at 15 ohm damping | | 21.3 | 22.6 |
| 3. The product: 20 ohm, divider of section 38 | 22.3 | 27.0 | 28.2 |

Faster gates cut the edges' delay difference (section 31), but the
divider's 1.5 ns settling adds pattern dependence, and 15 ohm of damping
broke the overshoot budget at a crossing (section 33). The budget stays
unmet, with 21.3 ps at ss_cold and 22.6 ps at ss_hot as the best figures
(attempt 2) and 17.0 to 28.2 ps in the product.

## 42. The trimmed current at ff, 85 C, 1.71 V (review findings K1, S5)

**Failed.** Trimmed at the tester's point and run at ff, 85 C, 1.71 V, res
and cap low with a 2.85 V anode, the nominal part gave 7.527 mA and 10 of
20 mismatch samples fell below 7.52 mA, down to 7.378 mA (trim bench,
extracted core, section 40).

**Cause.** Two effects, each worth about half. The laser-side switch leaked
271 uA into the laser's low level there, against 77 uA at tt (corner
bench, the laser's settled low level less its 2 mA bias), because the
gates' swing was smallest there (202 mV against 231 mV at tt, section 43).
And the replicas subtracted the off switch's leakage only once, while the
laser's step loses it twice: from the tail while the data is high (M2 off
takes part of it) and in the laser's low level while the data is low (M1
off still sinks from the laser). The sense ratio error was -4.45% there
and -0.93% at tt (sense bench, schematic).

**Fix.** The off partners of the sense and the bias replica (XMRO, XMBO)
are 52 um, twice the switch unit, and drawn again in the core (four
fingers of 13 um each, layout/core.py). Alone, this moved the ratio error
at that point from -4.45% to -1.24% and at tt from -0.93% to +0.05%, the
current at the reset code there from 7.73 to 8.01 mA (sense bench,
schematic), and the drift of the current at the reset code from the
tester's point from -3.24% to -2.25% (drift bench, extracted core). With
the flat swing of section 43 as well, the leakage there fell to 160 uA and
the trimmed current rose to 7.870 mA (trim bench, extracted core, one
run), and with the offset pair of section 44 to 8.035 mA. In the sign-off
run of `.ci/run` the locked row's 30 samples there lie from 7.551 to
8.131 mA, and the 30 samples at tt from 7.617 to 8.246 mA. Sample 16 is
the lowest in both, 5.6 to 6.0% below the nominal part, so its own sense
replica mismatch sets it, and it meets the limit by 0.4%. The samples at
ff, 85 C sit 1.3% below the nominal part on average, against 0.8% at tt,
because the leakage grows faster than linearly with a smaller swing or a
lower threshold.

## 43. The switch gates' swing followed the poly corner (review finding S2)

**Failed.** The gates' settled swing was 231 mV at tt, 255 mV at ss_cold,
268 mV at ss_hot, 199 mV at ff_cold and 202 mV at ff, 85 C, 1.71 V, res
low (corner bench, extracted core).

**Cause.** The predriver's tail copied IBIAS, a constant current, into
generic_po loads, whose sheet resistance moves +15.4% and -12.7% with the
corner and about 0.09% per kelvin. The followers' steered sinks add 43 to
48 mV that hardly moves (scratch DC runs).

**Fix.** A current-mode bandgap in the predriver block: one substrate pnp
against eight, each branch carrying VBE / R1 plus dVBE / R0 over
generic_po, a pfet_01v8_lvt mirror at L = 2 and a native input pair. It
gives 108 uA to a new diode line VBR, from which the predriver's tail
(4.86 mA at tt) and PL's tail are copied in the same 5 um fingers at
L = 1. Tail current times load is then a flat voltage. The gates' swing is
227 to 241 mV over the five corners and six crossings, -3.7% to +2.1% of
tt (corner bench, extracted core, before the offset pair of section 44),
and the reference costs about 0.23 mA. Its loop has 86.5 to 89.0 deg of
phase margin and it starts within 0.78 to 0.93 us of a supply that rises
in 1 us (swing bench, five corners and six crossings). Failures met on the
way, each mended as stated:

- The tail copied 1.025 to 1.104 times the reference over the corners with
  eight fingers of 56 um against a diode of 5 um fingers (device sweep at
  equal Vds), so the tail, PL's tail and the diode share one finger
  width. At L = 0.5 the swing still spread 6.2% because the tail's drain
  moves 0.57 to 0.91 V with supply and process, so L = 1 (5.2%, scratch
  DC runs).
- At 1 um wide, R1 moved 2% against the 9 um loads at ss and ff, because
  poly width follows the process (device sweep), so R1 and R0 are 3 um
  wide. They hold about 9,000 um2 of poly.
- An amplifier tail on VBN left up to 1.8 mV between the branch nodes,
  which R1 / R0 multiplies into the reference. The tail is now one finger
  of the reference's own diode, and the offset is within 0.2 mV (scratch
  DC runs).
- 42 ohm loads with the same swing gave 5.08% of overshoot at tt against
  4.55% at 40 ohm (corner bench), so the loads stay at 40 ohm and the tail
  grew to 4.86 mA. The typical supply current rose from 17.04 to 17.35 mA
  (typ bench).
- With the start-up device disabled the first swing bench printed a
  start-up time of 0.99 us around a final current of 0.12 pA, so the
  bench now fails unless the transient's final current matches the
  settled operating point within 1%.
- A review's mismatch runs (30 seeds, schematic DC at tt) found the
  native pair, 10 um x 0.8 um, leaving the two branch nodes a sigma of
  4.1 mV apart, and the gates' swing a sigma of 3.7%. At four times the
  area (40 um) the same seeds give 2.0 mV, a reference current sigma of
  2.2% and a predriver swing sigma of 2.7%.
- A 20 dB floor on the loop's gain at 10 Hz stopped the bench at ff, 85 C,
  1.71 V, where the loop's gain is 19.8 dB (the native pair's gain is
  about 14). The floor is 10 dB, with a check that the feedback is
  negative at 10 Hz.

The flat swing costs margin at ss_hot, where the swing fell from 268 to
232 mV and the laser-side leakage rose from 80 to 170 uA. The off partners
of section 42 carry that leakage into the trim.

## 44. The laser current's fall crossed ahead of its rise (review findings K4, S1)

**Failed.** Every falling edge of the laser current crossed the middle
level 17 to 29 ps ahead of every rising edge, and each kind of edge spread
by less than 1.5 ps. The typ bench's PRBS7 deterministic jitter was
23.5 ps at tt, 22.7 ps of it this offset, and on the 32-bit pattern the
falls led by 23.0 ps at tt, 29.1 ps at ss_hot and 17.6 ps at ff_cold (typ
and corner benches, extracted core).

**Cause.** The switch gates crossed at the same delay for both edges
(62.6 ps after the data boundary at ss_hot, corner bench), so the offset
arises in the core's response to the gates' crossing.

**Fix.** The predriver's input pair switches with DINP about 0.1 V below
DINN (98 mV at tt, 82 mV at ss_hot, 122 mV at ff_cold, DC sweep of the
predriver). Against the source's 60 ps edges this advances the rise and
delays the fall. XMINP is an lvt device of 420 um and XMINN a regular one
of 560 um. With the data low, DINP sits only 0.3 V below the switching
point, so XMINP leaks and lowers GN's high level, and the two high levels
must stay within 1 mV. The attempts below ran on a scratch copy of the typ
bench at tt with the first predriver tail. The high-level difference is
from a DC sweep, except in the last two rows, which are from the sense
bench.

| Pair (XMINP / XMINN) | Offset at tt (mV) | dj_ps at tt (ps) | High-level difference at ss_hot (mV) |
|---|---|---|---|
| 1. Regular, 240 / 120 um | 57 | 14.1 | 1.29 |
| 2. Regular, 720 / 240 um | 72 | 13.8 | 0.60 |
| 3. Regular, 1200 / 240 um | 101 | 10.0 | 1.03 |
| 4. lvt / regular, 480 / 480 um | 114 | 1.9 | 1.11 |
| 5. lvt / regular, 360 / 480 um | 99 | 5.0 | 0.91 |
| 6. lvt / regular, 420 / 560 um (product) | 98 | 4.7 | 0.82 |

An offset set by a width ratio shrinks as the devices grow, while the
threshold difference of an lvt and a regular device does not. In attempt
3 the large XMINP also slowed DINP's own rise, so the input crossing moved
5.2 ps the wrong way.

**Failed again.** With the swing reference of section 43 the settled high
levels stood 1.0 to 1.6 mV apart at the five corners, GP's above GN's
(sense bench, extracted core). The offset pair leaves the predriver's two
low levels about 7 mV apart, so the steered pair's off device leaks less
with the data high than with the data low, and GP's follower carries less
current in its high state.

**Fix.** GP's fixed sink XSP is 154 um against XSN's 150 um. The high
levels are then -0.34 to +0.41 mV apart at the five corners (sense bench,
extracted core).

**Cost.** On rising edges the gates now cross about 15 mV lower, so node A
dips deeper, and the overshoot rose by about 1 point at every corner. The
switch-gate rise slowed by about 35 ps, because GN's rise waits on XMINP's
turn-off and the larger pair loads PDP and PDN, while the laser's own
edges barely moved. Each input now presents the gate of a 420 or 560 um
device to the data source. Node A still sits about 4 mV lower with the
data high than with the data low, from the two switches' different drain
levels (sense bench, a_one_v and a_zero_v), as it did before.

## 45. The follower fault on a short bench (review finding K5)

**Failed.** The follower sink fault (sinks five times too narrow) failed
only the model's own edge row, so the sign-off ran the model bench again
at every corner for it (947 s of a 49-minute CI run). Aimed at the laser
rise row of the corner bench instead, it gave 234.8 ps at tt, 211.4 ps at
ff_cold and 226.5 ps at ff_low_anode against 150 ps, but at ss_cold and
ss_hot the gates' edges did not span 10 to 90% within their bits and the
bench printed no figure, which the fault check reports as an error, not a
catch.

**Fix.** The fault is caught by the row sense_ratio. The fixed sinks also
set the gates' high level (1.248 V at tt on the patched copy against
1.141 V), while the replica VH keeps its own sink, so the ratio error is
+15.0 to +16.5% at the five corners against ±8% (sense bench, extracted
core). The fault check ran five sense runs in 334 s.

**Failed again.** In the second sign-off run of this work the fault
check could not judge the row: at ss_cold and one other corner the
patched copy's sense bench ended with the register out of test mode, so
2 of 5 runs gave no value and the row was an error, not a catch. A sense
crossing run had ended the same way (section 47). The sense bench reaches
test mode through the d_cosim register, and the model bench holds TRIM and
TEST by sources, so the fault is aimed at model_edge again, at the cost
of the model bench's CPU time. The register's missed frame is not
explained.

**Fix, second.** With the register in Verilator (section 49), the fault is
aimed at sense_ratio again. In the fault stage of
`signoff run signoff/sortail.toml --only faults` the patched copy's sense
bench took the test-mode frame at all five corners and gave a ratio error
of +16.6 to +17.2% against ±8%. That run was stopped before its verdict,
because it went on to rerun the clean trim bench's 65 runs one at a time.

## 46. Nets of the margins work without wire loads (review finding K6)

**Failed.** EP, EN, KS and the replica edge nodes in the level shifter, and
BUFG, OA, FA, FB, MBG and the PINREF chain in the mirror carried no
estimated wire load, unlike the older nets of those blocks.

**Fix.** Each has a load from an estimated length at 0.1 fF/um (met1
0.5 um wide over field), 1 to 8 fF. The edges moved by under 1 ps, the
mirror loop's phase margin by under 0.3 deg, and the supply step's figure
after 20 ns from 0.11 to 0.21% at tt (corner, loop and supply benches,
extracted core).

## 47. Crossing runs of this work

Each block's shortest benches ran once more at the crossings of the
specification's ranges that the locked corners do not pair (the benches
of `make crossings`, benches/crossings.toml, extracted core, one run each,
no mismatch). The corner, sense, loop and swing benches ran before the
swing reference's amplifier pair was enlarged (section 43), which moved
the nominal swing at tt from 241.2 to 240.8 mV. The table replaces
section 40's.

| Crossing | Gate swing (mV) | Rise / fall (ps) | Overshoot (%) | Ratio error (%) | High levels apart (mV) | Mirror / reference margin (deg) | Reference start-up (us) | Trimmed current (mA) | Tail margin (mV) | Drift, all / anode (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -20 C, res and cap low, 2.85 V | 232.3 | 65.4 / 94.3 | 4.54 | +0.96 | -0.41 | 78.8 / 88.5 | 0.92 | 8.007 | 133.6 | -0.89 / -0.85 |
| ff, 1.89 V, -20 C, res and cap high, 3.15 V | 240.1 | 59.9 / 92.2 | 6.10 | +0.64 | +0.52 | 79.6 / 86.5 | 0.78 | 8.148 | 405.4 | -1.59 / -1.28 |
| ff, 1.71 V, 85 C, res and cap low, 2.85 V | 238.3 | 72.9 / 108.7 | 4.99 | +0.66 | **+2.15** | 83.3 / 89.0 | 0.87 | 8.035 | 263.1 | +1.01 / -0.92 |
| ff, 1.89 V, 85 C, res and cap low, 3.15 V | 241.2 | 70.4 / 106.8 | 5.47 | +0.48 | **+2.19** | 83.1 / 88.0 | 0.80 | 8.204 | 428.7 | +1.29 / -1.01 |
| ss, 1.71 V, -20 C, res and cap high, 3.15 V | 232.9 | 68.6 / 97.2 | 5.61 | +0.86 | -0.32 | 80.0 / 87.9 | 0.89 | 8.144 | 138.9 | +1.00 / -0.92 |
| ff, 1.89 V, -20 C, res and cap low, 2.85 V | 239.4 | 57.0 / 90.2 | 4.81 | +0.33 | +0.39 | 77.3 / 86.8 | 0.80 | 7.973 | 397.9 | -1.49 / -1.17 |

Every bench decided every bit right. The gates' swing is -3.5% to +0.2% of
tt, the overshoot at most 6.10% against the 6.5% budget, the drift inside
±2.5% and the anode alone inside ±1.5%, and the tail margin at least
133.6 mV at the slow, cold crossings. The trimmed current at ff, 85 C,
1.71 V, 2.85 V is 8.035 mA, 0.43% above 8 mA (the locked corners' own runs
are in the datasheet). Its 30 mismatch samples, run outside CI with the
lock's seeds while the reference's pair was being enlarged (samples 16 to
30 on the final pair), gave 7.550 to 8.129 mA, the lowest at sample 16,
with a mean of 7.92 mA (trim bench, extracted core).

**Failed.** The two gates' settled high levels stand 2.15 and 2.19 mV apart
at ff, 85 C, against the 1 mV budget that the locked corners meet, because
the offset pair's lvt device leaks 54 uA there with the data low (review
row S6). Not mended. A smaller offset gives up part of the centred
crossing, and the overshoot there is at most 5.47%. Listed.

**Failed.** In one pass of these runs, with six sense runs at once on a
fully loaded machine, the sense bench ended twice without the register in
test mode (ss, 1.71 V, -20 C, res low and ff, 1.89 V, -20 C, 2.85 V): the
register never took the test-mode frame and TEST stayed low. The bench
failed as it should. The same decks, run again two at a time, took the
frame and gave the figures above. The cause was not found.

## 48. The model bench ran out of time in a whole sign-off

**Failed.** The first `.ci/run` of this work on a clean clone ended in
SIGNOFF FAIL after 61 minutes: the model bench had not finished after its
20 minutes at four of the five corners, so model_rise, model_edge and
dj_stretch had no value. Alone, the bench takes about 7 minutes a corner.

**Cause.** The locked row at ff, 85 C, 1.71 V added 30 trim samples to the
30 at tt, and the sign-off runs the five model benches beside them on the
same 8 cores.

**Fix.** The model bench's time-out is 45 minutes. The run's other figures
did not depend on it, and the datasheet quotes them from that first run.

With the offset pair, the swing reference and GP's wider sink in place,
the model's PRBS7 deterministic jitter is 5.0 ps at tt, 9.5 ps at
ss_cold, 8.2 ps at ss_hot, 3.3 ps at ff_cold and 2.7 ps at ff_low_anode,
inside its 10 ps budget at every corner, and the transistors' is 4.0 ps
at tt (model and typ benches of the sign-off runs, extracted core).

## 49. The register missed its test-mode frame under load

**Failed.** Four sense runs on a loaded machine ended with the register out
of test mode, two in the crossing runs (section 47) and two in the fault
check (section 45). TEST never rose. The same decks, run again unchanged,
took the frame (TEST rose at 82.6 ns).

**Cause.** Not shown. The register ran in Icarus through ngspice's ivlng
shim, which runs VVP in a second thread and hands control between it and
ngspice with pthread mutexes and condition variables. An ngspice process
of the sense bench runs two threads with Icarus and one with Verilator, so
that handoff is the only part of a run that thread scheduling can reach,
and it is the suspect. The failure was not reproduced. Eight copies of the
sense deck at tt, run at once with four busy loops on two cores, all took
the frame with Icarus as well as with Verilator.

**Fix.** Every d_cosim use of the register runs in Verilator, whose shim
evaluates the model in ngspice's own thread when an input changes. `make
rtl` builds build/rtl/sortail_ctrl_cosim.so with ngspice's vlnggen from
the RTL and a wrapper, rtl/sortail_ctrl_cosim.v, that packs the lines into
one input and one output vector, because vlnggen orders the ports by its
own rule. Icarus still runs the logic bench.

ngspice lowercased a whole d_cosim model card that held a vector parameter
such as sim_args, and kept the capitals of a card without one (scratch
decks). signoff links into the run folder only the sim_args of an ivlng
card. The card therefore names ./sortail_ctrl_cosim.so, each deck links the
library into its run folder from its .control section, and the command
benches copy it there. A copy of the project under a folder with capitals
ran the sense bench with the register in test mode.

Verilator starts every flop at zero. At its first evaluation CSB, high from
time zero, counts as a rising edge and toggles frame_tag, and a RST_N that
is low from time zero gives no falling edge. The first RST_N fall, which
every bench sends, resets every flop, so the register behaves as before
from then on. Note that the shim deletes its VerilatedContext when its
set-up returns while the model keeps a reference to it. This register's
generated code reads the context only in debug builds.

The two co-simulations are compared below at tt (extracted core).

| Run | Icarus | Verilator |
|---|---|---|
| Sense bench, TEST rise, ratio error, untrimmed current | 82.57 ns, +0.756%, 8.188 mA | the same, waveform identical |
| Corner bench, rise / fall, overshoot | 65.4 / 98.9 ps, 5.99% | the same, waveform identical |
| Trim bench, code, trimmed current | 19, 8.073 mA | 19, 8.073 mA |
| Sense deck, 8 at once beside 4 busy loops on 2 cores | 8 took the frame, identical | 8 took the frame, identical |
| Sense deck run time, both co-simulations side by side | 80 s | 74 s |

## 50. The whole sign-off took an hour

**Failed.** Two whole `.ci/run`s of this work took 61 minutes on 8 cores,
and a third, on another machine of the project's kind, 88 minutes, against
the 45 minutes set for a sign-off. In the first, the runs of each bench
added up to 231 minutes for the 65 trim runs, 61 for the five model runs,
46 for the 35 sense runs and 16 for the five drift runs, of about 400 in
all.

**Cause.** Three benches spent their time where no figure needed it.

- The model bench's two input sweeps took 7 to 14 minutes each. On this
  circuit a DC sweep's point does not converge from the point before it,
  so each of the 161 points fell back to gmin stepping (2 to 5 s a point).
  A sweep of a source connected to nothing does the same. Run alone with
  its ports held, the mirror block shows it, and it converges once the
  bias cascode XBSC no longer takes its gate from the pin reference's
  divider (ZG), or with XBSC at L = 0.6 um. The whole driver still falls
  back with that link broken, so the cause was not pinned down further
  and the circuit is unchanged. (Scratch decks made from the model bench's
  sweep deck of the first sign-off run at tt, extracted core.)
- The trim and drift benches' pattern runs (110 ns each) held a 25 ps
  step ceiling through the frames and the 40 ns gap, where nothing moves.
- The sense bench held the same 25 ps ceiling over its 148 ns.

**Fix.**

- The model's sweeps ramp the input from -0.45 to +0.45 V and back, 300 ns
  each way, and the two directions are averaged on the 5 mV grid, which
  cancels their lag. The input's positive side then peaks 25 mV above
  VDD, on the input pair's gates only. Against the first sign-off run's DC
  sweeps at tt (extracted core, ramp decks run by hand) the laser current
  differs by at most 2.1 uA and the drain-conductance difference between
  the two anode levels by 74 nA. Each sweep takes about 20 s. The lag was
  measured at tt only. Over the five corners, with the fitted top slope
  below, the model's rise error moved by 0.05 to 0.39 points and its
  overshoot by 0 to -0.60 points (-0.55 and -0.60 at the ss corners),
  against the second sign-off run (datasheet, section 7).
- The switch table's top slope was taken from its last two points, which
  lie microvolts apart at the top, so a microvolt of error moved it by
  half. It is now fitted over the table's top 2 mV of gate voltage: 58.5
  mS from the DC sweep and 57.9 mS from the ramp, against 71.1 mS from the
  DC sweep's last two points (the same tables). The model bench at tt,
  run alone with `signoff sim` on the extracted core, then took 65 s
  (947 s in the sign-off), with rise error 3.6% (3.2% before) and
  overshoot 4.93% (5.16% before) against the transistors' 5.63%.
- The trim and drift pattern runs use a 100 ps step ceiling. With one
  pattern repeat the trimmed current at tt came out 8.0626 mA at both 25
  and 100 ps. With the two repeats kept and 100 ps it is 8.0734 mA, as
  before, and the normal-mode run takes 3677 points instead of 6280 (trim
  bench at tt, extracted core).
- One repeat of the 32-bit pattern in place of two was tried as well and
  dropped: the current came out 0.13% lower, because the first run of
  five ones after the 40 ns idle sits 20 uA below the later ones (10.115
  against 10.132 mA, normal-mode waveform of the same trim run).
- The sense bench uses a 100 ps step ceiling. At tt every figure matched
  the second sign-off run's to five digits, in 42 s (extracted core).

The `.ci/run` on a clean clone of this work with these changes and the
register in Verilator (section 49) took 34 minutes on 8 cores. Its runs
added up to 158 minutes for trim, 25 for sense, 12 for model and 7 for
drift, of 231 in all, and every figure other than the model's matched the
earlier runs to four digits. Each trim run now spends about 60% of its
time in the five search runs, whose transients follow the frames' edges.
A last clean-clone run of the release's documents took 30 minutes, with
the same figures.

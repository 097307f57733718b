==========================
sortail design review
==========================

1. Findings
===========

The plan was reviewed before design work, and again after the first circuit
changed it. Each row gives the failing case, its severity, the fix (or the
reason for none) and the run that covers it. Rows R1 to R11 come from the
first review of the plan, rows C1 to C4 from a second reading of the plan,
rows N1 to N8 from the review of the changed plan (a bias replica in the
core, a compensated divider and the sizes of the first circuit), and rows F1
to F6 from the review of the first circuit's netlists, benches and
waveforms. Rows G1 to G6 come from the review of the plan as changed by the
corner and mismatch work (off partners on VL, the IREF pin amplifier, the
new tail and level-shifter sizes), made by reading the specification and the
changed plan and by runs of copies of the netlists on the schematic at the
locked corners and at crossings of the specification's ranges. Rows H1 to
H6 come from the review of the release, which read its netlists and
configurations, ran CI again in a clean clone, and ran benches outside the
project on the extracted core (an anode sweep at a fixed code, supply
steps, longer patterns, the core alone driven by ideal gate ramps). Rows
P1, P4 and P5 come from a reading of the plan for the margins work, once,
before it was built. Rows M1 to M6 come from the review of the design as
the margins work changed it (the longer switch, the steered-sink gate
drive, the folded pin amplifier with its native buffer, PINREF and the
feed-forward), made by reading the specification and the changed plan and
by runs of copies of the netlists on the schematic at corners and
crossings, before the divider's share was changed. Rows K1 to K6 come
from the review of the margins release, which ran CI again in a clean
clone and ran the whole driver outside the project's benches on the
extracted core (longer patterns, power-up, a missing bias, a heavier
laser). Rows S1 to S5 come from a reading of the plan's repair of those
rows, once, before it was built, by a reviewer given the specification,
the plan and the netlists. Rows S6 onward come from the review of the
changed plan as built (the flat-swing reference, the off partners at
twice the unit, the offset input pair), made by reading the
specification and the changed plan and by runs of copies of the netlists. The second
and third were made by reading the specification and the plan and by short
simulations of sub-circuits built from the plan, not of the project's
netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - At ss, 1.71 V, -20 C the lvt threshold, body effect and cold leave
       node A at 0 to 0.2 V, below the 0.35 V a 0.25 V Vdsat and 100 mV of
       margin need.
     - blocks
     - Followers in isolated p-wells with the body on the source, wide
       low-density followers, switch and tail units (600, 400 and 50 um).
       A reaches only about 0.23 V, so the tail's Vdsat was brought to
       0.10 V (design notes, section 1).
     - sense bench DC levels at every corner; tail_headroom (trim, ss_cold)
   * - R2
     - The dividers' DC current loads the 0.4 mA mirror line and the
       modulation current collapses to about 4 mA.
     - blocks
     - A source follower from the bias replica's drain drives VGT and
       supplies every divider.
     - loop bench at every corner; imod_trimmed
   * - R3
     - The divider passes A's DC level, so the current follows VDD,
       process and temperature beyond the trim's reach.
     - blocks
     - The bias replica carries the same divider term as the tail, so it
       cancels in the ratio.
     - untrimmed and imod_trimmed rows over corners
   * - R4
     - With SNS floating in normal mode the replica's divider draws more
       current, so a part trimmed in test mode delivers 7.3 to 7.5 mA.
     - misses a row
     - The mux steers SNS to VDD in normal mode, make-before-break, and
       the sense replica no longer takes part in the bias (row C1).
     - trim bench imod_ma against imod_test_ma
   * - R5
     - Tail unit and replica mismatch give a 36% chance that one of 30
       samples leaves the 8% ratio window.
     - likely misses a row
     - Not closed in the first circuit. The tail units are 50 um by
       0.25 um and each replica is one unit.
     - sense_ratio_mismatch (30 samples); listed until the core is drawn
   * - R6
     - A 40 ps divider pole puts the tail dip after the crossover.
     - margin risk
     - A speed-up capacitor across each bottom resistor, because the
       ohmic divider alone would need about 10 mA (design notes,
       section 2). Dip depth and delay are printed.
     - corner bench dip_pct and dip_delay_ps
   * - R7
     - The trim range is off centre and a plain binary search stops a
       step short.
     - misses a row
     - IREF 500 uA, 5.5 uA steps, reset code 18, and a search that keeps
       the nearer of the code found and its neighbour.
     - trim bench code and residual_pct; tests/test_trim.py
   * - R8
     - A fixed 1.40 V on ATEST puts the replica drain away from the main
       switch's drain.
     - margin risk
     - ATEST is forced at vlaser - 1.5 V.
     - sense and trim benches
   * - R9
     - The headroom row judged at the reset code reads high where the
       untrimmed current is low.
     - false pass
     - tail_headroom is taken after trim in normal mode.
     - tail_headroom (trim, ss_cold)
   * - R10
     - The locked corners miss some worst cases (ff with res high, ff at
       85 C at both supplies, a 1.71 V core with a 3.15 V anode).
     - coverage
     - The crossing runs are made before the corners are closed. They
       were not run for the first circuit.
     - listed until the crossing runs are recorded
   * - R11
     - The followers' edge budget was stated as an absolute edge.
     - budget error
     - The budget is the edge time the followers add.
     - corner bench at every corner
   * - C1
     - The divider's DC current flows in the tail but not in the
       reference, so code 18 gives 5.2 mA and code 0 only 7.1 mA.
     - blocks
     - IREF less the DAC current enters the switch drain of a bias
       replica (switch, tail and divider units), so the divider current
       cancels. Code 18 now gives 7.99 mA at tt.
     - untrimmed row; trim bench at every corner
   * - C2
     - The divider current reverses at fast corners and a source-only
       VGT follower cuts off.
     - blocks
     - The VGT follower has a 0.5 mA sink on VBN, so it sources and
       sinks. With the first circuit's sizes the tail gate stays above A
       at every locked corner, so the current does not reverse there.
     - loop bench at ff_cold; trim bench imod_trimmed at ff_cold
   * - C3
     - Re-trimming at each corner hides the drift after the production
       trim.
     - misses a row
     - The trim bench finds the code with the corner's process and
       passives at 1.8 V and 27 C, then holds it and measures at the
       corner's own supply and temperature.
     - trim bench at every corner
   * - C4
     - The trim is lost at every reset and nothing says who restores it.
     - misses a row
     - The README states that the transceiver must store each part's
       code and write it with TEST = 0 after every reset. The trim bench
       resets the register after the search and writes the code again
       before measuring.
     - trim bench normal-mode run
   * - N1
     - The IREF node sits one buffer drop above VGT. At ss, 1.71 V, -20 C
       a 50 um buffer carrying 0.9 mA puts it at 1.71 V or above, so a
       real reference source delivers far less than 500 uA.
     - blocks
     - The VGT buffer is 200 um wide. The IREF node is at 1.555 V there
       at code 18 (design notes, section 10). Code 0, where it is higher
       still, was not run.
     - sense bench x_v at every corner
   * - N2
     - The first sizes leave 82 to 88 mV of tail margin at ss_cold.
     - misses a row
     - Followers of 600 um, a 400 um switch and 50 um tail units. The
       margin is 129 mV after trim.
     - tail_headroom (trim, ss_cold)
   * - N3
     - The L = 0.15 um switch moves A with the cathode level, and the
       divider passes a quarter of it on. Trimmed with a 2.85 V anode and
       run with 3.15 V at ff, -20 C the current is 6.8% high.
     - misses a row at a crossing
     - Not fixed in the circuit. The trim bench trims with a 3.0 V anode
       and measures with the corner's own anode (2.85 or 3.15 V), which
       gave 7.71 to 8.11 mA. The 1.71 V core with a 3.15 V anode is one
       of the crossing runs still to be made.
     - trim bench at every corner; listed until the crossings are run
   * - N4
     - The off switch still carries 16 to 250 uA at 0.25 V of swing, and
       the sense replica has no off partner, so the ratio error reaches
       -6.3% at ff, 1.89 V, 85 C.
     - margin risk
     - Not fixed. The locked corners give -3.4% at worst. A replica of
       the off switch is the likely fix once the corners are closed.
     - sense_ratio over corners; listed
   * - N5
     - Overshoot above 8% at the slow corners, and the switched tail
       gives no less overshoot than a constant tail at the same drive.
     - misses a row
     - The overshoot is fixed by damping the followers (design notes,
       section 6). The comparison with a constant tail at equal overshoot
       is not built yet.
     - overshoot row at every corner; listed for the comparison
   * - N6
     - The 18.5 fF speed-up capacitor over-compensates the divider, so
       0.32 to 0.34 of A reaches the tail gate above 1 GHz against 0.25
       at DC, with a 0.5 ns settling step.
     - budget error
     - 11.4 fF, which with the tail's Cgd gives 0.25 from DC to 3 GHz
       at tt (AC check of one unit).
     - corner bench dip figures
   * - N7
     - The DAC's 0.55 um x 0.5 um unit gives 4.6 uA with 11.5% sigma, so
       5 of 40 mismatch samples are not monotonic.
     - budget error
     - Each unit is four 2.8 um x 0.5 um devices in series (5.48 uA at
       tt, 22 times the area). A DAC mismatch run was not made.
     - trim bench residual_pct at every corner
   * - N8
     - Comparing test mode at the tester's conditions with normal mode
       at the corner's conditions measures drift, not the mode change.
     - coverage
     - Already handled: the trim bench runs test mode and normal mode
       with the same code at the corner's own conditions.
     - trim bench imod_ma against imod_test_ma
   * - F1
     - The fall is 139.8 ps at ss_hot against 150 ps, and the switch gates
       fall in 210 ps. A larger predriver swing does not speed the fall.
     - likely misses a row once extracted
     - The predriver's 139 ohm pole on 600 um followers and the 87 ohm
       damping resistor slowed the gates, not the sinks. 69 ohm at 3.6 mA,
       320 um followers at 2 mA, 37 ohm damping (design notes, section 16).
     - corner bench at every corner, on the extracted core
   * - F2
     - At equal overshoot the switched tail is no faster than a constant
       tail.
     - the technique is not shown
     - The constant-tail variant is a bench (``make constant``). Three
       attempts at larger AC shares reached a 10.6% gain at ss_hot but
       overshot 8% at ss_cold, so the compensated divider is kept and the
       gain is 0.6% at tt and 1.3% at ss_hot (design notes, section 17). The 10% target is
       not met.
     - constant bench at tt and ss_hot
   * - F3
     - A trimmed part carries the sense ratio's mismatch: 30 samples at
       tt spread from -6.91 to 1.16%, mean -2.66%.
     - misses a row
     - Tail units of twice the area and wider divider resistors for the
       sigma (design notes, section 14), and off partners for both
       replicas for the mean (section 18).
     - imod_trimmed_mismatch and sense_ratio_mismatch (30 samples)
   * - F4
     - The IREF pin is 136 mV below VDD at ss_cold and code 0.
     - blocks integration
     - A pin amplifier holds the pin at 0.76 VDD, at least 310 mV below
       VDD at every locked corner and code (design notes, section 19).
     - sense bench iref_room_mv at every corner
   * - F5
     - DAC bits made with m share one mismatch draw.
     - false pass risk
     - Every one of the 31 DAC units is its own instance.
     - imod_trimmed_mismatch
   * - F6
     - matplotlib was not installed, a bench named the kit by its path,
       and the typ bench subtracted the normal-mode sense current.
     - breaks a fresh machine, flatters a figure
     - requirements.txt installs matplotlib, the kit is taken from
       $PDK_ROOT, and the typ bench counts the sense current (design
       notes, section 15).
     - CI on a clean clone, which makes the plot again under build/
   * - G1
     - Trimmed with a 3.0 V anode and run with 2.85 V, the current is
       7.32 mA at ff, 1.89 V, -20 C and 7.37 mA at ff, 1.71 V, 85 C,
       below 7.52 mA. The switch's DIBL moves A with the cathode and the
       divider passes a quarter of it on, while the bias replica's drain
       stays at 0.76 VDD.
     - misses a row at a crossing
     - Not fixed. A longer switch, a smaller share or a reference that
       follows the cathode's on-level were proposed. The cases are listed
       with their figures (design review row N3).
     - trim bench at the crossings (``make crossings``); listed
   * - G2
     - The mirror loop's phase margin is 59.2 degrees at ff with res and
       cap high at code 18, and 54.6 degrees at code 0.
     - misses a row at a crossing
     - 45 ohm in series with the dominant-pole capacitor puts a zero near
       100 MHz. The margin is 81.7 degrees at that crossing (design notes,
       section 21).
     - loop bench at every locked corner and at the crossings
   * - G3
     - The core's own bench still instantiated the core without the new
       VL port, so its configuration could not run.
     - blocks CI
     - The bench drives VL at the gates' low level, 0.25 V below the
       high level.
     - ``signoff run signoff/core.toml``
   * - G4
     - At ff, 85 C the gate swing shrinks to 215 mV and the laser-side
       switch leaks 2.45% of the current with the data low, which the
       replica cannot see. The ratio error reaches -4.6%.
     - margin risk
     - Not fixed. It adds to G1 at the same crossings.
     - sense bench at the crossings
   * - G5
     - The ratio's sigma is 1.32 to 1.40% (DC, 30 samples at tt and
       ff_cold), and with the transient's -0.8% and the trim's half step
       the worst trimmed sample at ff_cold could reach about -5.2%.
     - margin risk
     - The mismatch rows are run at tt, where the locked rows put them.
     - imod_trimmed_mismatch (30 samples)
   * - G6
     - The tail margin at ss_cold is 127 mV at code 18 and 104 mV at code
       0, against the 150 mV design target. The low-level replica's load
       was described as 9.2 squares instead of 9.2 times the outputs'.
     - budget error
     - The margin meets the specification's 100 mV. The load's comment
       was corrected.
     - tail_headroom (trim, ss_cold)
   * - H1
     - Trimmed at the tester's 3.0 V anode and run at 2.85 V, ff, 1.89 V,
       -20 C gives 7.33 mA. Node A moves 13 to 20 mV per 150 mV of
       cathode through the 0.15 um switch's drain-induced barrier
       lowering, and the divider passes a quarter of it to the tail.
     - misses a binding row in the field
     - Switch and replica switch units at L = 0.2 um (520 um and 26 um).
       7.76 mA at ff_low_anode. The anode alone still moves the current
       -1.68% at ff against a 1.5% budget, and longer switches cost the
       fall (design notes, section 32).
     - imod_trimmed at ff_low_anode; drift bench at every corner
   * - H2
     - At ss_hot the switch gates move in 127 ps up and 163 ps down, with
       long tails, so the high level depends on the pattern and the
       model's PRBS7 jitter is 27.3 ps.
     - costs jitter and margin
     - The followers' 2 mA sinks slewed the fall. A 4 mA tail steered
       onto the falling follower by a pair driven from edge followers,
       the predriver at 4.5 mA into 40 ohm, 20 ohm damping. Gates 125.7 /
       116.7 ps at ss_hot with the longer switch of H1, against a 90 ps
       budget, which three attempts did not reach without breaking the
       overshoot budget (design notes, section 33).
     - corner bench gate_rise_ps and gate_fall_ps; model dj_ps
   * - H3
     - The core alone with ideal 60 ps gate ramps falls in 66 ps and
       rises in 32 ps, and the fall does not shorten with gate swing.
     - limits every edge repair
     - The charge is the switches' own gate-source charge, not node A's
       capacitance, so the fall follows the gate edges (20 ps ramps give
       50.9 ps on the extracted core). Mended through H2 (design notes,
       section 33).
     - core-alone step runs, outside the project; corner bench fall_ps
   * - H4
     - With ideal gate ramps at tt the switched tail lowers overshoot at
       equal swing and gains about 9% on the rise at equal overshoot, but
       the fall is the slower edge and does not respond to swing.
     - the datasheet's comparison shows little
     - The constant bench prints both edges' gains. The fall's last part
       is the cathode recharging through the laser after the switch is
       off. A DC share of 0.10 with 0.36 at the crossover gives 2.94% at
       tt and 3.41% at ss_hot on the slower edge against 1.43% and 2.12%,
       and lowers the anode's pull. The 10% target is not met (design
       notes, section 38).
     - constant bench rise_gain_pct, fall_gain_pct at tt and ss_hot; listed
   * - H5
     - A 50 mV, 100 ps step of VDD lifts VGT 35 mV at once and the current
       36% at ss_cold, and the loop takes about 50 ns to settle.
     - robustness
     - BUFG and VGT referenced to VSS by a folded pin amplifier and a
       native VGT buffer, PINREF from IBIAS instead of VDD, and a
       feed-forward of VDD into VGT. After 20 ns and settled the current
       is within 0.6%. The at-once figure stays over 15%, because the
       switch gates' high level follows VDD and the divider passes node A's
       rise to the tail before anything else moves (design notes, sections
       36 and 38).
     - supply bench rows supply_step, supply_after_20ns, supply_settled
   * - H6
     - ss, 1.71 V, -20 C with a 3.15 V anode overshoots 7.40%.
     - may miss a binding row
     - The gate drive of H2 and the divider of H4 bring it to 5.14%, and
       5.96% is the worst crossing (crossing runs, design notes, section
       40).
     - corner bench at every corner and at the crossings
   * - P1
     - A cascode on the switch leaves its drain near 0.55 V at ss_cold
       with a 2.85 V anode and the tail margin near 65 mV, and slows the
       fall by 25 ps.
     - would miss a row
     - No cascode. The longer switch keeps node A within 1 mV at ss,
       -20 C, and the replica switch units are lengthened with it.
     - tail_headroom (trim, ss_cold); corner bench at ss_hot
   * - P4
     - An anode-only budget of 2% leaves 7.58 mA at ff_low_anode with
       nothing for the trimmed mismatch, because supply and temperature
       already take 3.4% at ff_cold.
     - budget error
     - The whole drift from the tester's point is budgeted at 2.5%, and
       the anode part at 1.5%. Both are rows of the project's own.
     - drift_imod and drift_anode (drift bench, every corner)
   * - P5
     - With VGT held still, a 50 mV step still lifts the gates' high level
       and A, and the tail steps 13 to 16% at once, so a 10% budget cannot
       hold.
     - budget error
     - The budgets are 15% at once, 2% after 20 ns and 1% settled, and the
       bias replica's drain no longer follows VDD.
     - supply bench rows
   * - M1
     - Trimmed at the tester's point and run at ff, 85 C, 2.85 V, two of
       20 mismatch samples give -6.43% and -6.57% of 8 mA. The ratio's
       sigma is 1.64%, and the drift takes up to 2.5% of the 6%.
     - misses a binding row at a crossing
     - Not mended. On the extracted core with the divider of H4 the
       nominal part gives 7.527 mA there and 10 of 20 samples fall below
       7.52 mA, because the laser-side switch leaks with the data low at
       the small hot ff swing. A 15% larger swing mends it but overshoots
       8.3% at ff with res high (design notes, section 40). Listed.
     - trim bench at that crossing with 20 samples; listed in signoff/pending
   * - M2
     - The plan's own figures miss its drift budgets: +3.0% from the
       tester to ff_cold, -1.65% for the anode alone.
     - misses a budget
     - The divider's DC share of 0.10 (H4). The drift bench's worst is now
       inside both budgets (design notes, section 38).
     - drift_imod and drift_anode (drift bench, every corner)
   * - M3
     - The supply step gives 15.6% at once at ss, -20 C, against the 15%
       budget.
     - misses a budget
     - Not fixed. A switch-gate drive on a rail that does not follow VDD
       would close it (3.3% with the predriver and level shifter on an
       unstepped supply, scratch run). Listed.
     - supply_step; listed in signoff/pending
   * - M4
     - With VDD and IREF up and IBIAS absent, VGT floats up to node A and
       the laser-side switch sinks 24.4 mA at tt and 33.4 mA at ff, -20 C,
       1.89 V, 3.15 V (DC operating points).
     - margin risk, laser safety
     - Not fixed in this release. The datasheet states that IBIAS must be
       present whenever VDD is. A clamp of VGT while VBN is low is the
       proposed fix. Listed.
     - none yet; listed in signoff/pending
   * - M5
     - The steered sinks' 4 mA tail is in triode at ss, 1.71 V (81 mV
       across it against a 146 mV Vdsat) and carries 2.64 mA at -20 C, so
       the plan's figure is false there and the fall at ss, 85 C is
       110.8 ps.
     - margin risk
     - Not fixed. A wider tail would double its current at tt, where it is
       in saturation, and break the supply budget. The fall meets the
       specification's 150 ps (corner bench).
     - corner bench gate_fall_ps and fall_ps at ss_hot
   * - M6
     - At ff, 85 C, 1.89 V the native buffer runs at 27 mV of Vgs, not
       0.14 to 0.26 V, and the IREF pin sits 84 mV below PINREF.
     - claim wrong, thin margin
     - The datasheet gives the pin's range as run. The offset is part of
       the drift at that crossing.
     - drift bench at the crossings
   * - K1
     - At ff, 85 C, 1.71 V, res and cap low, 2.85 V anode the trimmed
       part gives 7.527 mA and 10 of 20 mismatch samples fall below
       7.52 mA (7.378 mA at the lock's sample 2).
     - misses a binding row in the field
     - The gates' swing is held flat by a bandgap-referenced predriver
       tail, and the replicas' off partners are twice the unit, so the
       trim sees the laser-side switch's leakage (design notes, sections
       42 and 43).
     - imod_trimmed_mismatch_ff_hot (locked, 30 samples); corner bench
       gate_swing_mv
   * - K2
     - VDD, IREF and IBIAS rising together in 1 us drive the laser to
       28.8 mA at tt against 10.1 mA settled.
     - laser safety
     - Not in this release: the safe state is the next piece of work.
       Listed.
     - listed in signoff/pending
   * - K3
     - With IBIAS absent and VDD and IREF up the modulation current is
       14.8 mA with the data high; with IREF absent 0.4 mA remains.
     - laser safety
     - Not in this release: the bias-good detector is the next piece of
       work. Listed.
     - listed in signoff/pending
   * - K4
     - Every falling edge of the laser current crosses the middle level
       17 to 29 ps before every rising edge, so the deterministic jitter
       is that offset (23.5 ps on the transistors at tt, 28.2 ps in the
       model at ss_hot).
     - misses a stretch row
     - An input offset of the predriver's pair (lvt against regular
       device) advances the rise and delays the fall, with both gates'
       high levels held equal (design notes, section 44).
     - typ_dj (typ bench, tt); dj_stretch and model dj_ps at every corner
   * - K5
     - The fault follower_sink_width fails only model_edge, so the
       sign-off reruns the model bench at every corner (947 s of a
       49-minute CI run).
     - cost
     - Aimed at sense_ratio. The patched copy's sense bench once lost the
       register's test-mode frame at two corners, so the register now runs
       in Verilator in every bench (design notes, sections 45 and 49). The
       fault gives +16.6 to +17.2% at the five corners against ±8%.
     - the fault stage of signoff/sortail.toml
   * - K6
     - EP, EN, KS, the replica edge nodes, BUFG, OA, FA, FB and the PINREF
       chain carry no estimated wire load.
     - small optimism
     - Estimated loads of 1 to 8 fF on each (design notes, section 46).
     - every bench through the schematics
   * - S1
     - A crossing skew that leaves the two gates' high levels δ apart
       steps node A by δ at every edge, about 5% of overshoot per 10 mV.
     - misses a row if ignored
     - The skew is an input offset, which moves no settled level by
       itself, and GP's fixed sink is 2.7% wider to cancel the high-level
       difference that the steered pair's leakage left (design notes,
       section 44).
     - sense bench high_diff_mv at every corner
   * - S2
     - A swing law that rises with temperature gives -16% and +19% of the
       swing over temperature, outside the ±5% budget.
     - budget error
     - One law: tail current from a flat voltage over the loads' own poly,
       so the swing holds within -3.7% to +2.1% of tt (design notes,
       section 43). The reference's loop and start-up are run.
     - corner bench gate_swing_mv; swing_stability and swing_startup
       (swing bench, every corner)
   * - S3
     - Holding the tail gate at VSS still leaves the divider's bottom bank
       tying node A to TG, 0.2 to 0.4 mA in OUT.
     - laser safety
     - For the safe state, the next piece of work. Listed.
     - listed in signoff/pending
   * - S4
     - Without a power-on reset the register starts at random, and code 0
       gives about 25% more current than code 18.
     - laser safety
     - For the safe state, the next piece of work. Listed.
     - listed in signoff/pending
   * - S5
     - The hot crossing's 30 samples need the nominal part within about
       1% of 8 mA there, because the ratio's mismatch spans -4.6 to +4.0%.
     - misses a binding row
     - The off partners at twice the unit and the flat swing bring the
       nominal part there to within 1% (design notes, section 42).
     - imod_trimmed_mismatch_ff_hot
   * - S6
     - At ff, 85 C the offset pair's lvt device leaks 54 uA with the data
       low, so GN's settled high level sits 2.2 mV below GP's (sense bench
       at ff_hot_low_supply and ff_hot_high_supply, extracted core), over
       the 1 mV budget. Mismatch alone spreads the difference with a
       sigma of 1.8 mV at tt, and the two switches' different drain
       levels already step node A by 4 to 11 mV between data states.
     - misses a budget at a crossing
     - Not mended. The locked corners hold -0.34 to +0.52 mV. A smaller
       offset gives up the centred crossing, and no row moves: the
       overshoot there is at most 5.5%. The sense bench prints node A in
       both data states for every run. Listed.
     - sense bench high_diff_mv, a_one_v and a_zero_v; listed in
       signoff/pending
   * - S7
     - The swing reference's native pair left its two branch nodes a
       sigma of 4.1 mV apart, so the gates' swing had a sigma of 3.7% at
       tt and 6 of 30 seeds fell outside ±5% (schematic DC, 30 seeds).
     - misses a budget under mismatch
     - The pair is four times the area: the sigma of the branch nodes'
       difference is 2.0 mV and that of the predriver's swing 2.7% (design
       notes, section 43).
     - imod_trimmed_mismatch_ff_hot and the other mismatch rows
   * - S8
     - The offset pair presents 0.39 to 0.41 pF on DINP and 0.52 to
       0.58 pF on DINN, eight times the matched pair's gate area, 20 and
       29 ps against the 50 ohm source.
     - cost
     - Stated in the datasheet's port table. The benches drive the pair
       through the 50 ohm source, so every figure carries the load.
     - typ and corner benches
   * - S9
     - The swing reference's generic_po resistors take about 8,900 um2,
       the area of the drawn core, with no area budget.
     - cost
     - Not mended here. The predriver is drawn with the other blocks in
       the next piece of work, where narrower resistors are to be tried
       against the swing's spread.
     - the predriver's drawing

* ---------------------------------------------------------------------------
* predriver.spice    resistor-loaded CML predriver and its swing reference
* ---------------------------------------------------------------------------

.subckt predriver VDD VSS DINP DINN VBN PDP PDN PL REFOUT REFGATE itail=4.5m

* REFOUT is the reference amplifier's output and REFGATE the gate line of
* the reference's pfet mirror. The top level ties them together, so that the
* swing bench can break the reference loop between them.

* ---------------------------------------------------------------- CML stage

* bias diode
* 10 um at 100 uA: 10 uA/um, the density every VBN mirror copies at L = 0.5
XMB    VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10   l=0.5  nf=2
+      ad=1.45 as=2.9  pd=11.2 ps=22.4

* input pair
* XMINP is lvt and XMINN regular, so the pair switches with DINP about
* 0.1 V below DINN (98 mV at tt, 82 mV at ss_hot, 122 mV at ff_cold, DC
* sweep of the predriver). Against the source's 60 ps edges this advances
* the laser current's rise and delays its fall, which crossed the middle
* level 22.7 ps ahead of the rise with a matched pair. The offset was sized
* at tt, as far as the leakage below allows (typ bench, extracted core:
* dj_ps 23.5 to 4.7 ps, the fall still 3.8 ps early).
* With the data low, DINP sits only 0.3 V below the switching point, so
* XMINP leaks and pulls PDN's high level, and GN's with it, below PDP's.
* The widths hold that to 0.82 mV at ss_hot, the worst corner (sense bench,
* high_diff_mv). To re-size, keep the current density and the width
* ratio, then check dj_fall_ps less dj_rise_ps at tt (typ bench) and
* high_diff_mv at ss_hot. Fingers of about 15 um, as in the matched pair.
XMINP  PDN  DINP CS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={420*itail/4.5m} l=0.15 nf=28
+      ad={420*itail/4.5m*0.145} as={420*itail/4.5m*0.1554}
+      pd={420*itail/4.5m*1.019} ps={420*itail/4.5m*1.092}
XMINN  PDP  DINN CS   VSS  sky130_fd_pr__nfet_01v8      w={560*itail/4.5m} l=0.15 nf=36
+      ad={560*itail/4.5m*0.145} as={560*itail/4.5m*0.1531}
+      pd={560*itail/4.5m*1.019} ps={560*itail/4.5m*1.075}

* tail
* itail / 100 uA times the reference diode XMR, in the same 5 um fingers at
* the same L, so it carries 45 times the reference current. Against a diode
* of 5 um fingers, 8 fingers of 56 um copied 1.025 to 1.104 times over the
* corners (device sweep at equal Vds). The tail's drain moves 0.57 to 0.91 V
* with the supply and the process, and the gate swing spread 6.2% over the
* corners at L = 0.5 against 5.2% at L = 1 (scratch DC runs).
XMT    CS   VBR  VSS  VSS  sky130_fd_pr__nfet_01v8  w={20*itail/100u} l=1 nf={4*itail/100u}
+      ad={20*itail/100u*0.145} as={20*itail/100u*0.145+1.45}
+      pd={20*itail/100u*1.058} ps={20*itail/100u*1.058+10.58}

* loads
* 40 ohm (0.81 squares) and the tail's 4.86 mA give 0.19 V of swing, which
* the steered follower sinks raise to 0.24 V at the switch gates (corner
* bench, tt, extracted core). Most of the load is the followers' gates. The
* low resistance also leaves the followers' outputs less inductive, so the
* faster gates ring less: 42 ohm with the same gate swing gave 5.08% of
* overshoot at tt against 4.55%. The swing follows itail, which sizes the
* pair and the tail with it.
XRLP   VDD  PDP  sky130_fd_pr__res_generic_po w=9 l=7.3
XRLN   VDD  PDN  sky130_fd_pr__res_generic_po w=9 l=7.3

* low-level replica
* A tenth of the tail current in about ten times the load gives PL at the
* outputs' low level, for the replicas' off switches in the core. The load
* is 9.5 times the outputs', because the sink's drain sits about 0.9 V
* above the tail's and carries more.
XMTL   PL   VBR  VSS  VSS  sky130_fd_pr__nfet_01v8  w={2*itail/100u} l=1 nf={0.4*itail/100u}
+      ad={2*itail/100u*0.145} as={2*itail/100u*0.145+1.45}
+      pd={2*itail/100u*1.058} ps={2*itail/100u*1.058+10.58}
XRLL   VDD  PL   sky130_fd_pr__res_generic_po w=9 l=69.35

* wire loads
CWP    PDP  VSS  12f
CWN    PDN  VSS  12f
CWS    CS   VSS  8f

* ---------------------------------------------------------------- swing reference
* Current-mode bandgap. Each branch carries VBE / R1 plus dVBE / R0, a flat
* voltage over generic_po, and XMT copies it, so the tail current times the
* loads' resistance holds over the poly's corner and the temperature.

* one pnp against eight, each its own instance
XQA    VSS  VSS  RA   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8   VSS  VSS  QB   sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 and R0
* 3 um wide, because poly's width error follows the MOS corner: at 1 um
* R1 moved 2% against the 9 um loads at ss and ff (device sweep). R1 / R0
* of 8.9 gave the smallest spread of the gate swing over the corners, with
* 7.8, 8.4, 9.4 and 10.0 tried (scratch DC runs).
XR1A   RA   VSS  sky130_fd_pr__res_generic_po w=3 l=1412
XR1B   RB   VSS  sky130_fd_pr__res_generic_po w=3 l=1412
XR0    RB   QB   sky130_fd_pr__res_generic_po w=3 l=158.6

* pfet mirror
* 54 uA a branch at tt and twice that out. L = 2, because the output's
* drain sits at VBR and the branches' at VBE, up to 0.2 V lower at 85 C.
XPA    RA   REFGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt  w=80  l=2 nf=4
+      ad=11.6 as=17.4 pd=81.2 ps=121.7
XPB    RB   REFGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt  w=80  l=2 nf=4
+      ad=11.6 as=17.4 pd=81.2 ps=121.7
XPO    VBR  REFGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt  w=160 l=2 nf=8
+      ad=23.2 as=29   pd=162.3 ps=202.9

* reference diode, 108 uA at tt in the tail's 5 um fingers
XMR    VBR  VBR  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20   l=1    nf=4
+      ad=2.9  as=4.35 pd=21.2 ps=31.8

* amplifier
* Native input pair, because RA and RB sit at VBE, 0.59 V at ff, 85 C. The
* pair's own gain is only about 14, and the loop's about 20 dB. The tail is
* one finger of XMR, so the loads run at the branches' density and REFOUT
* balances where REFGATE must sit, which holds RA to RB within 0.2 mV over
* the corners. A tail on VBN left up to 1.8 mV, which R1 / R0 multiplies
* (scratch DC runs).
XAT    AT     VBR  VSS  VSS  sky130_fd_pr__nfet_01v8      w=5   l=1
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
* l = 0.8, inside the native device's longest bin, which ends at 0.91 um.
* 40 um each, because at 10 um the pair's mismatch left RA to RB a sigma of
* 4.1 mV and the gates' swing a sigma of 3.7% at tt (30 mismatch seeds,
* schematic DC), and four times the area halves it.
XAA    REFOUT RA   AT   VSS  sky130_fd_pr__nfet_03v3_nvt  w=40  l=0.8 nf=4
+      ad=8.7 as=11.6 pd=44.64 ps=64.64
XAB    AD     RB   AT   VSS  sky130_fd_pr__nfet_03v3_nvt  w=40  l=0.8 nf=4
+      ad=8.7 as=11.6 pd=44.64 ps=64.64
XLA    REFOUT AD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=20  l=2
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
XLB    AD     AD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=20  l=2
+      ad=5.8 as=5.8 pd=40.58 ps=40.58

* dominant pole
* 1.8 pF on the gate line gives 86.5 to 89 deg of phase margin at 4.2 to
* 7.4 MHz (swing bench, five corners, six crossings). It is tied to VDD, so
* that a supply step leaves the mirror's current alone.
XCC    REFGATE VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* The loop also rests with no current at all. Then XSS is off, XSP pulls
* ST up and XSU pulls the gate line down, until RA nears VBE and XSS holds
* ST low. Without XSU the power-up ended with no current at ss_cold (swing
* bench on a scratch copy).
* XSP is a long weak pull-up, 0.4 to 0.8 uA, against which XSS holds ST
* below 35 mV once the reference runs (scratch DC runs)
XSP    ST     VSS  VDD  VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=20
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XSS    ST     RA   VSS  VSS  sky130_fd_pr__nfet_01v8      w=1   l=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, because it only has to pull the gate line off VDD
XSU    REFGATE ST  VSS  VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends predriver

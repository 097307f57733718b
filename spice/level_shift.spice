* ---------------------------------------------------------------------------
* level_shift.spice    push-pull nfet_01v8_lvt followers driving the switch gates
* ---------------------------------------------------------------------------

.subckt level_shift VDD VSS PDP PDN PL VBN GP GN VH VL

* ---------------------------------------------------------------- followers
* Each sits in its own p-well over deep n-well with the body on the source,
* because body effect would cost about 0.2 V of the headroom chain.
* 320 um at L = 0.25 holds the gate-source drop near 0.69 V at ss, -20 C
* on the high side (gate high level 1.018 V at 1.71 V, sense bench). The
* width is kept small, because the followers' gates are most of the
* predriver's load.
XFP    VDD  PDP  GPF  GPF  sky130_fd_pr__nfet_01v8_lvt  w=320 l=0.25 nf=10
+      ad=46.4 as=46.4 pd=336  ps=336
XFN    VDD  PDN  GNF  GNF  sky130_fd_pr__nfet_01v8_lvt  w=320 l=0.25 nf=10
+      ad=46.4 as=46.4 pd=336  ps=336

* p-well to deep n-well junctions of the followers
* 360 um2 of p-well each, entered as the 120 fF that the kit's pw2dn diode
* gives at 0.6 to 1.2 V of reverse bias. The diode itself stops ngspice's
* transient with a timestep too small, so it is not instantiated.
CDWP   GPF  VDD  120f
CDWN   GNF  VDD  120f

* fixed sinks
* 1.5 mA each, 15 times the bias diode. With the steered sinks' leakage
* this is the high side's current, which sets the gates' high level and
* with it the tail margin. XSP is 2.7% wider than XSN. The predriver's
* offset pair leaves its two low levels about 7 mV apart, so the steered
* pair's off device leaks less with the data high, and GP's high level sat
* 1.0 to 1.6 mV above GN's (sense bench, five corners, extracted core).
XSP    GPF  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=154 l=0.5 nf=10
+      ad=22.33 as=22.33 pd=164 ps=164
XSN    GNF  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=150 l=0.5 nf=10
+      ad=21.75 as=21.75 pd=160 ps=160

* ---------------------------------------------------------------- steered sinks
* A 4 mA tail is steered onto the follower that must fall. A fixed sink
* alone slews the 1 pF switch gate, and the follower nears cut-off on the
* way down. The pair takes its gates from small edge followers on the
* predriver outputs, not from the switch gates, so that it switches ahead
* of them and no loop closes around the main followers.
* 40 um at L = 0.15 and 2 mA each at balance, so that the edge followers'
* swing, about that of the predriver, steers most of the tail
XKP    GPF  EN   KS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.15 nf=4
+      ad=5.8 as=5.8 pd=48 ps=48
XKN    GNF  EP   KS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.15 nf=4
+      ad=5.8 as=5.8 pd=48 ps=48
* 4 mA, 40 times the bias diode
XKT    KS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=400 l=0.5 nf=20
+      ad=58 as=58 pd=440 ps=440

* edge followers
* An eighth of a follower at 0.4 mA. They drive only the pair's gates, so
* they switch ahead of the main followers.
XEP    VDD  PDP  EP   EP   sky130_fd_pr__nfet_01v8_lvt  w=40  l=0.25 nf=2
+      ad=5.8 as=5.8 pd=44 ps=44
XEN    VDD  PDN  EN   EN   sky130_fd_pr__nfet_01v8_lvt  w=40  l=0.25 nf=2
+      ad=5.8 as=5.8 pd=44 ps=44
CDEP   EP   VDD  15f
CDEN   EN   VDD  15f
XESP   EP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=40  l=0.5 nf=2
+      ad=5.8 as=5.8 pd=44 ps=44
XESN   EN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=40  l=0.5 nf=2
+      ad=5.8 as=5.8 pd=44 ps=44

* ---------------------------------------------------------------- replicas
* Every device above again at a tenth, so VH equals the switch gates' high
* level and VL their low level. The high side's steered sink has its gate
* on the edge followers' low level and the low side's on their high level,
* as in the main circuit with the data settled. The replica followers'
* mismatch reaches the sense ratio through VH, so they are not made smaller.

* high-level replica follower, gate at VDD
XFR    VDD  VDD  VH   VH   sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.25 nf=1
+      ad=9.28 as=9.28 pd=64.6 ps=64.6
CDWR   VH   VDD  19f
XSR    VH   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=15  l=0.5 nf=1
+      ad=4.35 as=4.35 pd=30.6 ps=30.6

* low-level replica follower, gate on the predriver's low-level replica PL
XFL    VDD  PL   VL   VL   sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.25 nf=1
+      ad=9.28 as=9.28 pd=64.6 ps=64.6
CDWL   VL   VDD  19f
XSL    VL   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=15  l=0.5 nf=1
+      ad=4.35 as=4.35 pd=30.6 ps=30.6

* steered sinks of the replicas
XKH    VH   EL   KR   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 nf=1
+      ad=1.16 as=1.16 pd=8.6 ps=8.6
XKL    VL   EH   KR   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 nf=1
+      ad=1.16 as=1.16 pd=8.6 ps=8.6
XKR    KR   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=40  l=0.5 nf=2
+      ad=5.8 as=5.8 pd=44 ps=44

* edge follower replicas, high (gate at VDD) and low (gate on PL)
XEH    VDD  VDD  EH   EH   sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.25 nf=1
+      ad=1.16 as=1.16 pd=8.6 ps=8.6
XEL    VDD  PL   EL   EL   sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.25 nf=1
+      ad=1.16 as=1.16 pd=8.6 ps=8.6
CDEH   EH   VDD  2f
CDEL   EL   VDD  2f
XESH   EH   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.5 nf=1
+      ad=1.16 as=1.16 pd=8.6 ps=8.6
XESL   EL   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.5 nf=1
+      ad=1.16 as=1.16 pd=8.6 ps=8.6

* VL and VH decoupling
* holds them against the replica drain steps that reach them through Cgd
XCVL   VL   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVH   VH   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- wire loads
CWGP   GP   VSS  25f
CWGN   GN   VSS  25f
CWGPF  GPF  VSS  10f
CWGNF  GNF  VSS  10f
CWVH   VH   VSS  10f
CWVL   VL   VSS  10f
* Steered sinks' lines at 0.1 fF/um, met1 0.5 um wide over field (the
* kit's 25.8 aF/um2 and 40.6 aF/um an edge)
* edge follower across to the far pair gate, about 50 um
CWEP   EP   VSS  5f
CWEN   EN   VSS  5f
* pair sources to the tail's 20 fingers, a 2 um strap over 30 um at 0.13 fF/um
CWKS   KS   VSS  4f
* replica edge followers to the replica pair, about 20 um
CWEH   EH   VSS  2f
CWEL   EL   VSS  2f
* replica pair sources to XKR, about 15 um
CWKR   KR   VSS  1.5f

* ---------------------------------------------------------------- gate damping
* 20 ohm (0.4 squares) between each follower and its switch gate. The
* follower's output is inductive while the predriver's 40 ohm is above
* 1/gm, and a gate that rings above its level reaches the laser as
* overshoot through the tail. At 37 ohm this resistor and the 1 pF gate
* were the slowest pole of the rise. At 15 ohm the overshoot was 6.77% at
* ss_low_core_high_anode and the model's rise 16.1% slower than the
* transistors' at ff_cold (corner and model benches, extracted core).
XRSP   GPF  GP   sky130_fd_pr__res_generic_po w=4 l=1.6
XRSN   GNF  GN   sky130_fd_pr__res_generic_po w=4 l=1.6

.ends level_shift

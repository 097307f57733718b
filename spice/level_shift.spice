* ---------------------------------------------------------------------------
* level_shift.spice    nfet_01v8_lvt followers driving the switch gates
* ---------------------------------------------------------------------------

.subckt level_shift VDD VSS PDP PDN PL VBN GP GN VH VL

* followers
* Each sits in its own p-well over deep n-well with the body on the source,
* because body effect would cost about 0.2 V of the headroom chain.
* 320 um at L = 0.25 and 2 mA (6.25 uA/um) hold the gate-source drop near
* 0.70 V at ss, -20 C. The headroom sets only this density, so the width is
* kept small: the followers' gates are most of the predriver's load.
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

* follower sinks
* 2 mA each, 20 times the bias diode
XSP    GPF  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=200 l=0.5 nf=10
+      ad=29  as=29  pd=210  ps=210
XSN    GNF  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=200 l=0.5 nf=10
+      ad=29  as=29  pd=210  ps=210

* replica follower
* A tenth of a follower at a tenth of its current, gate at VDD, so VH equals
* the switch gates' high level. Its mismatch reaches the sense ratio through
* VH, so it is not made smaller.
XFR    VDD  VDD  VH   VH   sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.25 nf=1
+      ad=9.28 as=9.28 pd=64.6 ps=64.6
CDWR   VH   VDD  19f
XSR    VH   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20  l=0.5 nf=1
+      ad=5.8 as=5.8 pd=40.6 ps=40.6

* low-level replica follower
* The same follower with its gate on the predriver's low-level replica PL,
* so VL equals the switch gates' low level.
XFL    VDD  PL   VL   VL   sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.25 nf=1
+      ad=9.28 as=9.28 pd=64.6 ps=64.6
CDWL   VL   VDD  19f
XSL    VL   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20  l=0.5 nf=1
+      ad=5.8 as=5.8 pd=40.6 ps=40.6
XCVL   VL   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
CWGP   GP   VSS  25f
CWGN   GN   VSS  25f
CWGPF  GPF  VSS  10f
CWGNF  GNF  VSS  10f
CWVH   VH   VSS  10f
CWVL   VL   VSS  10f

* VH decoupling
* holds VH against the replica drain steps that reach it through Cgd
XCVH   VH   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate damping
* 37 ohm (0.75 squares) between each follower and its switch gate. The
* follower's output is inductive because the predriver's 69 ohm is above
* 1/gm, and a gate that rings above its level reaches the laser as overshoot
* through the tail. More resistance slows the gates' fall most, because the
* follower's gm drops as it nears cut-off there.
XRSP   GPF  GP   sky130_fd_pr__res_generic_po w=4 l=3
XRSN   GNF  GN   sky130_fd_pr__res_generic_po w=4 l=3

.ends level_shift

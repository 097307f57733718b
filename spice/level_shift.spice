* ---------------------------------------------------------------------------
* level_shift.spice    nfet_01v8_lvt followers driving the switch gates
* ---------------------------------------------------------------------------

.subckt level_shift VDD VSS PDP PDN VBN GP GN VH

* followers
* Each sits in its own p-well over deep n-well with the body on the source,
* because body effect would cost about 0.2 V of the headroom chain.
* 600 um at L = 0.25 keeps the gate-source drop near 0.70 V at ss, -20 C,
* which the tail margin needs, at about 0.3 pF of load on the predriver.
XFP    VDD  PDP  GPF  GPF  sky130_fd_pr__nfet_01v8_lvt  w=600 l=0.25 nf=20
+      ad=87  as=87  pd=630  ps=630
XFN    VDD  PDN  GNF  GNF  sky130_fd_pr__nfet_01v8_lvt  w=600 l=0.25 nf=20
+      ad=87  as=87  pd=630  ps=630

* p-well to deep n-well junctions of the followers
* 675 um2 of p-well each, entered as the 225 fF that the kit's pw2dn diode
* gives at 0.6 to 1.2 V of reverse bias. The diode itself stops ngspice's
* transient with a timestep too small, so it is not instantiated.
CDWP   GPF  VDD  225f
CDWN   GNF  VDD  225f

* follower sinks
* 4 mA each, 40 times the bias diode
XSP    GPF  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=400 l=0.5 nf=20
+      ad=58  as=58  pd=420  ps=420
XSN    GNF  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=400 l=0.5 nf=20
+      ad=58  as=58  pd=420  ps=420

* replica follower
* One twentieth of a follower at one twentieth of its current, gate at VDD,
* so VH equals the switch gates' high level.
XFR    VDD  VDD  VH   VH   sky130_fd_pr__nfet_01v8_lvt  w=30  l=0.25 nf=1
+      ad=8.7 as=8.7 pd=60.6 ps=60.6
CDWR   VH   VDD  18f
XSR    VH   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20  l=0.5 nf=1
+      ad=5.8 as=5.8 pd=40.6 ps=40.6

* wire loads
CWGP   GP   VSS  25f
CWGN   GN   VSS  25f
CWGPF  GPF  VSS  10f
CWGNF  GNF  VSS  10f
CWVH   VH   VSS  10f

* VH decoupling
* holds VH against the replica drain steps that reach it through Cgd
XCVH   VH   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate damping
* 87 ohm (1.75 squares) between each follower and its switch gate. The
* follower's output is inductive because the predriver's 139 ohm is far
* above 1/gm, and without this the gates ring 40 mV above their level and
* the tail passes the ringing on as laser overshoot.
XRSP   GPF  GP   sky130_fd_pr__res_generic_po w=4 l=7
XRSN   GNF  GN   sky130_fd_pr__res_generic_po w=4 l=7

.ends level_shift

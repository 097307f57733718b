* ---------------------------------------------------------------------------
* level_shift.spice    nfet_01v8_lvt followers driving the switch gates
* ---------------------------------------------------------------------------

.subckt level_shift VDD VSS PDP PDN VBN GP GN VH

* followers
* Each sits in its own p-well over deep n-well with the body on the source,
* because body effect would cost about 0.2 V of the headroom chain.
* 400 um at L = 0.25 keeps the gate-source drop near 0.73 V at ss, -20 C,
* while the gate load on the predriver stays near 0.2 pF.
XFP    VDD  PDP  GP   GP   sky130_fd_pr__nfet_01v8_lvt  w=400 l=0.25 nf=20
+      ad=58  as=58  pd=420  ps=420
XFN    VDD  PDN  GN   GN   sky130_fd_pr__nfet_01v8_lvt  w=400 l=0.25 nf=20
+      ad=58  as=58  pd=420  ps=420

* p-well to deep n-well junctions of the followers
* 450 um2 of p-well each, entered as the 150 fF that the kit's pw2dn diode
* gives at 0.6 to 1.2 V of reverse bias. The diode itself stops ngspice's
* transient with a timestep too small, so it is not instantiated.
CDWP   GP   VDD  150f
CDWN   GN   VDD  150f

* follower sinks
* 4 mA each, 40 times the bias diode
XSP    GP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=400 l=0.5 nf=20
+      ad=58  as=58  pd=420  ps=420
XSN    GN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=400 l=0.5 nf=20
+      ad=58  as=58  pd=420  ps=420

* replica follower
* One twentieth of a follower at one twentieth of its current, gate at VDD,
* so VH equals the switch gates' high level.
XFR    VDD  VDD  VH   VH   sky130_fd_pr__nfet_01v8_lvt  w=20  l=0.25 nf=1
+      ad=5.8 as=5.8 pd=40.6 ps=40.6
CDWR   VH   VDD  12f
XSR    VH   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20  l=0.5 nf=1
+      ad=5.8 as=5.8 pd=40.6 ps=40.6

* wire loads
CWGP   GP   VSS  25f
CWGN   GN   VSS  25f
CWVH   VH   VSS  10f

* VH decoupling
* holds VH against the replica drain steps that reach it through Cgd
XCVH   VH   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends level_shift

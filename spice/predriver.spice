* ---------------------------------------------------------------------------
* predriver.spice    resistor-loaded CML predriver and VBN bias
* ---------------------------------------------------------------------------

.subckt predriver VDD VSS DINP DINN VBN PDP PDN PL itail=4.5m

* bias diode
* 10 um at 100 uA: 10 uA/um, the density every VBN mirror copies at L = 0.5
XMB    VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10   l=0.5  nf=2
+      ad=1.45 as=2.9  pd=11.2 ps=22.4

* input pair
* 13.3 um per mA of tail, so that 0.4 V of differential input steers the
* whole tail at ss whatever itail is set to (60 um at 4.5 mA)
XMINP  PDN  DINP CS   VSS  sky130_fd_pr__nfet_01v8  w={48*itail/3.6m} l=0.15 nf=4
+      ad={48*itail/3.6m*0.145} as={48*itail/3.6m*0.2175}
+      pd={48*itail/3.6m*1.096} ps={48*itail/3.6m*1.646}
XMINN  PDP  DINN CS   VSS  sky130_fd_pr__nfet_01v8  w={48*itail/3.6m} l=0.15 nf=4
+      ad={48*itail/3.6m*0.145} as={48*itail/3.6m*0.2175}
+      pd={48*itail/3.6m*1.096} ps={48*itail/3.6m*1.646}

* tail
* scaled from the bias diode, so itail / 100 uA times its width
XMT    CS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w={10*itail/100u} l=0.5 nf=8
+      ad={10*itail/100u*0.145} as={10*itail/100u*0.163}
+      pd={10*itail/100u+8} ps={10*itail/100u+10}

* loads
* 40 ohm (0.81 squares of 49.6 ohm) gives 0.18 V of swing at 4.5 mA, which
* the steered follower sinks raise to 0.23 V at the switch gates (model
* bench, tt). Most of the load is the followers' gates. The low resistance
* also leaves the followers' outputs less inductive, so the faster gates
* ring less. The swing follows itail, which sizes the pair and the tail
* with it.
XRLP   VDD  PDP  sky130_fd_pr__res_generic_po w=9 l=7.3
XRLN   VDD  PDN  sky130_fd_pr__res_generic_po w=9 l=7.3

* low-level replica
* A tenth of the tail current in about ten times the load gives PL at the
* outputs' low level, for the replicas' off switches in the core. The load
* is 7.47 squares, 9.2 times the outputs' 0.81, because the sink's drain
* sits 0.6 V above the tail's and carries 8% more.
XMTL   PL   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w={itail/100u} l=0.5 nf=2
+      ad={itail/100u*0.145} as={itail/100u*0.29}
+      pd={itail/100u+2} ps={itail/100u+4}
XRLL   VDD  PL   sky130_fd_pr__res_generic_po w=9 l=67.2

* wire loads
CWP    PDP  VSS  12f
CWN    PDN  VSS  12f
CWS    CS   VSS  8f

.ends predriver

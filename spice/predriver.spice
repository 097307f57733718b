* ---------------------------------------------------------------------------
* predriver.spice    resistor-loaded CML predriver and VBN bias
* ---------------------------------------------------------------------------

.subckt predriver VDD VSS DINP DINN VBN PDP PDN PL itail=3.6m

* bias diode
* 10 um at 100 uA: 10 uA/um, the density every VBN mirror copies at L = 0.5
XMB    VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10   l=0.5  nf=2
+      ad=1.45 as=2.9  pd=11.2 ps=22.4

* input pair
* 13.3 um per mA of tail, so that 0.4 V of differential input steers the
* whole tail at ss whatever itail is set to (48 um at 3.6 mA)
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
* 69 ohm (1.4 squares of 49.6 ohm) gives 0.25 V of swing at 3.6 mA. Most of
* the load is the followers' gates. At 139 ohm and 1.8 mA this pole alone
* gave PDP edges of 134 to 150 ps (corner bench deck, ss_hot, schematic).
* The swing follows itail, which sizes the pair and the tail with it.
XRLP   VDD  PDP  sky130_fd_pr__res_generic_po w=9 l=12.6
XRLN   VDD  PDN  sky130_fd_pr__res_generic_po w=9 l=12.6

* low-level replica
* A tenth of the tail current in about ten times the load gives PL at the
* outputs' low level, for the replicas' off switches in the core. The load
* is 12.9 squares, 9.2 times the outputs' 1.4, because the sink's drain sits
* 0.6 V above the tail's and carries 8% more (PL within 3 mV of PDN low at
* tt, ss_cold and ff_cold, DC operating point).
XMTL   PL   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w={itail/100u} l=0.5 nf=2
+      ad={itail/100u*0.145} as={itail/100u*0.29}
+      pd={itail/100u+2} ps={itail/100u+4}
XRLL   VDD  PL   sky130_fd_pr__res_generic_po w=9 l=116

* wire loads
CWP    PDP  VSS  12f
CWN    PDN  VSS  12f
CWS    CS   VSS  8f

.ends predriver

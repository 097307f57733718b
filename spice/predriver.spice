* ---------------------------------------------------------------------------
* predriver.spice    resistor-loaded CML predriver and VBN bias
* ---------------------------------------------------------------------------

.subckt predriver VDD VSS DINP DINN VBN PDP PDN PL itail=4.5m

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

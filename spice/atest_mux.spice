* ---------------------------------------------------------------------------
* atest_mux.spice    make-before-break steering of SNS
* ---------------------------------------------------------------------------

.subckt atest_mux VDD VSS TEST SNS ATEST

* ---------------------------------------------------------------- delayed copy of TEST
* Four inverters give TESTD, about 135 ps behind TEST at tt.
XI1P   T1   TEST VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N   T1   TEST VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI2P   T2   T1   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N   T2   T1   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI3P   T3   T2   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N   T3   T2   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI4P   TESTD T3  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N   TESTD T3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---------------------------------------------------------------- VDD switch gate
* AND of TEST and TESTD: rises late and falls early, so the VDD path opens
* only after the ATEST path has closed, and closes first on the way back.
XA1P   NA   TEST VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2P   NA   TESTD VDD VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N   NA   TEST NA1  VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2N   NA1  TESTD VSS VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3P   GVDD NA   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3N   GVDD NA   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- ATEST switch gate
* NOR of TEST and TESTD: falls early and rises late.
XO1P   NO1  TEST VDD  VDD  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2P   GAT  TESTD NO1 VDD  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1N   GAT  TEST VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XO2N   GAT  TESTD VSS VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---------------------------------------------------------------- pass devices
* 20 um pfets, 247 ohm at 0.4 mA at tt, so the ATEST path drops the 0.1 V
* that the tester's vlaser - 1.5 V setting assumes and SNS sits near the
* cathode's on-level. A wider pfet lifts SNS and, through the replica's
* DIBL, moves the sense ratio 1.4% further from zero at tt.
XPV    SNS  GVDD VDD  VDD  sky130_fd_pr__pfet_01v8  w=20  l=0.15 nf=4
+      ad=2.9 as=4.35 pd=22.3 ps=33.5
XPA    ATEST GAT SNS  VDD  sky130_fd_pr__pfet_01v8  w=20  l=0.15 nf=4
+      ad=2.9 as=4.35 pd=22.3 ps=33.5

* ---------------------------------------------------------------- wire loads
CWS    SNS  VSS  15f
CWAT   ATEST VSS 30f

.ends atest_mux

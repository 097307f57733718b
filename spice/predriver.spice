* ---------------------------------------------------------------------------
* predriver.spice    resistor-loaded CML predriver and VBN bias
* ---------------------------------------------------------------------------

.subckt predriver VDD VSS DINP DINN VBN PDP PDN itail=1.8m

* bias diode
* 10 um at 100 uA: 10 uA/um, the density every VBN mirror copies at L = 0.5
XMB    VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=10   l=0.5  nf=2
+      ad=1.45 as=2.9  pd=11.2 ps=22.4

* input pair
* 24 um so that 0.4 V of differential input steers the whole tail at ss
XMINP  PDN  DINP CS   VSS  sky130_fd_pr__nfet_01v8  w=24   l=0.15 nf=4
+      ad=3.48 as=5.22 pd=26.3 ps=39.5
XMINN  PDP  DINN CS   VSS  sky130_fd_pr__nfet_01v8  w=24   l=0.15 nf=4
+      ad=3.48 as=5.22 pd=26.3 ps=39.5

* tail
* scaled from the bias diode, so itail / 100 uA times its width
XMT    CS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w={10*itail/100u} l=0.5 nf=8
+      ad={10*itail/100u*0.145} as={10*itail/100u*0.163}
+      pd={10*itail/100u+8} ps={10*itail/100u+10}

* loads
* 139 ohm (2.8 squares of 49.6 ohm) gives 0.25 V of swing at 1.8 mA.
* A larger swing steepens the edges but raises overshoot past 8 percent.
XRLP   VDD  PDP  sky130_fd_pr__res_generic_po w=4.5 l=12.6
XRLN   VDD  PDN  sky130_fd_pr__res_generic_po w=4.5 l=12.6

* wire loads
CWP    PDP  VSS  12f
CWN    PDN  VSS  12f
CWS    CS   VSS  8f

.ends predriver

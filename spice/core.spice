* ---------------------------------------------------------------------------
* core.spice    current switch, switched tail, divider and sense replica
* ---------------------------------------------------------------------------

.subckt core OUT OUTB GP GN VH VL VGT SNS XREF VSS

* ---------------------------------------------------------------- switch pair
* L = 0.2 um, because at 0.15 um the cathode moved node A 27 mV per 0.3 V
* at ff, -20 C through drain-induced barrier lowering, and the divider
* passed a quarter of that to the tail (9 mV at 0.2 um, device sweep).
* 520 um keeps W/L near that of the former 400 um x 0.15 um, so the
* overdrive stays near 0.1 V at 8 mA and node A as high as the ss, -20 C
* headroom chain allows. Fingers of 13 um, the replica switch's own, so the
* replicas sit among them.
XM1    OUT  GP   A    VSS  sky130_fd_pr__nfet_01v8_lvt  w=520 l=0.2 nf=40
+      ad=75.4 as=81.9 pd=532 ps=559
XM2    OUTB GN   A    VSS  sky130_fd_pr__nfet_01v8_lvt  w=520 l=0.2 nf=40
+      ad=75.4 as=81.9 pd=532 ps=559

* ---------------------------------------------------------------- tail
* Twenty units of 70 um at L = 0.35, 400 uA each, Vdsat near 0.11 V for
* the ss, -20 C margin. Twice the area of a 50 um x 0.25 um unit, because
* the sense replica's tail unit carried most of the ratio's mismatch.
* Separate instances, because copies made with m share one mismatch draw.
XT1   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT2   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT3   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT4   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT5   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT6   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT7   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT8   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT9   A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT10  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT11  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT12  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT13  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT14  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT15  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT16  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT17  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT18  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT19  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XT20  A    TG   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2

* ---------------------------------------------------------------- divider
* Each unit is 4.28 k from VGT to TG and 38.5 k from TG to A, a DC share
* of 0.10. The cathode moves node A through the on switch's drain-induced
* barrier lowering, and the DC share sets how much of that reaches the tail
* (drift bench). The 42.8 k in all draws about 6 uA a unit from VGT at tt,
* and the 0.69 um width keeps the replica's divider from adding mismatch.
* An ohmic divider fast enough alone would need about 60 ohm in all and
* 10 mA of DC current, so a speed-up capacitor is placed across each bottom
* resistor. It sets the share at the crossover, which deepens the tail dip
* and shortens the fall: 5.5 um square passes 0.36 of A above 1 GHz against
* the tail gate's capacitance (AC check at tt, one unit), and the drawing's
* 5.5 fF from A to TG per unit lifts that to 0.37 on the extracted core. The
* share settles back to 0.10 with a time constant of about 1.5 ns at tt
* (the model bench's fit of TG over A), (R_top // R_bot) times the tail
* gate and the capacitor. The capacitor's top plate (first
* terminal) is on A, so the bottom plate's substrate capacitance lands on
* the tail gate and not on node A.
XRT1   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT2   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT3   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT4   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT5   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT6   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT7   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT8   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT9   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT10  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT11  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT12  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT13  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT14  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT15  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT16  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT17  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT18  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT19  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRT20  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRB1   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB2   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB3   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB4   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB5   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB6   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB7   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB8   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB9   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB10  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB11  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB12  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB13  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB14  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB15  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB16  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB17  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB18  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB19  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XRB20  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XCB1   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB2   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB3   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB4   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB5   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB6   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB7   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB8   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB9   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB10   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB11   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB12   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB13   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB14   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB15   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB16   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB17   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB18   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB19   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCB20   A    TG   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* ---------------------------------------------------------------- sense replica
* One switch unit at 1/20 width with its gate on VH, one tail unit and one
* divider unit, biased at every moment. Its drain SNS goes to the mux.
XMR    SNS  VH   AR   VSS  sky130_fd_pr__nfet_01v8_lvt  w=26 l=0.2 nf=2
+      ad=3.77 as=7.54 pd=27.2 ps=54.4
* Off partner on VL, the switch gates' low level, at twice the unit. The
* laser's step loses the off switch's leakage twice, once from the tail
* while the data is high and once more in the laser's low level while the
* data is low, so the replica subtracts it twice (1% at tt, 3.4% at ff,
* 85 C, 1.71 V, corner bench). Its drain returns on OUTB, as the main off
* switch's does.
XMRO   OUTB VL   AR   VSS  sky130_fd_pr__nfet_01v8_lvt  w=52 l=0.2 nf=4
+      ad=7.54 as=11.31 pd=54.4 ps=81.6
XTR    AR   TGR  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XRTR   VGT  TGR  VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRBR   TGR  AR   VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XCBR   AR   TGR  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* ---------------------------------------------------------------- bias replica
* The same units again. IREF less the DAC current enters its drain
* XREF, so its switch current, not its tail current, is what the mirror
* loop holds. The divider current then cancels in the ratio, and the sense
* replica's drain level never reaches the bias.
XMB    XREF VH   AB   VSS  sky130_fd_pr__nfet_01v8_lvt  w=26 l=0.2 nf=2
+      ad=3.77 as=7.54 pd=27.2 ps=54.4
* off partner at twice the unit, as the sense replica's
XMBO   OUTB VL   AB   VSS  sky130_fd_pr__nfet_01v8_lvt  w=52 l=0.2 nf=4
+      ad=7.54 as=11.31 pd=54.4 ps=81.6
XTB    AB   TGB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XRTB   VGT  TGB  VSS  sky130_fd_pr__res_high_po w=0.69 l=7.97
XRBB   TGB  AB   VSS  sky130_fd_pr__res_high_po w=0.69 l=80.63
XCBB   AB   TGB  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

.ends core

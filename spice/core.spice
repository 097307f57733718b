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
* Each unit is 10.7 k from VGT to TG and 32.1 k from TG to A (k = 0.25),
* 0.69 um wide so that the replica's divider adds little mismatch. An ohmic
* divider fast enough alone would need about 60 ohm in all and 10 mA of DC
* current on the tail gate, so a speed-up capacitor is placed across each
* bottom resistor. With the tail's own Cgd, 3.6 um square matches the top
* resistor's time constant, so the share of A reaching TG is 0.25 from DC to
* 10 GHz within 1% (AC check at tt, one unit). The drawing adds 3.8 fF from
* A to TG per unit, main and replica alike, which lifts the share above
* 1 GHz to 0.263 on the extracted core (same check). The capacitor's top plate
* (first terminal) is on A, so the bottom plate's substrate capacitance lands
* on the tail gate and not on node A.
XRT1   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT2   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT3   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT4   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT5   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT6   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT7   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT8   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT9   VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT10  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT11  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT12  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT13  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT14  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT15  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT16  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT17  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT18  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT19  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRT20  VGT  TG   VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRB1   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB2   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB3   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB4   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB5   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB6   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB7   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB8   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB9   TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB10  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB11  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB12  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB13  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB14  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB15  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB16  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB17  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB18  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB19  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XRB20  TG   A    VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XCB1   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB2   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB3   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB4   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB5   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB6   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB7   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB8   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB9   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB10   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB11   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB12   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB13   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB14   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB15   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB16   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB17   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB18   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB19   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XCB20   A    TG   sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* ---------------------------------------------------------------- sense replica
* One switch unit at 1/20 width with its gate on VH, one tail unit and one
* divider unit, biased at every moment. Its drain SNS goes to the mux.
XMR    SNS  VH   AR   VSS  sky130_fd_pr__nfet_01v8_lvt  w=26 l=0.2 nf=2
+      ad=3.77 as=7.54 pd=27.2 ps=54.4
* Off partner on VL, the switch gates' low level. It takes the share of the
* tail that the main off switch takes (about 1% at tt), so the ratio does
* not carry it. Its drain returns on OUTB, as the main off switch's does.
XMRO   OUTB VL   AR   VSS  sky130_fd_pr__nfet_01v8_lvt  w=26 l=0.2 nf=2
+      ad=3.77 as=7.54 pd=27.2 ps=54.4
XTR    AR   TGR  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XRTR   VGT  TGR  VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRBR   TGR  AR   VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XCBR   AR   TGR  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* ---------------------------------------------------------------- bias replica
* The same units again. IREF less the DAC current enters its drain
* XREF, so its switch current, not its tail current, is what the mirror
* loop holds. The divider current then cancels in the ratio, and the sense
* replica's drain level never reaches the bias.
XMB    XREF VH   AB   VSS  sky130_fd_pr__nfet_01v8_lvt  w=26 l=0.2 nf=2
+      ad=3.77 as=7.54 pd=27.2 ps=54.4
XMBO   OUTB VL   AB   VSS  sky130_fd_pr__nfet_01v8_lvt  w=26 l=0.2 nf=2
+      ad=3.77 as=7.54 pd=27.2 ps=54.4
XTB    AB   TGB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=70 l=0.35 nf=2 ad=10.15 as=20.3 pd=70.6 ps=141.2
XRTB   VGT  TGB  VSS  sky130_fd_pr__res_high_po w=0.69 l=21.6
XRBB   TGB  AB   VSS  sky130_fd_pr__res_high_po w=0.69 l=67.0
XCBB   AB   TGB  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

.ends core

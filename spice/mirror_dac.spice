* ---------------------------------------------------------------------------
* mirror_dac.spice    tail reference, VGT buffer and 5-bit trim DAC
* ---------------------------------------------------------------------------

.subckt mirror_dac VDD VSS IREF BUFIN VBN VGT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ---------------------------------------------------------------- VGT buffer
* Body on the source in its own p-well, and 200 um wide at about 4 uA/um, so
* the IREF node stays near VDD - 0.2 V at ss, 1.71 V, -20 C, where the
* reference source still needs room. It supplies every divider's DC current
* and the sink lets it absorb a reversed one.
* Its gate is the port BUFIN, tied to IREF at the top level, so that the
* loop bench can break the loop there.
XBUF   VDD  BUFIN VGT VGT  sky130_fd_pr__nfet_01v8_lvt  w=200 l=0.5 nf=10
+      ad=29 as=32 pd=220 ps=242
* p-well junction, 300 um2 as a fixed 100 fF, as in level_shift
CDWB   VGT  VDD  100f
XSB    VGT  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=50 l=0.5 nf=5
+      ad=7.25 as=8.7 pd=60 ps=72

* ---------------------------------------------------------------- loop capacitors
* CX sets the dominant pole at the bias replica's drain (IREF). CVGT holds VGT still
* while the dividers carry the dip.
XCX    IREF VSS  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCVGT  VGT  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- trim DAC
* Binary weights of one unit sink of 5.5 uA on VBN. The unit is four
* 2.8 um x 0.5 um devices in series rather than one 0.55 um device, which
* gave 4.6 to 5.0 uA from its narrow-width effect and about 11 percent of
* mismatch sigma.
XD0A   N0   VBN  D0B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=1
XD0B   D0B  VBN  D0C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=1
XD0C   D0C  VBN  D0D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=1
XD0D   D0D  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=1
XD1A   N1   VBN  D1B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=2
XD1B   D1B  VBN  D1C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=2
XD1C   D1C  VBN  D1D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=2
XD1D   D1D  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=2
XD2A   N2   VBN  D2B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=4
XD2B   D2B  VBN  D2C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=4
XD2C   D2C  VBN  D2D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=4
XD2D   D2D  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=4
XD3A   N3   VBN  D3B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=8
XD3B   D3B  VBN  D3C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=8
XD3C   D3C  VBN  D3D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=8
XD3D   D3D  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=8
XD4A   N4   VBN  D4B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=16
XD4B   D4B  VBN  D4C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=16
XD4C   D4C  VBN  D4D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=16
XD4D   D4D  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2 m=16

* bit switches
XW0    IREF TRIM0 N0  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m=1
XW1    IREF TRIM1 N1  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m=2
XW2    IREF TRIM2 N2  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m=4
XW3    IREF TRIM3 N3  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m=8
XW4    IREF TRIM4 N4  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m=16

* ---------------------------------------------------------------- wire loads
CWX    IREF VSS  30f

.ends mirror_dac

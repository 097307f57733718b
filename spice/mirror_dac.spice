* ---------------------------------------------------------------------------
* mirror_dac.spice    tail reference, VGT buffer and 5-bit trim DAC
* ---------------------------------------------------------------------------

.subckt mirror_dac VDD VSS IREF BUFIN VBN VGT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* Every level in this cell that reaches VGT or the IREF pin is referenced to
* VSS. The pfet sources are cascoded and their gates ride on VDD, so a step
* of VDD leaves their currents unchanged. The one intended path from VDD is
* the feed-forward (XRC, XCFF).

* ---------------------------------------------------------------- bias
* 40 k and 1.8 pF keep the kicks on VBN out of the bias. A code change
* kicks VBN by 12 mV, and with 0.2 pF the current then sagged 1.3% 35 ns
* later, against 0.28% with 1.8 pF (scratch deck of a code step from 0 to
* 18, tt, extracted core).
XRF    VBN    VBNF   VSS  sky130_fd_pr__res_high_po w=0.35 l=40
XCF    VBNF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 40 uA for the pfet bias, at L = 2 for a small drain coefficient
XBS    BSC    VBNF   VSS  VSS  sky130_fd_pr__nfet_01v8  w=10 l=2
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
* Cascode with its gate on ZG, near 1 V and still. 20 um keeps XBS above
* 0.3 V of Vds at ss, -20 C.
XBSC   VCP    ZG     BSC  VSS  sky130_fd_pr__nfet_01v8_lvt  w=20 l=0.5
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
* pfet gate bias VBP, 2.5 uA/um, the density of the sources it sets
XBD    VBP    VBP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=16 l=1
+      ad=4.64 as=4.64 pd=32.58 ps=32.58
* 6.5 k puts VCP 0.26 to 0.33 V below VBP, the Vsd left to XPA and XPB
XRCAS  VBP    VCP    VSS  sky130_fd_pr__res_high_po w=1 l=20
* Both gate lines follow VDD through 0.2 pF each, so that the sources and
* cascodes keep their current through a fast step.
XCBP   VBP    VDD    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP   VCP    VDD    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- pin reference
* PINREF must not follow VDD, because the bias replica's drain sits on it
* while the main switch's drain, the cathode, does not move with VDD. It is
* an nfet Vgs multiplied by 1 + 36/107, fed with 20 uA from a cascoded pfet
* source. The multiplier's output resistance is near 20 kohm, so the feed
* current must hold within about 0.1% over the step.
* 20 uA, at L = 2 for a small drain coefficient
XPS    PSC    VBNF   VSS  VSS  sky130_fd_pr__nfet_01v8  w=5 l=2
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
* Native cascode of XPS on XPS's own gate line, so that PINREF starts from
* VBN alone. Its Vgs near 0.2 V leaves XPS 0.6 V of Vds.
XPSC   PCG    VBNF   PSC  VSS  sky130_fd_pr__nfet_03v3_nvt  w=10 l=0.6
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
* XPD, XPO and XPOC are alike, 128 um x 2 um at 0.16 uA/um, in weak
* inversion so that XPO and XPOC each saturate with about 0.15 V. XRPC
* drops 0.2 V under XPD, which is XPO's Vsd, and XPOC keeps the rest.
XPD    PRD    PRD    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=128 l=2 nf=8
+      ad=18.6 as=23.2 pd=130.3 ps=162.9
XRPC   PRD    PCG    VSS  sky130_fd_pr__res_high_po w=1 l=26
XPO    POC    PRD    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=128 l=2 nf=8
+      ad=18.6 as=23.2 pd=130.3 ps=162.9
XPOC   PINREF PCG    POC  VDD  sky130_fd_pr__pfet_01v8_lvt  w=128 l=2 nf=8
+      ad=18.6 as=23.2 pd=130.3 ps=162.9
* Vgs multiplier. 2 um x 4 um at about 10 uA sits near the zero-temperature
* point of nfet_01v8.
XZ     PINREF ZG     VSS  VSS  sky130_fd_pr__nfet_01v8  w=2 l=4
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XRZT   PINREF ZG     VSS  sky130_fd_pr__res_high_po w=0.35 l=36
XRZB   ZG     VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=107
* holds PINREF still against the pair's gate coupling
XCREF  PINREF VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- pin amplifier
* Folded cascode with an nfet mirror, so its output current into BUFG is the
* pair's difference alone and neither the pfet sources nor VDD set it. XRL
* returns BUFG to the mirror's own node OA, which sets the gain (about 3.4
* with the pair) and the DC level, both referenced to VSS. The gate of XNA
* is the port BUFIN, tied to IREF at the top level, so that the loop bench
* can break the loop there.
* 40 um each at about 160 uA, the gain of the first pass
XNA    FA     BUFIN  PAIRS VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.5
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
XNB    FB     PINREF PAIRS VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.5
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1.75 k tail, about 330 uA
XRT    PAIRS  VSS    VSS  sky130_fd_pr__res_high_po w=1 l=4.3
* 450 uA, more than the whole tail, so that XCA never cuts off
XPA    FA     VBP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=180 l=1 nf=12
+      ad=26.1 as=30.4 pd=183.5 ps=214.1
* XPA's current plus the DC part of the feed-forward current in XRC
XPB    FB     VBP    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=280 l=1 nf=18
+      ad=40.6 as=45.1 pd=285.2 ps=316.9
* cascodes, 100 um so that XCB keeps 0.3 V at ss, -20 C with BUFG at 1.1 V
XCA    OA     VCP    FA   VDD  sky130_fd_pr__pfet_01v8_lvt  w=100 l=0.5 nf=10
+      ad=14.5 as=17.4 pd=102.9 ps=123.5
XCB    BUFG   VCP    FB   VDD  sky130_fd_pr__pfet_01v8_lvt  w=100 l=0.5 nf=10
+      ad=14.5 as=17.4 pd=102.9 ps=123.5
* Mirror, 30 um x 1 um at about 500 uA. The Vgs near 0.95 V puts OA, and so
* BUFG, near the level that the native buffer needs.
XMA    OA     OA     VSS  VSS  sky130_fd_pr__nfet_01v8  w=30 l=1 nf=2
+      ad=4.35 as=8.7 pd=30.58 ps=61.16
XMB    BUFG   MBG    VSS  VSS  sky130_fd_pr__nfet_01v8  w=30 l=1 nf=2
+      ad=4.35 as=8.7 pd=30.58 ps=61.16
* 1 k between the mirror gates, so that XCFF's kick lands on XMB alone
XRG    OA     MBG    VSS  sky130_fd_pr__res_high_po w=1 l=3
* 2.8 k load, the first pass's value, which keeps the pole of BUFG well
* above the loop's crossover
XRL    BUFG   OA     VSS  sky130_fd_pr__res_high_po w=1 l=8.6

* ---------------------------------------------------------------- feed-forward of VDD
* The switch gates' high level follows VDD, so node A rises about 44 mV for
* 50 mV of VDD, and the divider passes 0.36 of that to the tail gate at once
* and 0.10 once its capacitor has settled. XRC
* feeds a current proportional to VDD into OA, which XMB mirrors out of
* BUFG, and XCFF adds a kick on XMB's gate during a fast step, because BUFG
* and the buffer cannot react within the step otherwise.
* 3.6 k. VGT falls 16 mV for 50 mV of VDD while the pin moves 3 mV and the
* current 0.06% (scratch DC sweep, four corners, extracted core).
XRC    VDD    OA     VSS  sky130_fd_pr__res_high_po w=1 l=11
* 0.13 pF. With the divider's 0.36 share at the crossover, 10 um overshot
* to 27% a few ns after the step at ss_cold and 8 um gave 19.6%, no worse
* than no kick at all at tt and ff (supply bench, extracted core).
XCFF   VDD    MBG    sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ---------------------------------------------------------------- VGT buffer
* Native nfet, Vgs 0.14 to 0.26 V at 0.6 to 0.85 mA, so that BUFG sits low
* enough for the folded cascode at ss, -20 C. Its body is the substrate, so
* no p-well junction couples VDD into VGT. L = 0.6 um, because the 0.5 um
* bin's threshold differs by 0.25 V.
XBUF   VDD    BUFG   VGT  VSS  sky130_fd_pr__nfet_03v3_nvt  w=200 l=0.6 nf=10
+      ad=29 as=34.8 pd=202.9 ps=243.5
* 500 uA sink, so that the buffer also absorbs a reversed divider current
XSB    VGT    VBN    VSS  VSS  sky130_fd_pr__nfet_01v8  w=50 l=0.5 nf=5
+      ad=7.25 as=8.7 pd=60 ps=72

* ---------------------------------------------------------------- loop capacitors
* CX sets the dominant pole at the bias replica's drain (IREF), 36 pF in
* twelve MIM units of 39 um square, because KLayout's capm.6 allows at most
* 40 um a unit. 45 ohm of poly in series with it puts a zero near 100 MHz,
* which lifts the margin at ff with res high. CVGT holds VGT still while
* the dividers carry the dip.
XCX1   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX2   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX3   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX4   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX5   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX6   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX7   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX8   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX9   IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX10  IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX11  IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCX12  IREF   CXZ    sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XRZ    CXZ    VSS    sky130_fd_pr__res_generic_po w=10 l=9
XCVGT  VGT    VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- trim DAC
* Binary weights of one unit sink of 5.5 uA on VBN. The unit is four
* 2.8 um x 0.5 um devices in series rather than one 0.55 um device, which
* gave 4.6 to 5.0 uA from its narrow-width effect and about 11 percent of
* mismatch sigma. Every unit is its own instance, because copies made with m
* share one mismatch draw.

* bit 0, 1 unit
XD0U1A   N0     VBN  D0U1B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD0U1B   D0U1B  VBN  D0U1C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD0U1C   D0U1C  VBN  D0U1D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD0U1D   D0U1D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2

* bit 1, 2 units
XD1U1A   N1     VBN  D1U1B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD1U1B   D1U1B  VBN  D1U1C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD1U1C   D1U1C  VBN  D1U1D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD1U1D   D1U1D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD1U2A   N1     VBN  D1U2B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD1U2B   D1U2B  VBN  D1U2C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD1U2C   D1U2C  VBN  D1U2D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD1U2D   D1U2D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2

* bit 2, 4 units
XD2U1A   N2     VBN  D2U1B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U1B   D2U1B  VBN  D2U1C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U1C   D2U1C  VBN  D2U1D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U1D   D2U1D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U2A   N2     VBN  D2U2B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U2B   D2U2B  VBN  D2U2C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U2C   D2U2C  VBN  D2U2D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U2D   D2U2D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U3A   N2     VBN  D2U3B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U3B   D2U3B  VBN  D2U3C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U3C   D2U3C  VBN  D2U3D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U3D   D2U3D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U4A   N2     VBN  D2U4B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U4B   D2U4B  VBN  D2U4C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U4C   D2U4C  VBN  D2U4D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD2U4D   D2U4D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2

* bit 3, 8 units
XD3U1A   N3     VBN  D3U1B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U1B   D3U1B  VBN  D3U1C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U1C   D3U1C  VBN  D3U1D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U1D   D3U1D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U2A   N3     VBN  D3U2B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U2B   D3U2B  VBN  D3U2C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U2C   D3U2C  VBN  D3U2D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U2D   D3U2D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U3A   N3     VBN  D3U3B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U3B   D3U3B  VBN  D3U3C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U3C   D3U3C  VBN  D3U3D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U3D   D3U3D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U4A   N3     VBN  D3U4B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U4B   D3U4B  VBN  D3U4C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U4C   D3U4C  VBN  D3U4D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U4D   D3U4D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U5A   N3     VBN  D3U5B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U5B   D3U5B  VBN  D3U5C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U5C   D3U5C  VBN  D3U5D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U5D   D3U5D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U6A   N3     VBN  D3U6B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U6B   D3U6B  VBN  D3U6C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U6C   D3U6C  VBN  D3U6D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U6D   D3U6D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U7A   N3     VBN  D3U7B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U7B   D3U7B  VBN  D3U7C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U7C   D3U7C  VBN  D3U7D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U7D   D3U7D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U8A   N3     VBN  D3U8B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U8B   D3U8B  VBN  D3U8C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U8C   D3U8C  VBN  D3U8D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD3U8D   D3U8D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2

* bit 4, 16 units
XD4U1A   N4     VBN  D4U1B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U1B   D4U1B  VBN  D4U1C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U1C   D4U1C  VBN  D4U1D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U1D   D4U1D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U2A   N4     VBN  D4U2B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U2B   D4U2B  VBN  D4U2C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U2C   D4U2C  VBN  D4U2D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U2D   D4U2D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U3A   N4     VBN  D4U3B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U3B   D4U3B  VBN  D4U3C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U3C   D4U3C  VBN  D4U3D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U3D   D4U3D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U4A   N4     VBN  D4U4B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U4B   D4U4B  VBN  D4U4C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U4C   D4U4C  VBN  D4U4D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U4D   D4U4D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U5A   N4     VBN  D4U5B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U5B   D4U5B  VBN  D4U5C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U5C   D4U5C  VBN  D4U5D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U5D   D4U5D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U6A   N4     VBN  D4U6B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U6B   D4U6B  VBN  D4U6C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U6C   D4U6C  VBN  D4U6D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U6D   D4U6D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U7A   N4     VBN  D4U7B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U7B   D4U7B  VBN  D4U7C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U7C   D4U7C  VBN  D4U7D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U7D   D4U7D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U8A   N4     VBN  D4U8B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U8B   D4U8B  VBN  D4U8C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U8C   D4U8C  VBN  D4U8D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U8D   D4U8D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U9A   N4     VBN  D4U9B  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U9B   D4U9B  VBN  D4U9C  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U9C   D4U9C  VBN  D4U9D  VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U9D   D4U9D  VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U10A  N4     VBN  D4U10B VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U10B  D4U10B VBN  D4U10C VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U10C  D4U10C VBN  D4U10D VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U10D  D4U10D VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U11A  N4     VBN  D4U11B VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U11B  D4U11B VBN  D4U11C VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U11C  D4U11C VBN  D4U11D VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U11D  D4U11D VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U12A  N4     VBN  D4U12B VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U12B  D4U12B VBN  D4U12C VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U12C  D4U12C VBN  D4U12D VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U12D  D4U12D VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U13A  N4     VBN  D4U13B VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U13B  D4U13B VBN  D4U13C VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U13C  D4U13C VBN  D4U13D VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U13D  D4U13D VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U14A  N4     VBN  D4U14B VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U14B  D4U14B VBN  D4U14C VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U14C  D4U14C VBN  D4U14D VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U14D  D4U14D VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U15A  N4     VBN  D4U15B VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U15B  D4U15B VBN  D4U15C VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U15C  D4U15C VBN  D4U15D VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U15D  D4U15D VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U16A  N4     VBN  D4U16B VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U16B  D4U16B VBN  D4U16C VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U16C  D4U16C VBN  D4U16D VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2
XD4U16D  D4U16D VBN  VSS    VSS  sky130_fd_pr__nfet_01v8  w=2.8 l=0.5 ad=0.81 as=0.81 pd=6.2 ps=6.2

* bit switches
* one device a bit, 0.42 um per unit at minimum length
XW0    IREF TRIM0 N0  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XW1    IREF TRIM1 N1  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2    IREF TRIM2 N2  VSS  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XW3    IREF TRIM3 N3  VSS  sky130_fd_pr__nfet_01v8  w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XW4    IREF TRIM4 N4  VSS  sky130_fd_pr__nfet_01v8  w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* ---------------------------------------------------------------- wire loads
CWX    IREF VSS  30f
* Lines added with the folded amplifier and PINREF at 0.1 fF/um, met1 or
* met2 0.5 um wide over field (the kit's area and fringe capacitance)
* fold output to the native buffer's gate, about 80 um
CWBUFG BUFG   VSS  8f
* mirror node to XRL, XRG and XRC, about 40 um
CWOA   OA     VSS  4f
* pair drains up to the pfet sources and cascodes in their n-well, about 40 um
CWFA   FA     VSS  4f
CWFB   FB     VSS  4f
* XRG to XMB's gate and XCFF, about 30 um
CWMBG  MBG    VSS  3f
* multiplier output to XCREF and the pair gate XNB, about 60 um
CWPIN  PINREF VSS  6f
* multiplier tap to XRZT, XRZB and the bias cascode XBSC, about 80 um
CWZG   ZG     VSS  8f
* feed to its native cascode, about 15 um between unlike devices
CWPSC  PSC    VSS  1.5f
* native cascode to XRPC and XPOC's gate, about 40 um
CWPCG  PCG    VSS  4f
* XPD to XRPC and XPO's gate, about 30 um
CWPRD  PRD    VSS  3f
* XPO to its cascode XPOC, about 10 um
CWPOC  POC    VSS  1f
* filtered bias to XCF and the gates of XBS, XPS and XPSC, about 60 um
CWVBNF VBNF   VSS  6f
* XBS to its lvt cascode XBSC, about 10 um
CWBSC  BSC    VSS  1f
* cascode gate line to XRCAS, XCCP, XCA and XCB, about 80 um
CWVCP  VCP    VSS  8f
* source gate line to XBD, XRCAS, XCBP, XPA and XPB, about 80 um
CWVBP  VBP    VSS  8f

.ends mirror_dac

* ---------------------------------------------------------------------------
* mirror_dac.spice    tail reference, VGT buffer and 5-bit trim DAC
* ---------------------------------------------------------------------------

.subckt mirror_dac VDD VSS IREF BUFIN VBN VGT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ---------------------------------------------------------------- pin reference
* PINREF must not follow VDD, because the bias replica's drain sits on it
* while the main switch's drain, the cathode, does not move with VDD. It is
* an nfet Vgs multiplied by 1 + 36/107 and fed from a mirror of IBIAS. It
* sits at 1.275 to 1.393 V over the locked corners, within the cathode's
* on-levels of 1.25 to 1.55 V, and moves 0.8 to 4.2 mV for 50 mV of VDD
* (supply bench).
* The 40 k filter on the mirror's gate keeps the data's kicks on VBN out.
XRF    VBN    VBNF   VSS  sky130_fd_pr__res_high_po w=0.35 l=40
XCF    VBNF   VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 20 uA, at L = 2 for a small drain-voltage coefficient
XPS    PRD    VBNF   VSS  VSS  sky130_fd_pr__nfet_01v8  w=5 l=2
+      ad=1.45 as=1.45 pd=10.6 ps=10.6
* pfet mirror, 16 um x 2 um so that XPO keeps 0.3 V of Vsd at 1.71 V
XPD    PRD    PRD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=16 l=2
+      ad=4.64 as=4.64 pd=32.6 ps=32.6
XPO    PINREF PRD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=16 l=2
+      ad=4.64 as=4.64 pd=32.6 ps=32.6
* Vgs multiplier. 2 um x 4 um at about 10 uA sits near the zero-temperature
* point of nfet_01v8, so PINREF drifts only about 0.3 mV/K.
XZ     PINREF ZG     VSS  VSS  sky130_fd_pr__nfet_01v8  w=2 l=4
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
XRZT   PINREF ZG     VSS  sky130_fd_pr__res_high_po w=0.35 l=36
XRZB   ZG     VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=107
* holds PINREF still against the pair's gate coupling
XCREF  PINREF VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- pin amplifier
* The IREF pin is compared with PINREF and the difference drives the VGT
* buffer, so the pin no longer sits one follower drop above VGT. The gate of
* XNA is the port BUFIN, tied to IREF at the top level, so that the loop
* bench can break the loop there.
* 40 um each. The gain into the loads is about 2 at tt and ss and 1.3 at
* ff, read from the pin's move of 24 and 38 mV for 50 mV of VDD (supply
* bench).
XNA    PAIRD  BUFIN  PAIRS VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.5
+      ad=11.6 as=11.6 pd=80.6 ps=80.6
XNB    BUFG   PINREF PAIRS VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.5
+      ad=11.6 as=11.6 pd=80.6 ps=80.6
* 1.75 k tail. PINREF no longer rises with VDD at ff, where BUFG sits
* lowest, and 2 k left XNA nearly off there (supply bench, ff_cold: 20%
* below 20 ns after the step). Less than 1.75 k costs the IREF pin its
* 250 mV of headroom at ss.
XRT    PAIRS  VSS    VSS  sky130_fd_pr__res_high_po w=1 l=4.3
* 2.7 k loads let BUFG fall about 0.9 V below VDD, which the buffer needs at
* ff_cold, and keep the pole of BUFG, which carries the buffer's gate, well
* above the loop's crossover.
XRA    VDD    PAIRD  VSS  sky130_fd_pr__res_high_po w=1 l=7.08
XRB    VDD    BUFG   VSS  sky130_fd_pr__res_high_po w=1 l=7.08

* ---------------------------------------------------------------- VGT buffer
* Body on the source in its own p-well, 200 um wide at about 4 uA/um. It
* supplies every divider's DC current and the sink lets it absorb a reversed
* one.
XBUF   VDD  BUFG VGT VGT  sky130_fd_pr__nfet_01v8_lvt  w=200 l=0.5 nf=10
+      ad=29 as=32 pd=220 ps=242
* p-well junction, 300 um2 as a fixed 100 fF, as in level_shift
CDWB   VGT  VDD  100f
XSB    VGT  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8  w=50 l=0.5 nf=5
+      ad=7.25 as=8.7 pd=60 ps=72

* ---------------------------------------------------------------- loop capacitors
* CX sets the dominant pole at the bias replica's drain (IREF), 36 pF with
* the amplifier's gain of about 3. 45 ohm of poly in series with it puts a
* zero near 100 MHz, which lifts the margin at ff with res high from 59 to
* 82 degrees (loop bench, crossing corner). CVGT holds VGT still while the
* dividers carry the dip.
XCX    IREF CXZ  sky130_fd_pr__cap_mim_m3_1 w=135 l=135
XRZ    CXZ  VSS  sky130_fd_pr__res_generic_po w=10 l=9
XCVGT  VGT  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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

.ends mirror_dac

* sortail core alone: DC sense ratio with the laser side on

* ---------------------------------------------------------------- levels
* Switch gates as the followers leave them in a run of ones, drains at the
* laser's and the tester's levels. gate_high and vgt_level come from the
* corner, and the low gate sits a full predriver swing below the high one.
* VL, the off partners' gate, is held at that low level.
.param gate_low  = {gate_high - 0.25}
.param cathode   = 1.4
.param mux_drop  = 0.12

* ---------------------------------------------------------------- sources
VDD    vdd   0     {vdd}
VGP    gp_s  0     {gate_high}
RGP    gp_s  gp    37
VGN    gn_s  0     {gate_low}
RGN    gn_s  gn    37
VVH    vh_s  0     {gate_high}
RVH    vh_s  vh    500
VVL    vl_s  0     {gate_low}
RVL    vl_s  vl    500
VVGT   vgt_s 0     {vgt_level}
RVGT   vgt_s vgt   100

* laser on OUT, 20 ohm return on OUTB, tester through the mux on SNS
VLAS   las   0     {cathode + 0.16}
RLAS   las   out   20
ROB    vdd   outb  20
VSNS   sns_s 0     {cathode + mux_drop}
RSNS   sns_s sns   300
VXREF  xref_s 0    {cathode - 0.05}
RXREF  xref_s xref 1k

Xcore  out outb gp gn vh vl vgt sns xref 0 core

.control
set num_threads=1
op
let imod = -i(vlas)
let isense = -i(vsns)
let ratio_err_pct = 100 * (imod / (20 * isense) - 1)
let imod_ma = 1000 * imod
let isense_ua = 1e6 * isense
print ratio_err_pct imod_ma isense_ua
.endc
.end

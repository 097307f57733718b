* sortail loop bench: mirror loop gain broken at the pin amplifier's input

* ---------------------------------------------------------------- circuit
.include spice/predriver.spice
.include spice/level_shift.spice
.include spice/core.spice
.include spice/mirror_dac.spice
.include spice/atest_mux.spice
.include benches/laser.spice

* ---------------------------------------------------------------- supplies, references, inputs
VDD    vdd   0  {vdd}
VLAS   anode 0  {vlaser}
IREF   vdd   x     500u
IBIAS  vdd   ibias 100u

* data held at one, behind the source's 50 ohm
VDP    dp_src vdd 0
VDN    dn_src vdd -0.4
RDP    dp_src dinp 50
RDN    dn_src dinn 50

* reset code 18 and normal mode, as the register leaves them
VT4    trim4 0 {vdd}
VT3    trim3 0 0
VT2    trim2 0 0
VT1    trim1 0 {vdd}
VT0    trim0 0 0
VTEST  test  0 0

* ---------------------------------------------------------------- driver leaves
XPRE   vdd 0 dinp dinn ibias pdp pdn pl refgate refgate         predriver
XLS    vdd 0 pdp pdn pl ibias gp gn vh vl                       level_shift
XCORE  out outb gp gn vh vl vgt sns x 0                         core
XMIR   vdd 0 x bufin ibias vgt trim0 trim1 trim2 trim3 trim4    mirror_dac
XMUX   vdd 0 test sns atest                                     atest_mux
XROFF  vdd outb sky130_fd_pr__res_generic_po w=10 l=4.03
XLAS   out anode 0 laser_load

* ---------------------------------------------------------------- loop break
* Middlebrook's double injection at the pin amplifier's input: VINJ in series
* from the drain node x to the gate, IINJ into x.
VINJ   bufin x  dc 0 ac 1
IINJ   0     x  dc 0 ac 0

.control
set num_threads=1
ac dec 40 1k 10g
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 40 1k 10g

* T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = -ireturn / iforward, multiplied
* through by iforward so that a gate drawing no current (Ti infinite) leaves
* T = Tv instead of a division by zero
let tv = -ac1.v(x)/ac1.v(bufin)
let iforward = -ac2.i(vinj)
let ireturn = iforward - 1
let loop_gain = (-tv*ireturn - iforward)/(tv*iforward - ireturn + 2*iforward)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
settype decibel gain_db
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at find phase_deg at=unity_hz
meas ac dc_gain_db find gain_db at=1k
let phase_margin = 180 + phase_at
echo "phase_margin_deg = $&phase_margin"
let unity_mhz = unity_hz/1e6
echo "unity_gain_mhz = $&unity_mhz"
.endc
.end

* sortail swing bench: swing reference loop gain and power-up

* ---------------------------------------------------------------- circuit
.include spice/predriver.spice
.include spice/level_shift.spice
.include spice/core.spice
.include spice/mirror_dac.spice
.include spice/atest_mux.spice
.include benches/laser.spice

* ---------------------------------------------------------------- supplies, references, inputs
* Full values for the operating point and the AC runs. In the transient,
* VDD, IREF, IBIAS and the high trim lines rise together from 0 in 1 us.
VDD    vdd   0      dc {vdd} pwl(0 0 1u {vdd})
VLAS   anode 0      {vlaser}
IREF   vdd   x      dc 500u  pwl(0 0 1u 500u)
IBIAS  vdd   ibias  dc 100u  pwl(0 0 1u 100u)

* data held at one, behind the source's 50 ohm
VDP    dp_src vdd 0
VDN    dn_src vdd -0.4
RDP    dp_src dinp 50
RDN    dn_src dinn 50

* reset code 18 and normal mode, as the register leaves them
VT4    trim4 0 dc {vdd} pwl(0 0 1u {vdd})
VT3    trim3 0 0
VT2    trim2 0 0
VT1    trim1 0 dc {vdd} pwl(0 0 1u {vdd})
VT0    trim0 0 0
VTEST  test  0 0

* ---------------------------------------------------------------- driver leaves
XPRE   vdd 0 dinp dinn ibias pdp pdn pl refout refgate          predriver
XLS    vdd 0 pdp pdn pl ibias gp gn vh vl                       level_shift
XCORE  out outb gp gn vh vl vgt sns x 0                         core
XMIR   vdd 0 x x ibias vgt trim0 trim1 trim2 trim3 trim4        mirror_dac
XMUX   vdd 0 test sns atest                                     atest_mux
XROFF  vdd outb sky130_fd_pr__res_generic_po w=10 l=4.03
XLAS   out anode 0 laser_load

* ---------------------------------------------------------------- loop break
* Middlebrook's double injection between the amplifier's output and the
* pfet mirror's gate line: VINJ in series from REFOUT to REFGATE, IINJ into
* REFOUT. Both are zero outside the AC runs.
VINJ   refgate refout dc 0 ac 1
IINJ   0       refout dc 0 ac 0

.control
set num_threads=1

* ---------------------------------------------------------------- loop gain
ac dec 40 10 10g
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 40 10 10g

* T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = -ireturn / iforward, multiplied
* through by iforward, as in the loop bench
let tv = -ac1.v(refout)/ac1.v(refgate)
let iforward = -ac2.i(vinj)
let ireturn = iforward - 1
let loop_gain = (-tv*ireturn - iforward)/(tv*iforward - ireturn + 2*iforward)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
settype decibel gain_db
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at find phase_deg at=unity_hz
meas ac dc_gain_db find gain_db at=10
meas ac dc_phase_deg find phase_deg at=10
if dc_gain_db < 10
  echo "swing bench: the reference loop's gain is $&dc_gain_db dB at 10 Hz"
  quit 1
end
if abs(dc_phase_deg) > 45
  echo "swing bench: the reference loop's phase is $&dc_phase_deg deg at 10 Hz, its feedback is not negative"
  quit 1
end
let phase_margin = 180 + phase_at
let unity_mhz = unity_hz/1e6
set phase_margin = "$&phase_margin"
set unity_mhz = "$&unity_mhz"

* ---------------------------------------------------------------- settled run
op
let i_settled = @m.xpre.xpo.msky130_fd_pr__pfet_01v8_lvt[id]
if i_settled < 10u
  echo "swing bench: the settled reference carries $&i_settled A, it did not start"
  quit 1
end
let i_ua = i_settled*1e6
set i_ua = "$&i_ua"

* ---------------------------------------------------------------- power-up
* The final value is the mean of the last 2 us, which must hold within
* 0.1% and agree with the settled run within 1%, because the transient
* starts from the loop's zero-current state and the operating point does
* not. The start-up time is the last exit from the 1% band around it.
save @m.xpre.xpo.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 20u 0 20n
let i_ref = @m.xpre.xpo.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran i_final avg i_ref from=18u to=20u
meas tran i_low min i_ref from=18u to=20u
meas tran i_high max i_ref from=18u to=20u
let spread = (i_high - i_low)/i_final
if spread > 1m
  echo "swing bench: the reference current still moves $&spread of itself over the last 2 us"
  quit 1
end
let final_error = 100*(i_final/(1u*$i_ua) - 1)
if abs(final_error) > 1
  echo "swing bench: the reference ends $&final_error% from the settled run, it did not start"
  quit 1
end
let band = abs(i_ref/i_final - 1) - 0.01
meas tran t_settle when band=0 cross=last
let startup = t_settle*1e6

echo "phase_margin_deg = $phase_margin"
echo "unity_gain_mhz = $unity_mhz"
echo "startup_us = $&startup"
echo "reference_ua = $i_ua"
echo "startup_error_pct = $&final_error"
.endc
.end

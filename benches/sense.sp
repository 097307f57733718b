* sortail sense bench: settled driver in test mode at the reset code

* ---------------------------------------------------------------- circuit
.include spice/predriver.spice
.include spice/level_shift.spice
.include spice/core.spice
.include spice/mirror_dac.spice
.include spice/atest_mux.spice
.include spice/sortail.spice
.include benches/laser.spice
.include benches/register.spice
.include benches/driver.spice
.include benches/patterns/sense32.spice
.include benches/patterns/sense_frames.spice

* tester on ATEST, at the cathode's on-level plus the mux drop
VATEST atest 0  {vlaser-1.5}

.control
* register library into the run folder, see benches/register.spice
* signoff substitutes $ROOT here, in the deck, and not in included files
shell ln -sf "$ROOT/build/rtl/sortail_ctrl_cosim.so" sortail_ctrl_cosim.so
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xdut.gp) v(xdut.gn) v(xdut.xcore.a) v(xdut.xcore.tg) v(xdut.vgt) v(iref) v(vdd) v(test)
+ i(vatest) i(v.xlas.vlsense) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* Settled levels only, so the step may grow to 100 ps.
tran 2p 148n 0 100p

* headroom chain in the first five-bit run of ones of the judged pass, which
* starts at bit 36 of sense32 (120 ns + 36 x 400 ps)
meas tran vdd_v       avg v(vdd)          from=135.6n to=136.3n
meas tran gate_high_v avg v(xdut.gp)      from=135.6n to=136.3n
meas tran a_v         avg v(xdut.xcore.a) from=135.6n to=136.3n
meas tran tg_v        avg v(xdut.xcore.tg) from=135.6n to=136.3n
meas tran vgt_v       avg v(xdut.vgt)     from=135.6n to=136.3n
meas tran x_v         avg v(iref)         from=135.6n to=136.3n
meas tran test_v      avg v(test)         from=135.6n to=136.3n
let iref_room = 1e3*(vdd_v - x_v)
echo "iref_room_mv = $&iref_room"

let i_laser = i(v.xlas.vlsense)
let i_sense = -i(vatest)
let v_vdd = v(vdd)
let v_test = v(test)
let v_trim4 = v(trim4)
let v_trim3 = v(trim3)
let v_trim2 = v(trim2)
let v_trim1 = v(trim1)
let v_trim0 = v(trim0)
let v_gp = v(xdut.gp)
let v_gn = v(xdut.gn)
let v_a = v(xdut.xcore.a)
wrdata wave.txt v_vdd v_test v_trim4 v_trim3 v_trim2 v_trim1 v_trim0 i_laser i_sense v_gp v_gn v_a
.endc
.end

* sortail typ bench: whole driver at typical, PRBS7 at 2.5 Gb/s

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
.include benches/register_idle.spice
.include benches/patterns/prbs7.spice

.control
* register library into the run folder, see benches/register.spice
* signoff substitutes $ROOT here, in the deck, and not in included files
shell ln -sf "$ROOT/build/rtl/sortail_ctrl_cosim.so" sortail_ctrl_cosim.so
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(vdd) i(v.xlas.vlsense) v(vdd) v(test)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ @r.xdut.xroff.rsky130_fd_pr__res_generic_po[i]
tran 2p 55.6n 0 4p
let i_laser = i(v.xlas.vlsense)
let i_vdd = -i(vdd)
let i_off = @r.xdut.xroff.rsky130_fd_pr__res_generic_po[i]
let v_vdd = v(vdd)
let v_test = v(test)
let v_trim4 = v(trim4)
let v_trim3 = v(trim3)
let v_trim2 = v(trim2)
let v_trim1 = v(trim1)
let v_trim0 = v(trim0)
wrdata wave.txt v_vdd v_test v_trim4 v_trim3 v_trim2 v_trim1 v_trim0 i_laser i_vdd i_off
.endc
.end

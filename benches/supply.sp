* sortail supply bench: 50 mV core supply step up and back with the laser on

* ---------------------------------------------------------------- circuit
.include spice/predriver.spice
.include spice/level_shift.spice
.include spice/core.spice
.include spice/mirror_dac.spice
.include spice/atest_mux.spice
.include spice/sortail.spice
.include benches/laser.spice
.include benches/register.spice
.include benches/register_idle.spice

* ---------------------------------------------------------------- timing
* Data low to 20 ns for the low level, then held high. The supply steps up
* at 70 ns and back at 150 ns, each in 100 ps, and each level is held 80 ns.
.param t_data  = 20n
.param t_up    = 70n
.param t_back  = 150n
.param t_stop  = 230n
.param t_ramp  = 100p
.param step_v  = 50m

* ---------------------------------------------------------------- supplies and references
* benches/driver.spice with the supply as a step. IREF and IBIAS stay ideal
* current sources, so they carry none of the step.
VDD    vdd   0  pwl(0 {vdd} {t_up} {vdd} {t_up+t_ramp} {vdd+step_v}
+                   {t_back} {vdd+step_v} {t_back+t_ramp} {vdd} {t_stop} {vdd})
VLAS   anode 0  {vlaser}
IREF   vdd   iref  500u
IBIAS  vdd   ibias 100u

* ---------------------------------------------------------------- data
* 0.4 V differential below the supply, so the inputs follow its step
vdatap vdd data_p pwl(0 0.4 {t_data} 0.4 {t_data+75p} 0 {t_stop} 0)
vdatan vdd data_n pwl(0 0 {t_data} 0 {t_data+75p} 0.4 {t_stop} 0.4)
rdatap data_p dinp 50
rdatan data_n dinn 50

* ---------------------------------------------------------------- register, driver and laser
XREG   rst_n csb sck sdi trim4 trim3 trim2 trim1 trim0 test sdo vdd 0 sortail_register
XDUT   vdd 0 dinp dinn iref ibias out atest trim0 trim1 trim2 trim3 trim4 test sortail
XLAS   out anode 0 laser_load

.control
* register library into the run folder, see benches/register.spice
* signoff substitutes $ROOT here, in the deck, and not in included files
shell ln -sf "$ROOT/build/rtl/sortail_ctrl_cosim.so" sortail_ctrl_cosim.so
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(v.xlas.vlsense) v(vdd) v(dinp) v(dinn) v(test)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.vgt) v(iref) v(xdut.xmir.pinref)
* Only settled levels count away from the steps, so the step may grow to
* 25 ps there. The supply ramps are breakpoints, which forces fine steps.
tran 2p 230n 0 25p

let i_laser = i(v.xlas.vlsense)
let v_data = v(dinp) - v(dinn)
let v_vdd = v(vdd)
let v_test = v(test)
let v_trim4 = v(trim4)
let v_trim3 = v(trim3)
let v_trim2 = v(trim2)
let v_trim1 = v(trim1)
let v_trim0 = v(trim0)
let v_vgt = v(xdut.vgt)
let v_iref = v(iref)
let v_pinref = v(xdut.xmir.pinref)
wrdata wave.txt v_vdd v_data v_test v_trim4 v_trim3 v_trim2 v_trim1 v_trim0 i_laser
+ v_vgt v_iref v_pinref
.endc
.end

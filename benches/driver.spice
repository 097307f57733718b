* ---------------------------------------------------------------------------
* benches/driver.spice    driver, register, references and laser
* ---------------------------------------------------------------------------

* ngspice lowercases this path, so an absolute one fails on a root with
* capitals. Run folders sit six levels below the root.
.model sortail_ctrl d_cosim simulation="ivlng" delay=100p
+ sim_args=["../../../../../../build/rtl/sortail_ctrl.vvp"]

* supplies and references
VDD    vdd   0  {vdd}
VLAS   anode 0  {vlaser}
IREF   vdd   iref  500u
IBIAS  vdd   ibias 100u

* register, driver and laser
XREG   rst_n csb sck sdi trim4 trim3 trim2 trim1 trim0 test sdo vdd 0 sortail_register
XDUT   vdd 0 dinp dinn iref ibias out atest trim0 trim1 trim2 trim3 trim4 test sortail
XLAS   out anode 0 laser_load

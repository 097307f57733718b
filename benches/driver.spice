* ---------------------------------------------------------------------------
* benches/driver.spice    driver, register, references and laser
* ---------------------------------------------------------------------------

* The including deck places the register's library in its run folder (see
* benches/register.spice).

* supplies and references
VDD    vdd   0  {vdd}
VLAS   anode 0  {vlaser}
IREF   vdd   iref  500u
IBIAS  vdd   ibias 100u

* register, driver and laser
XREG   rst_n csb sck sdi trim4 trim3 trim2 trim1 trim0 test sdo vdd 0 sortail_register
XDUT   vdd 0 dinp dinn iref ibias out atest trim0 trim1 trim2 trim3 trim4 test sortail
XLAS   out anode 0 laser_load

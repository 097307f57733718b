* ---------------------------------------------------------------------------
* benches/register_idle.spice    one reset, then the register held idle
* ---------------------------------------------------------------------------

* Leaves TRIM = 18 and TEST = 0. RST_N starts high because the RTL sees only
* a falling edge as a reset.
VRST   rst_src 0  pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1.2n 0 1.3n {vdd})
VCSB   csb_src 0  {vdd}
VSCK   sck_src 0  0
VSDI   sdi_src 0  0
RRST   rst_src rst_n 50
RCSB   csb_src csb   50
RSCK   sck_src sck   50
RSDI   sdi_src sdi   50

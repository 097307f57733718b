* ---------------------------------------------------------------------------
* benches/register_model.spice    d_cosim model of the register for decks
* ---------------------------------------------------------------------------

* ngspice lowercases this path, so an absolute one fails on a root with
* capitals. Run folders sit six levels below the root.
.model sortail_ctrl d_cosim simulation="ivlng" delay=100p
+ sim_args=["../../../../../../build/rtl/sortail_ctrl.vvp"]

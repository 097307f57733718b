* ----------------------------------------------------------------------------
* benches/register.spice
* Test register RTL in d_cosim, driving kit buffers
* ----------------------------------------------------------------------------

* The register runs in Verilator, from build/rtl/sortail_ctrl_cosim.so (make
* rtl). ngspice can lowercase the path in a d_cosim model card, so the card
* below names the library in the run folder, and the including deck links or
* copies it there before its first analysis. The deck also sets the parameter
* vdd and loads the kit models and the kit's standard cells (signoff supplies
* both to a plain deck).
*
* RST_N must start high and fall after time zero. Verilator starts every flop
* at zero, and a RST_N that is low from the start gives the reset flops no
* falling edge. The register's state is defined only once RST_N has fallen.

.model sortail_ctrl d_cosim simulation="./sortail_ctrl_cosim.so" delay=100p

.subckt sortail_register rst_n csb sck sdi trim4 trim3 trim2 trim1 trim0 test sdo vdd vss

* ---------------------------------------------------------------- inputs

* in_low equals in_high, so the bridge never reports an unknown level. The
* Verilator shim would drop an unknown input and keep the line's last level.
.model sortail_register_in adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 10p
+ fall_delay = 10p

ainputs [%vd(rst_n vss) %vd(csb vss) %vd(sck vss) %vd(sdi vss)]
+ [rst_n_d csb_d sck_d sdi_d] sortail_register_in

* ---------------------------------------------------------------- register

* Port 0 of each vector is the wrapper's most significant bit, so the order
* below is {RST_N, CSB, SCK, SDI} in and {TRIM[4:0], TEST, SDO} out.
acontrol [rst_n_d csb_d sck_d sdi_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d test_d sdo_d] sortail_ctrl

* ---------------------------------------------------------------- outputs

.model sortail_register_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d test_d sdo_d]
+ [%vd(trim4_a vss) %vd(trim3_a vss) %vd(trim2_a vss) %vd(trim1_a vss)
+  %vd(trim0_a vss) %vd(test_a vss) %vd(sdo_a vss)] sortail_register_out

xtrim4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtest  test_a  vss vss vdd vdd test  sky130_fd_sc_hd__buf_2
xsdo   sdo_a   vss vss vdd vdd sdo   sky130_fd_sc_hd__buf_2

.ends sortail_register

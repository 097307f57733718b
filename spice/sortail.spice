* ---------------------------------------------------------------------------
* sortail.spice    top level of the laser-driver output stage
* ---------------------------------------------------------------------------

.subckt sortail VDD VSS DINP DINN IREF IBIAS OUT ATEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST

XPRE   VDD VSS DINP DINN IBIAS PDP PDN PL REFGATE REFGATE predriver
XLS    VDD VSS PDP PDN PL IBIAS GP GN VH VL               level_shift
XCORE  OUT OUTB GP GN VH VL VGT SNS IREF VSS              core
XMIR   VDD VSS IREF IREF IBIAS VGT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 mirror_dac
XMUX   VDD VSS TEST SNS ATEST                             atest_mux

* off-side return
* 20 ohm of poly (4 squares), so no 1.8 V device sees more than VDD
XROFF  VDD OUTB  sky130_fd_pr__res_generic_po w=10 l=4.03

* wire loads between blocks
CWPDP  PDP  VSS  15f
CWPDN  PDN  VSS  15f
CWGP   GP   VSS  30f
CWGN   GN   VSS  30f
CWOUT  OUT  VSS  30f
CWOB   OUTB VSS  40f
CWVGT  VGT  VSS  70f
CWIREF IREF VSS  20f
CWSNS  SNS  VSS  20f

.ends sortail

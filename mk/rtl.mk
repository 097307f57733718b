# ----------------------------------------------------------------------------
# mk/rtl.mk
# Icarus and Verilator builds of the test register
# ----------------------------------------------------------------------------

IVERILOG       ?= iverilog
IVERILOG_FLAGS  = -g2012 -Wall
NGSPICE        ?= ngspice
VERILATOR_FLAGS = -Wall
RTL_TOP         = sortail_ctrl
RTL_SOURCES     = rtl/sortail_ctrl.sv
RTL_VVP         = build/rtl/sortail_ctrl.vvp

# d_cosim library, named by vlnggen after the first .v file
RTL_COSIM_TOP   = rtl/sortail_ctrl_cosim.v
RTL_COSIM       = build/rtl/sortail_ctrl_cosim.so
RTL_COSIM_WORK  = build/rtl/sortail_ctrl_cosim_obj_dir
RTL_COSIM_LOG   = build/rtl/sortail_ctrl_cosim.log

# Keep the including Makefile's default goal, whichever side of the include
# it is defined on.
rtl_saved_goal := $(.DEFAULT_GOAL)

.PHONY: rtl

rtl: $(RTL_VVP) $(RTL_COSIM)

# ---------------------------------------------------------------- Icarus

$(RTL_VVP): $(RTL_SOURCES) mk/rtl.mk
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

# ---------------------------------------------------------------- Verilator

# ngspice would take Verilator's options as its own, so -- ends its options.
# vlnggen exits with status 0 even when Verilator or the compiler fails, so
# the library is removed first and its absence is the failure.
$(RTL_COSIM): $(RTL_COSIM_TOP) $(RTL_SOURCES) mk/rtl.mk
	@mkdir -p $(dir $@)
	rm -rf $@ $(RTL_COSIM_WORK)
	cd $(dir $@) && $(NGSPICE) -- vlnggen $(VERILATOR_FLAGS) $(abspath $(RTL_COSIM_TOP) $(RTL_SOURCES)) \
	    > $(abspath $(RTL_COSIM_LOG)) 2>&1
	@test -f $@ || { tail -n 20 $(RTL_COSIM_LOG) >&2; echo "vlnggen built no $@, see $(RTL_COSIM_LOG)" >&2; exit 1; }

.DEFAULT_GOAL := $(rtl_saved_goal)

# ----------------------------------------------------------------------------
# mk/rtl.mk
# Icarus build of the test register for d_cosim
# ----------------------------------------------------------------------------

IVERILOG      ?= iverilog
IVERILOG_FLAGS = -g2012 -Wall
RTL_TOP        = sortail_ctrl
RTL_SOURCES    = rtl/sortail_ctrl.sv
RTL_VVP        = build/rtl/sortail_ctrl.vvp

# Keep the including Makefile's default goal, whichever side of the include
# it is defined on.
rtl_saved_goal := $(.DEFAULT_GOAL)

.PHONY: rtl

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) mk/rtl.mk
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

.DEFAULT_GOAL := $(rtl_saved_goal)

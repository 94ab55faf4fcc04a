export DESIGN_NAME = magvane_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(LOGIC_POWER_SOURCES)
export SDC_FILE = $(LOGIC_POWER_SDC)
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 40
export NUM_CORES = 1

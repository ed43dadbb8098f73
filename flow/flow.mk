FLOW_WORK    := $(abspath build/flow)
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/misca_seq/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/misca_seq/base
FLOW_LOGS    := $(FLOW_WORK)/logs/ihp-sg13g2/misca_seq/base
FLOW_VCD     := $(FLOW_WORK)/activity/misca_seq_16x.vcd
FLOW_LIBS    := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
FLOW_INPUTS  := rtl/misca_seq.sv $(wildcard flow/*.mk flow/*.tcl flow/*.sdc)

ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
       WORK_HOME=$(FLOW_WORK) NUM_CORES=2

CORNER_REPORT = FLOW_RESULTS=$(FLOW_RESULTS) FLOW_REPORTS=$(FLOW_REPORTS) \
                MISCA_SEQ_SDC=$(abspath flow/misca_seq.sdc) \
                openroad -no_init -exit -threads 2 flow/corner_report.tcl

.PHONY: flow flow_clean

flow: $(FLOW_REPORTS)/7_corner_typ.rpt

# STOCK FLOW
# ORFS tracks files, not settings, so any change to the inputs starts again from synthesis.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
	$(ORFS) finish

# ACTIVITY
# The routed netlist is renamed so that it can run beside the RTL that the testbench holds.
$(FLOW_VCD): $(FLOW_RESULTS)/6_final.odb tb/misca_seq_tb.sv flow/activity.sv
	mkdir -p $(@D)
	sed 's/^module misca_seq\b/module misca_seq_routed/' $(FLOW_RESULTS)/6_final.v > $(@D)/misca_seq_routed.v
	iverilog -g2012 -o $(@D)/activity.vvp -s misca_seq_tb -s misca_seq_activity \
	  rtl/misca_seq.sv tb/misca_seq_tb.sv $(@D)/misca_seq_routed.v \
	  $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v flow/activity.sv > $(@D)/build.log 2>&1
	cd $(@D) && vvp -n activity.vvp +vcd=$@ > activity.log

# CORNER REPORTS
$(FLOW_REPORTS)/7_corner_slow.rpt: $(FLOW_RESULTS)/6_final.odb flow/corner_report.tcl
	MISCA_CORNER=slow MISCA_LIB=$(FLOW_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib \
	  $(CORNER_REPORT) > $(FLOW_LOGS)/7_corner_slow.log 2>&1

$(FLOW_REPORTS)/7_corner_fast.rpt: $(FLOW_RESULTS)/6_final.odb flow/corner_report.tcl
	MISCA_CORNER=fast MISCA_LIB=$(FLOW_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib \
	  $(CORNER_REPORT) > $(FLOW_LOGS)/7_corner_fast.log 2>&1

$(FLOW_REPORTS)/7_corner_typ.rpt: $(FLOW_RESULTS)/6_final.odb flow/corner_report.tcl $(FLOW_VCD) \
                                  $(FLOW_REPORTS)/7_corner_slow.rpt $(FLOW_REPORTS)/7_corner_fast.rpt
	MISCA_CORNER=typ MISCA_LIB=$(FLOW_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib MISCA_VCD=$(FLOW_VCD) \
	  $(CORNER_REPORT) > $(FLOW_LOGS)/7_corner_typ.log 2>&1

flow_clean:
	rm -rf $(FLOW_WORK)

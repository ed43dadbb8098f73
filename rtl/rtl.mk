RTL_SOURCES := rtl/misca_seq.sv rtl/misca_seq_cosim.sv

.PHONY: rtl logic

rtl: build/rtl/misca_seq_cosim.vvp build/rtl/decision_search.vvp

build/rtl/misca_seq_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s misca_seq_cosim -o $@ $(RTL_SOURCES)

build/rtl/decision_search.vvp: benches/decision_search.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s decision_search -o $@ $<

logic:
	benches/logic.sh

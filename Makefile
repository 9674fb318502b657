ROOT := $(abspath .)
COSIM := build/cosim

.PHONY: all cosim

all: cosim

# SEQUENCER FOR D_COSIM
# vlnggen names its library after a source ending in .v, so the wrapper is linked under
# that name and -sv keeps Verilator reading it as SystemVerilog.
cosim: $(COSIM)/dcoc_seq_cosim.so

$(COSIM)/dcoc_seq_cosim.so: rtl/dcoc_seq.sv rtl/dcoc_seq_cosim.sv
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s $(ROOT)/rtl/dcoc_seq_cosim.sv $(COSIM)/dcoc_seq_cosim.v
	cd $(COSIM) && ngspice vlnggen -- -sv --top-module dcoc_seq_cosim \
		dcoc_seq_cosim.v $(ROOT)/rtl/dcoc_seq.sv > vlnggen.log 2>&1
	test -f $@

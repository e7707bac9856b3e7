# Logic builds

NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
VERILATOR ?= verilator
COSIM_DIR := $(BUILD)/cosim
COSIM_OBJ := $(COSIM_DIR)/obj
LOGIC_SOURCES := rtl/qt_tff.sv rtl/qt_logic.sv rtl/qt_logic_cosim.sv

.PHONY: cosim

cosim: $(COSIM_DIR)/qt_logic_cosim.so

# These are the steps of ngspice's vlnggen script, written out because the
# script names its output after the first .v source and skips .sv files.
# The shim tests each output bit with an int shift (1 << i), which wraps
# above bit 31 on this machine, so the 38-bit output vector would read its
# top bits from its bottom ones. We compile a copy with 64-bit shifts.
$(COSIM_DIR)/qt_logic_cosim.so: $(LOGIC_SOURCES)
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	sed -e 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > $(COSIM_DIR)/verilator_shim.cpp
	grep -q '1ULL << i' $(COSIM_DIR)/verilator_shim.cpp
	$(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --CFLAGS -fpic --cc \
	  --top-module qt_logic_cosim $(LOGIC_SOURCES)
	echo '/* Generated code: do not edit. */' > $(COSIM_OBJ)/inouts.h
	sed -n -e 's/.*VL_IN\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n -e 's/.*VL_OUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	$(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --CFLAGS -fpic \
	  --CFLAGS -I$(NGSPICE_SCRIPTS)/src --cc --build --exe -j 1 \
	  --top-module qt_logic_cosim \
	  $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_DIR)/verilator_shim.cpp \
	  $(LOGIC_SOURCES)
	g++ --shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	  $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -lpthread -o $@

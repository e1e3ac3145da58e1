COSIM_OBJECTS := build/cosim/allstow_ctrl.so
COSIM_SOURCES := $(wildcard rtl/*.sv) cosim/allstow_ctrl_cosim.sv cosim/build.sh

.PHONY: cosim logic
cosim: $(COSIM_OBJECTS)

$(COSIM_OBJECTS) &: $(COSIM_SOURCES)
	sh cosim/build.sh

logic:
	sh tb/run.sh

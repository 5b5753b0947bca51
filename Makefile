# KOHO-TICK build

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN    := kt_cmp kt_schmitt kt_mirrors
CTRL_PORTS := VDD VSS EN BGOOD CMP TRIM6 TRIM5 RUN PA PB RA RB T0 T1 T2 CLK RDY

.PHONY: model-temperature all rtl layout pictures curves plots wake-record test check signoff osc crossings clean

all: rtl

rtl: build/rtl/kt_ctrl.sp

# synthesise the control logic into kit standard cells
build/rtl/kt_ctrl.json: rtl/kt_ctrl.sv
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang $<; synth -top kt_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  insbuf -buf sg13g2_buf_1 A X; opt_clean; autoname; \
	  tee -o build/rtl/stat.txt stat; write_json $@; write_verilog -noattr build/rtl/kt_ctrl.v"

# write it as SPICE on the kit's transistor-level cells
build/rtl/kt_ctrl.sp: build/rtl/kt_ctrl.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELLS) --top kt_ctrl \
	  --ports "$(CTRL_PORTS)" --max-transistors 140 --output $@

# draw the core cells from the kit's PCells
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT) -r $< -rd output=$@

# write the layout pictures committed in doc/
pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds scripts/layout_png.py
	$(KLAYOUT) -r scripts/layout_png.py -rd gds=$< -rd png=$@

# run the datasheet curves on the sign-off benches, outside CI
curves: rtl layout
	$(PYTHON) scripts/curves.py

# run the model for an hour of each temperature profile at every corner, outside CI
wake-record: rtl layout
	$(PYTHON) scripts/wake_record.py

# compare the model with the transistor curves across temperature, after curves and wake-record
model-temperature:
	$(PYTHON) scripts/model_temperature.py

# draw the datasheet plots from the recorded curves, wake-up records and layouts
plots: pictures
	$(PYTHON) scripts/plots.py

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/koho_tick.toml

# print the progress of each run while signoff sim works, since it prints only at the end
osc: rtl layout
	signoff sim signoff/koho_tick.toml osc --corner tt --out build/osc & pid=$$!; \
	$(PYTHON) scripts/progress.py build/osc $$pid; wait $$pid

# run the block benches at the crossings of the ranges, outside CI
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build spec

# parallel simulations of a sign-off run
# Runs beside each other share the cache and memory bandwidth of the host.
# One standby run at ss_cold took 32 s of CPU alone, 33 s with four at once,
# 40 s with six and 56 s with eight, so at most five run at once.
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 5 ? cores : 5 )))

# the project's test command: unit tests, then every sign-off configuration
check: rtl layout
	$(PYTHON) -m pytest -q tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "make: signoff run -j $(JOBS) $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

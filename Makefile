# Megref build
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all gmid decode trim-network test signoff clean
.PHONY: startup-samples startup-variants tc-codes switch-op iq-hot pd-toggle trim-params

all: gmid decode trim-network layout model

# drawn blocks, each written by its gdstk script
.PHONY: layout
layout: build/gds/megref_core.gds build/gds/distribution.gds build/gds/startup.gds
build/gds/megref_core.gds: layout/megref_core.py
	$(PYTHON) layout/megref_core.py
build/gds/distribution.gds: layout/distribution.py
	$(PYTHON) layout/distribution.py
build/gds/startup.gds: layout/startup.py
	$(PYTHON) layout/startup.py

# layout pictures for the docs, with KLayout's Python
PYTHON_EXE ?= python3
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/distribution.gds doc/distribution_layout.png 1400
	$(PYTHON_EXE) layout/plot.py build/gds/startup.gds doc/startup_layout.png 1400

# Verilog-A model, compiled for ngspice
.PHONY: model
model: build/model/megref.osdi
build/model/megref.osdi: model/megref.va
	mkdir -p build/model
	openvaf $< -o $@

# gm/ID tables for sizing
gmid: build/gmid/.done
build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid
	touch $@

# trim decoder, synthesised to the kit's cells
decode: build/decode/trim_decode.spice
build/decode/trim_decode.spice: rtl/trim_decode.sv tools/synth_decode.sh tools/decode_spice.py
	sh tools/synth_decode.sh

# trim network, typed out by its generator and committed
trim-network: spice/trim_network.spice
spice/trim_network.spice: tools/gen_trim_network.py
	$(PYTHON) tools/gen_trim_network.py

# decoder benches as the sign-off runs them, with their work folders under build/
.PHONY: logic flow
logic:
	$(PYTHON) -m benches.logic

flow:
	$(PYTHON) -m benches.flow

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/megref.toml

clean:
	rm -rf build

# trim prediction parameters and 64-code tables, committed
trim-params: all
	$(PYTHON) tools/trim_params.py

# runs outside CI for the design review's findings
startup-samples startup-variants tc-codes switch-op iq-hot pd-toggle: all
	$(PYTHON) tools/review_runs.py $@

# each block's shortest bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: all
	$(PYTHON) tools/review_runs.py crossings --jobs 3

# datasheet plots and table from the sign-off runs of one commit, outside CI
.PHONY: datasheet-plots
datasheet-plots:
	@test -n "$(COMMIT)" || { echo "give COMMIT=, the commit that the sign-off runs were made on" >&2; exit 1; }
	$(PYTHON) tools/plot_datasheet.py \
	  --run build/signoff/megref "signoff run signoff/megref.toml on commit $(COMMIT)" \
	  --run build/signoff/megref_core "signoff run signoff/megref_core.toml on commit $(COMMIT)"

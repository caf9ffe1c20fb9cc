# Oveflux: magnetic-field-to-digital converter IP on SKY130 1.8 V devices.
#   make run     the converter on transistors at tt: a field sweep on both ranges, codes and
#                calibrated errors (about half an hour on 8 cores)
#   make setup   the apt and PyPI packages that the other targets use (setup.sh)
#   make check   the tests and the sign-off, as CI runs them (what .ci/run calls)
#   make tables  gm/ID and inverter-delay tables from ngspice sweeps (build/tables)
#   make rtl     the controller's Icarus image for ngspice's d_cosim (build/rtl/ovf_ctrl.vvp)
#   make layout  the drawn core's GDS from layout/core.py (build/gds/ovf_core.gds)
#   make crossings  each block's shortest bench at the crossings (outside CI, doc/notes/crossings.md)
#   make transfer  the model's transfer curve in 1 % FS steps, both ranges, three corners, from the
#                parameters that the last sign-off run's conv benches wrote (outside CI)
#   make mismatch  the model over the offset bench's 30 front-end samples at tt and ss_cold (outside CI)
#   make logic   the controller's bench around the model and its reset test (Icarus)
#   make flow    the controller through the kit's stock OpenROAD flow, slow and fast corners
PYTHON ?= python3
CONFIG := signoff/oveflux.toml
CORE_CONFIG := signoff/oveflux_core.toml

.PHONY: all setup run check test signoff tables rtl layout crossings transfer mismatch logic flow clean

all: rtl layout

setup:
	./setup.sh

layout: setup build/gds/ovf_core.gds

build/gds/ovf_core.gds: layout/core.py
	$(PYTHON) layout/core.py

# the committed picture; remake it after a layout change
doc/core_layout.png: build/gds/ovf_core.gds layout/plot.py
	$(PYTHON) layout/plot.py

rtl:
	$(MAKE) -C rtl

tables:
	$(PYTHON) -m oveflux.tables --out build/tables

run: setup rtl layout
	signoff sim $(CONFIG) conv10 conv1 --corner tt

# Each block's shortest bench once at the crossings beyond the sign-off corners (outside CI,
# two ngspice runs at a time, about 50 CPU minutes); the table is doc/notes/crossings.md's.
# A crossing that misses a row still gets its line in the table, so a failed sim does not stop
# the loop: the table's script fails on any run it cannot read.
crossings:
	@for bench in $$($(PYTHON) benches/crossings.py --benches); do \
	  echo "---- $$bench"; \
	  signoff sim benches/crossings.toml $$bench --schematic -j 2 \
	    --corner $$($(PYTHON) benches/crossings.py --corners $$bench) \
	    || echo "---- $$bench: signoff sim exit $$?"; \
	done
	$(PYTHON) benches/crossings.py

transfer: setup
	$(PYTHON) model/records.py transfer

mismatch: setup
	$(PYTHON) model/records.py mismatch

logic: setup
	$(PYTHON) benches/logic.py

flow: setup
	$(PYTHON) benches/flow.py

test: setup
	$(PYTHON) -m pytest -q tests

# The sign-off's last line is its verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN (exit 0)
# means every miss is in signoff/pending, which is printed below.
signoff: rtl layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	@echo "---- signoff/pending (open items) ----"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build

# Oveflux: magnetic-field-to-digital converter IP on SKY130 1.8 V devices.
#   make run     the converter on transistors at tt: a field sweep on both ranges, codes and
#                calibrated errors (about half an hour on 8 cores)
#   make check   the tests and the sign-off, as CI runs them (what .ci/run calls)
#   make tables  gm/ID and inverter-delay tables from ngspice sweeps (build/tables)
#   make rtl     the controller's Icarus image for ngspice's d_cosim (build/rtl/ovf_ctrl.vvp)
PYTHON ?= python3
CONFIG := signoff/oveflux.toml

.PHONY: all run check test signoff tables rtl clean

all: rtl

rtl:
	$(MAKE) -C rtl

tables:
	$(PYTHON) -m oveflux.tables --out build/tables

run: rtl
	signoff sim $(CONFIG) conv10 --corner tt
	signoff sim $(CONFIG) conv1 --corner tt

test:
	$(PYTHON) -m pytest -q tests

# The sign-off's last line is its verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN (exit 0)
# means every miss is in signoff/pending, which is printed below.
signoff: rtl
	signoff run $(CONFIG)
	@echo "---- signoff/pending (open items) ----"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build

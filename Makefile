# geode-ladder
PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/tau_lpf_sky130.toml signoff/tau_lpf_sg13g2.toml signoff/geode_sky130.toml

# Take the package from this tree even where another checkout was installed last
export PYTHONPATH := $(CURDIR)

.PHONY: all install cells test clean

all: install cells

# install the package and its test tools
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# write every netlist and layout
cells:
	$(PYTHON) designs/tau_lpf/build.py --kit sky130 --out $(BUILD)/sky130
	$(PYTHON) designs/tau_lpf/build.py --kit sg13g2 --out $(BUILD)/sg13g2
	$(PYTHON) designs/library/build.py --kit sky130 --out $(BUILD)/sky130/library

# unit tests, then sign-off on each configuration
test: all
	$(PYTHON) -m pytest
	for config in $(CONFIGS); do \
		start=$$(date +%s); signoff run $$config || exit 1; \
		echo "make: signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf $(BUILD)

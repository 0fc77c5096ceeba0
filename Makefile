# geode-ladder
PYTHON ?= python3
BUILD ?= build
CONFIGS = signoff/tau_lpf_sky130.toml signoff/tau_lpf_sg13g2.toml signoff/geode_sky130.toml signoff/geode_sg13g2.toml \
	examples/mirror/mirror.toml
SKY130_CONFIGS = signoff/tau_lpf_sky130.toml signoff/geode_sky130.toml

# Take the package from this tree even where another checkout was installed last
export PYTHONPATH := $(CURDIR)
comma := ,

.PHONY: all install cells checks pictures symbolic characterise test clean

all: install cells

# The sys.prefix of the last Python installed into. It lies outside $(BUILD) so that make clean keeps it.
STAMP = .installed

# install the package and its test tools where this Python lacks them or pyproject.toml changed
# Look the package up without the tree on sys.path, because pip leaves geode_ladder.egg-info here and
# any Python would take that for an install.
install:
	@prefix=$$($(PYTHON) -c 'import sys; print(sys.prefix)') || exit 1; \
	if [ "$$(cat $(STAMP) 2>/dev/null)" = "$$prefix" ] && [ $(STAMP) -nt pyproject.toml ] && \
		PYTHONPATH= $(PYTHON) -P -c 'import importlib.metadata as m; m.distribution("geode-ladder")' 2>/dev/null; then \
		echo "make: geode-ladder is installed in $$prefix and pyproject.toml is unchanged, pip skipped"; \
	else \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]' || exit 1; \
		echo "$$prefix" > $(STAMP); \
		echo "make: installed geode-ladder[test] into $$prefix"; \
	fi

# write every netlist and layout
cells:
	$(PYTHON) designs/tau_lpf/build.py --kit sky130 --out $(BUILD)/sky130
	$(PYTHON) designs/tau_lpf/build.py --kit sg13g2 --out $(BUILD)/sg13g2
	$(PYTHON) designs/library/build.py --kit sky130 --out $(BUILD)/sky130/library
	$(PYTHON) designs/library/build.py --kit sg13g2 --out $(BUILD)/sg13g2/library
	$(PYTHON) examples/mirror/build.py --kit sky130 --out $(BUILD)/examples/mirror

# tie rings on every drawn cell, capm.10 on every SKY130 layout, which the sign-off decks leave out, and LU.b and
# the space beside wide metal on every SG13G2 layout
define own_checks
	@echo "make: own layout checks start (tools/rings.py, tools/capm.py, tools/sg13g2_rules.py)"
	$(PYTHON) tools/rings.py $(CONFIGS)
	$(PYTHON) tools/capm.py $(SKY130_CONFIGS)
	$(PYTHON) tools/sg13g2_rules.py $(wildcard $(BUILD)/sg13g2/gds/*.gds) $(wildcard $(BUILD)/sg13g2/library/gds/*.gds)
endef

checks: all
	$(own_checks)

# the READMEs' pictures of the Tau Cell and the filter, rendered from their GDS
pictures: all
	$(PYTHON) tools/render.py $(BUILD)/sky130/gds/tau_cell.gds doc/tau_cell.png --width 1400 --height 520
	$(PYTHON) tools/render.py $(BUILD)/sky130/gds/tau_lpf.gds designs/tau_lpf/tau_lpf.png --width 1400 --height 920
	$(PYTHON) tools/render.py $(BUILD)/sg13g2/gds/tau_lpf.gds designs/tau_lpf/tau_lpf_sg13g2.png --kit sg13g2 --width 1400 --height 1000

# the symbolic study of one Tau Cell against .ac on both kits, and its tables
SYMBOLIC = signoff sim $(1) symbolic --corner $(2) --samples 0 -j 2 $(3) --out $(BUILD)/symbolic/$(4)
symbolic: all
	rm -rf $(BUILD)/symbolic
	$(call SYMBOLIC,signoff/tau_lpf_sky130.toml,tt$(comma)fast_cold,--schematic,sky130_schematic)
	$(call SYMBOLIC,signoff/tau_lpf_sky130.toml,tt$(comma)fast_cold,,sky130_extracted)
	$(call SYMBOLIC,signoff/tau_lpf_sg13g2.toml,tt$(comma)slow_hot,--schematic,sg13g2_schematic)
	$(call SYMBOLIC,signoff/tau_lpf_sg13g2.toml,tt$(comma)slow_hot,,sg13g2_extracted)
	$(PYTHON) designs/tau_lpf/study/symbolic_tables.py $(BUILD)/symbolic doc/symbolic_results.rst

# one signoff run as its own recipe lines, announced before it starts and timed
define signoff_run
	@echo "make: signoff run $(1) starts"
	@start=$$(date +%s) && signoff run $(1) && echo "make: signoff run $(1) took $$(( $$(date +%s) - start )) s"

endef

# characterisation of the extracted filter on both kits, outside CI, and the datasheet's plots
characterise: all
	@echo "make: characterisation runs start (designs/tau_lpf/characterise/characterise.py)"
	$(PYTHON) designs/tau_lpf/characterise/characterise.py
	$(PYTHON) designs/tau_lpf/characterise/plots.py

# unit tests, own layout checks, then sign-off on each configuration
test: all
	@echo "make: unit tests start ($(PYTHON) -m pytest)"
	$(PYTHON) -m pytest
	$(own_checks)
	$(foreach config,$(CONFIGS),$(call signoff_run,$(config)))

clean:
	rm -rf $(BUILD)

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/mote_quad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := receive gain s11 quiescent wakeup powerdown stability nf loops

.PHONY: setup test signoff pending blocks crossings headroom overload layout layout_png rules $(BENCHES) clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner tt

# CG pair VDS - VDSsat from device probes, which need the schematic core
headroom: setup
	signoff sim $(CONFIG) headroom --schematic --corner tt,ss_cold,ff_hot

# VBC and compression with -60, -30 and -20 dBm in band at ss_cold, extracted core, outside CI
overload: setup layout
	signoff sim benches/overload.toml overload --corner ss_cold

layout:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/mixer_core.py build/gds/mixer_core.gds

# the project's own LU.b and wide-line spacing check on the drawn core
rules: setup layout
	$(PYTHON) layout/rules.py build/gds/mixer_core.gds mixer_core

# the committed picture of the drawn core
layout_png: layout
	$(PYTHON_EXE) layout/render.py build/gds/mixer_core.gds docs/img/mixer_core_layout.png

signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# block decks at each corner, outside CI: build/blocks/CORNER/DECK.log
CORNERS := tt ss_cold ff_hot
CROSSINGS := slow_cold fast_hot_low ss_bcs_cold ff_wcs_hot tt_low_cold
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

blocks:
	@mkdir -p build/blocks
	@printf 'set num_threads=1\nset ng_nomodcheck\n' > build/blocks/.spiceinit
	@for osdi in $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$osdi" >> build/blocks/.spiceinit; done
	@status=0; for corner in $(CORNERS); do mkdir -p build/blocks/$$corner; \
	  for deck in $(BLOCK_DECKS); do name=$$(basename $$deck .sp); \
	    { head -n 1 $$deck; sed "s|\$$PDK_ROOT|$$PDK_ROOT|" benches/blocks/corners/$$corner.sp; tail -n +2 $$deck; } > build/blocks/$$corner/$$name.sp; \
	    SPICE_USERINIT_DIR=build/blocks ngspice -b build/blocks/$$corner/$$name.sp > build/blocks/$$corner/$$name.log 2>&1 \
	      && ! grep -qi '^error\|aborted\|timestep too small' build/blocks/$$corner/$$name.log \
	      && echo "ran $$corner $$name" || { echo "FAILED $$corner $$name"; status=1; }; \
	  done; done; exit $$status

# block decks and the crossings configuration at the crossing points, outside CI
crossings: setup layout
	@status=0; $(MAKE) --no-print-directory blocks CORNERS="$(CROSSINGS)" || status=1; \
	  signoff run benches/crossings.toml -j 3 || status=1; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build spec

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/mote_quad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := receive gain s11 quiescent wakeup powerdown stability nf

.PHONY: setup test signoff pending blocks layout layout_png $(BENCHES) clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner tt

layout:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/mixer_core.py build/gds/mixer_core.gds

# the committed picture of the drawn core
layout_png: layout
	$(PYTHON_EXE) layout/render.py build/gds/mixer_core.gds docs/img/mixer_core_layout.png

signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# block decks at each corner, outside CI: build/blocks/CORNER/DECK.log
CORNERS := tt ss_cold ff_hot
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

pending:
	@cat signoff/pending

clean:
	rm -rf build spec

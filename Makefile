PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/mote_quad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := receive gain s11 quiescent wakeup powerdown stability nf loops

.PHONY: setup model test signoff pending blocks bias_iq_blocks bias_iq_loops core iq iq_samples iq_record crossings headroom overload layout layout_png rules netcaps datasheet datasheet_table model_record $(BENCHES) clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup model
	$(PYTHON) -m pytest -q tests

# the Verilog-A model, compiled from source for any x86-64 (no host-specific instructions)
MODEL := build/model/mote_quad.osdi
model: $(MODEL)

$(MODEL): model/mote_quad.va
	@mkdir -p build/model
	openvaf --target_cpu generic model/mote_quad.va -o $@

# every bench reads the drawn core's extraction, so each builds the layout first
$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner tt

# the quadrature variant's iq bench at tt, extracted cores (IQ_PARTS: where lo_div.sp and
# bias_iq.sp are read from, ip by default)
IQ_CONFIG := signoff/mote_quad_iq.toml
IQ_PARTS ?= ip

iq: setup layout
	signoff sim $(IQ_CONFIG) iq --corner tt --samples 0 -D iq_parts=$(IQ_PARTS)

# the variant's 20 mismatch samples at tt, 50 MHz test IF over 40 ns, outside CI since .ci/run
# took 46.1 min with them (benches/iq_samples.toml)
iq_samples: setup layout
	signoff run benches/iq_samples.toml -D iq_parts=$(IQ_PARTS)

# the variant's record at tt, outside CI (benches/iq_record.toml): the 20 mismatch samples at the
# 10 MHz test IF, the image record and the receive-from-enable run, IQ_RECORD_JOBS runs at a time
# (the image record runs its two tones at once, so it takes two cores)
IQ_RECORD_JOBS ?= 6

iq_record: setup layout
	signoff run benches/iq_record.toml -j $(IQ_RECORD_JOBS) -D iq_parts=$(IQ_PARTS)

# the mixer core's own bench, behind the lumped transformer
core: setup layout
	signoff sim signoff/mixer_core.toml core --corner tt

# CG pair VDS - VDSsat from device probes, which need the schematic core
headroom: setup layout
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

# the extraction's capacitances of the quad's bases and emitters, in fF
netcaps: setup layout
	signoff extract signoff/mixer_core.toml mixer_core
	$(PYTHON) -m measure.netcaps build/extracted/mixer_core.spice bp bn e3 e4 --pair bp:bn --pair e3:e4

# the committed picture of the drawn core
layout_png: layout
	$(PYTHON_EXE) layout/render.py build/gds/mixer_core.gds docs/img/mixer_core_layout.png

# the configurations side by side, each into its own log, printed whole when all have ended
SIGNOFF_LOGS := build/signoff_logs

signoff: setup layout model
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc; \
	    echo $$(( $$(date +%s) - start )) > $(SIGNOFF_LOGS)/$$name.seconds ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  rc=$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null || echo missing); \
	  echo "== $$config: exit $$rc after $$(cat $(SIGNOFF_LOGS)/$$name.seconds 2>/dev/null || echo '?') s"; \
	  [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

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

# bias_iq's own block decks (operating point with the variant's loads, power-down) at the three
# corners, outside CI: build/blocks/CORNER/bias_iq_*.log
bias_iq_blocks:
	@$(MAKE) --no-print-directory blocks BLOCK_DECKS="$(wildcard benches/blocks/bias_iq_*.sp)"

# phase margins of bias_iq's vg_cg and vbq loops with the quadrature variant's loads, Tian probes
# in an .ac run at tt, ss_cold and ff_hot, outside CI; the committed loop-gain plot
bias_iq_loops: setup
	$(PYTHON) -m measure.bias_iq_loops --plot docs/img/bias_iq_loops.png

# block decks and the crossings configuration at the crossing points, outside CI
# make -n runs a line that holds $(MAKE), so the sub-make stands on a line of its own
crossings: setup layout
	@mkdir -p build && rm -f build/crossings_blocks.failed
	@$(MAKE) --no-print-directory blocks CORNERS="$(CROSSINGS)" || touch build/crossings_blocks.failed
	@status=0; signoff run benches/crossings.toml -j 3 || status=1; \
	  if [ -f build/crossings_blocks.failed ]; then echo "block decks failed at a crossing"; status=1; fi; exit $$status

# the datasheet's curves and S1P file from a run at tt, outside CI; its benches run two ngspice
# processes each, so the run takes one bench at a time
TODAY := $(shell date -u +%Y-%m-%d)
DATASHEET_RUN := build/signoff/datasheet

datasheet: setup layout
	@status=0; signoff run benches/datasheet.toml -j 1 || status=1; \
	  $(PYTHON) -m measure.datasheet_plots $(DATASHEET_RUN) --label "make datasheet, $(TODAY)" || status=1; \
	  $(PYTHON) -m measure.datasheet_table $(DATASHEET_RUN) --date $(TODAY) --command "make datasheet" \
	    > $(DATASHEET_RUN)/table.md && echo "wrote $(DATASHEET_RUN)/table.md" || status=1; exit $$status

# the results table of docs/datasheet.md from a finished run
RUN ?= build/signoff/mote_quad
DATE ?= $(TODAY)
COMMAND ?= signoff run signoff/mote_quad.toml

datasheet_table: setup
	$(PYTHON) -m measure.datasheet_table $(RUN) --date "$(DATE)" --command "$(COMMAND)" --into docs/datasheet.md

pending:
	@cat signoff/pending

clean:
	rm -rf build spec

# the model bench's step check, the whole chain's two-tone and the model's sweep at the three
# corners, outside CI; then the datasheet's linearity curve from the tt run
MODEL_RECORD_RUN := build/signoff/model_record

model_record: setup layout model
	@status=0; signoff run benches/model_record.toml -j 3 || status=1; \
	  $(PYTHON) -m measure.datasheet_plots $(MODEL_RECORD_RUN) --linearity --label "make model_record, $(TODAY)" || status=1; exit $$status

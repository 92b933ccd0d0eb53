# ----------------------------------------------------------------------------
# Makefile    ALSIB netlists, benches and sign-off
# ----------------------------------------------------------------------------

CORNER ?= tt
SEED   ?= 7
TRIM   ?=

CONFIG   := signoff/alsib.toml
CORNERS  := tt ss_m40_1v62 ff_85_1v98
CELLS    := alsib_pump alsib_divider alsib_tapsel alsib_comp alsib_ctrl
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: crossings enable-timing dnw-junction all netlist schematics rtl pump trim startup iout offset divider offset-codes \
        pump_alone pwell extract model datasheet unit test clean check-corner check-seed check-trim

all: netlist

# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

# generated schematics and symbols, rewritten from their scripts
schematics:
	$(PYTHON) xschem/make_symbols.py xschem
	$(PYTHON) xschem/alsib_divider.py xschem
	$(PYTHON) xschem/alsib_tapsel.py xschem

netlist: $(NETLISTS)

# xschem writes into a scratch folder and the netlist is moved only when it
# holds its .subckt, so a failed run leaves no half-written file behind.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@test -f "$(XSCHEMRC)" || { echo "error: PDK_ROOT does not hold the sky130A xschemrc"; exit 1; }
	@mkdir -p "$(HOME)/.xschem" build/xschem build/xschem/tmp.$*
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem/tmp.$* $< >build/xschem/tmp.$*/xschem.log 2>&1 || { cat build/xschem/tmp.$*/xschem.log; exit 1; }
	@grep -qi '^\.subckt $* ' build/xschem/tmp.$*/$*.spice || { echo "error: xschem wrote no .subckt $* for $<"; exit 1; }
	@mv build/xschem/tmp.$*/$*.spice $@ && rm -rf build/xschem/tmp.$*

xschem/%.sch:
	@echo "error: the schematic $@ is missing, so its netlist cannot be made"; exit 1

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)"; exit 2;; esac

check-seed:
	@case "$(SEED)" in ''|*[!0-9]*) echo "error: SEED must be a whole number, not '$(SEED)'"; exit 2;; esac

check-trim:
	@case "$(TRIM)" in '') ;; *[!0-9]*) echo "error: TRIM must be a code from 0 to 31, not '$(TRIM)'"; exit 2;; \
	  *) [ "$(TRIM)" -le 31 ] || { echo "error: TRIM must be a code from 0 to 31, not '$(TRIM)'"; exit 2; };; esac

# TRIM=N holds another code on the pins in place of the committed one
pump startup: check-corner check-trim netlist layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(TRIM),--at trim_code=$(TRIM)) --out build/signoff/$@.$(CORNER)

iout offset divider pump_alone pwell: check-corner netlist layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/signoff/$@.$(CORNER)

trim: check-corner check-seed netlist rtl layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --seed $(SEED) --out build/signoff/trim.$(CORNER)

# offset at codes 0, 16 and 31, without mismatch (a recorded run, not in CI)
offset-codes: check-corner netlist layout
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 0 --at trim=0,16,31 --out build/signoff/offset-codes.$(CORNER)

# ----------------------------------------------------------------------------
# Transfer p-well on the supply ramp
# ----------------------------------------------------------------------------

.PHONY: pwell_ramp pwell-ramp-macro

pwell_ramp: check-corner netlist layout
	signoff sim $(CONFIG) pwell_ramp --corner $(CORNER) --out build/signoff/pwell_ramp.$(CORNER)

# whole macro on the same ramp at a 10 ps step (a recorded run, not in CI)
pwell-ramp-macro: check-corner netlist layout
	signoff sim $(CONFIG) pwell_ramp_macro --corner $(CORNER) --out build/signoff/pwell-ramp-macro.$(CORNER)

# ----------------------------------------------------------------------------
# Trimmed level over mismatch
# ----------------------------------------------------------------------------

TRIM_CODES    := benches/trim_mismatch_codes.txt
MISMATCH_JOBS ?= 2

.PHONY: trim-mismatch-codes trim-mismatch-30

# codes that the eight samples' searches find at tt, committed as a table
trim-mismatch-codes: netlist rtl layout
	-signoff sim $(CONFIG) trim_mismatch --corner tt --samples 8 -j $(MISMATCH_JOBS) \
	    --out build/signoff/trim-mismatch-codes
	$(PYTHON) benches/trim_mismatch.py --table build/signoff/trim-mismatch-codes --samples 8 --output $(TRIM_CODES)

# The same over 30 samples at every corner, a recorded run outside CI. The
# table of its own tt searches stays in build/ and serves the other corners.
trim-mismatch-30: netlist rtl layout
	-signoff sim $(CONFIG) trim_mismatch --corner tt --samples 30 -j $(MISMATCH_JOBS) \
	    --out build/signoff/trim-mismatch-30.tt
	$(PYTHON) benches/trim_mismatch.py --table build/signoff/trim-mismatch-30.tt --samples 30 \
	    --output build/trim_mismatch_codes_30.txt
	TRIM_CODES=$(CURDIR)/build/trim_mismatch_codes_30.txt signoff sim $(CONFIG) trim_mismatch \
	    --corner ss_m40_1v62,ff_85_1v98 --samples 30 -j $(MISMATCH_JOBS) --out build/signoff/trim-mismatch-30.corners

# ----------------------------------------------------------------------------
# Trim logic
# ----------------------------------------------------------------------------

RTL_VVP    := build/rtl/alsib_trim_sar.vvp
SAR_TB     := tests/sar/trip_comparator.sv tests/sar/alsib_trim_sar_tb.sv
SAR_TB_VVP := build/sar/alsib_trim_sar_tb.vvp

.PHONY: sar-unit

rtl: $(RTL_VVP)

$(RTL_VVP): rtl/alsib_trim_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@.tmp $< && mv $@.tmp $@

$(SAR_TB_VVP): rtl/alsib_trim_sar.sv $(SAR_TB)
	@mkdir -p build/sar
	iverilog -g2012 -Wall -o $@.tmp $^ && mv $@.tmp $@

# The bench stops with a fatal error on any miss. Its summary is read as
# well, so a run that ends early without printing one also fails.
sar-unit: $(SAR_TB_VVP)
	vvp -n $(SAR_TB_VVP) >build/sar/sar-unit.log; status=$$?; cat build/sar/sar-unit.log; \
	  test $$status -eq 0 && grep -q '^failures = 0$$' build/sar/sar-unit.log \
	    && grep -q '^reset_unknowns = 0$$' build/sar/sar-unit.log

# ----------------------------------------------------------------------------
# Layout of the pump
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The GDS is removed first, so a script that stops early leaves none behind.
.PHONY: layout
layout:
	@test -f "$(MAGICRC)" || { echo "error: PDK_ROOT does not hold the sky130A magicrc"; exit 1; }
	@mkdir -p build/layout && rm -f build/layout/alsib_pump.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/alsib_pump.tcl </dev/null >build/layout/magic.log 2>&1 \
	    || { cat build/layout/magic.log; exit 1; }
	@test -s build/layout/alsib_pump.gds || { cat build/layout/magic.log; echo "error: magic wrote no build/layout/alsib_pump.gds"; exit 1; }

# DRC, LVS and extracted iout of the pump, then the pump bench on the
# extracted core at CORNER
extract: check-corner netlist layout
	signoff run signoff/pump.toml --out build/layout/signoff
	signoff sim $(CONFIG) pump --corner $(CORNER) --out build/signoff/extract.$(CORNER)

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

# block runs, the model and the whole macro at one corner
model: check-corner netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model.$(CORNER)

# Long runs of the model alone, with its typical parameters. They write into
# build/model/ and are not part of CI.
.PHONY: model-spectrum model-codes model-mismatch
model-spectrum:
	$(PYTHON) benches/model_runs.py spectrum --out build/model

model-codes:
	$(PYTHON) benches/model_runs.py codes --out build/model

# untrimmed sigma from the 30-sample mismatch run at tt
model-mismatch:
	$(PYTHON) benches/model_runs.py mismatch --draws 10000 --sigma-mv 10.811 --seed 1 --out build/model

# ----------------------------------------------------------------------------
# Trim logic and its flow
# ----------------------------------------------------------------------------

# stock OpenROAD flow of the trim search, by hand into build/flow
.PHONY: flow
flow:
	bash flow/run.sh

GATE_MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLOW_NETLIST := build/flow/results/sky130hd/alsib_trim_sar/base/6_final.v
GATE_BENCHES := alsib_trim_sar_reset_tb alsib_trim_sar_model_tb

# reset test and bench around the model on the routed netlist of make flow
.PHONY: sar-gates
sar-gates:
	@test -f $(FLOW_NETLIST) || { echo "error: $(FLOW_NETLIST) is missing, so run make flow first"; exit 1; }
	@mkdir -p build/sar
	@for bench in $(GATE_BENCHES); do \
	  iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o build/sar/$$bench.gates.vvp \
	    $(GATE_MODELS)/primitives.v $(GATE_MODELS)/sky130_fd_sc_hd.v $(FLOW_NETLIST) \
	    $$(case $$bench in *model*) echo rtl/alsib_model.sv;; esac) tests/sar/$$bench.sv || exit 1; \
	  vvp -n build/sar/$$bench.gates.vvp >build/sar/$$bench.gates.log || { cat build/sar/$$bench.gates.log; exit 1; }; \
	  grep -E '^[a-z_]+ = ' build/sar/$$bench.gates.log; \
	  grep -q '^failures = 0$$' build/sar/$$bench.gates.log || exit 1; \
	  ! grep -q '^reset_unknowns = [1-9]' build/sar/$$bench.gates.log || exit 1; \
	done

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

# The datasheet reads the last sign-off run and draws its curves with
# matplotlib, which is installed for the system Python (python3-matplotlib).
# CI_LOG names a log of .ci/run, whose wall time the datasheet records.
DATASHEET_PYTHON ?= /usr/bin/python3

datasheet:
	$(DATASHEET_PYTHON) doc/datasheet/generate.py --alsib build/signoff/alsib --pump build/signoff/pump \
	    --model build/model --output doc/datasheet.md --plots doc/plots $(if $(CI_LOG),--ci-log $(CI_LOG))

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: sar-unit
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Every configuration in signoff/, the drawn pump first. Four runs at a time
# on this 8-core machine: at eight, the runs slowed each other by about 1.6
# times and the CPU time rose with it.
SIGNOFF_JOBS ?= 4

test: netlist rtl unit layout
	signoff run signoff/pump.toml -j $(SIGNOFF_JOBS)
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

# shortest block benches at the crossed corners
crossings: netlist layout
	signoff sim benches/crossings.toml iout iout_offstate pwell divider offset -j 4 --out build/signoff/crossings
	signoff sim benches/crossings.toml pump_alone --corner ss_m40_1v98_rc_high --at t_stop=4u \
	    --out build/signoff/crossings-open
	signoff sim benches/crossings.toml pwell_ramp --corner ss_m40_1v98,ff_85_1v62 -j 2 --out build/signoff/crossings-ramp

# pump bench with EN rising at the clock gate's closing edge
enable-timing: netlist layout
	signoff sim $(CONFIG) pump --corner tt,ss_m40_1v62,ff_85_1v98 --at t_enable=10n -j 3 --out build/signoff/enable-timing


# net charge of the kit's deep n-well junction in periodic reverse bias
dnw-junction:
	signoff sim benches/crossings.toml dnw_junction --corner ss_m40_1v98,ff_85_1v62 -j 2 --out build/signoff/dnw-junction

# trimmed level over 30 mismatch samples at tt, each trimmed by its own search
.PHONY: trim-mismatch
trim-mismatch: JOBS ?= 4
trim-mismatch: netlist rtl layout
	signoff sim $(CONFIG) trim --corner tt --samples 30 -j $(JOBS) --out build/signoff/trim-mismatch

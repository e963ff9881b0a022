# fulcrum-ladder

CONFIG := signoff/fulcrum_ladder.toml
LADDER := signoff/fl_ladder.toml
PYTHON_EXE ?= python3
KIT ?= ihp-sg13g2
CORNER ?= tt
VDD ?=
T ?=
SAMPLES ?= 40
JOBS ?= $(shell nproc)

export TMPDIR ?= /tmp

.PHONY: all rtl tb db mc test own-tests signoff lock-copy layout drc lvs pex model seq flow datasheet crossed layout-png

all: rtl

# sequencer for ngspice's d_cosim
# ngspice lower-cases the path that d_cosim hands to Icarus, so a root with capitals is refused.
# The stamp beside the .vvp is included by benches/seq.inc, because ngspice hangs rather than
# stops on a missing .vvp.
rtl: build/rtl/fl_seq.vvp

build/rtl/fl_seq.vvp: rtl/fl_seq.sv benches/fl_seq_cosim.sv
	@case '$(CURDIR)' in *[A-Z]*) echo "error: $(CURDIR) has capitals, which ngspice folds in the d_cosim path" >&2; exit 1;; esac
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s fl_seq_cosim -o $@ $^
	echo '* $@ built from $^' > $@.inc

# whole-macro bench at one corner, then its summary from the post script
tb: rtl layout
	@args=$$(tclsh scripts/corner.tcl '$(KIT)' '$(CORNER)' '$(VDD)' '$(T)') && \
	signoff sim $(CONFIG) tb $$args --out build/tb && \
	sed -n '/^whole macro/,$$p' build/tb/spec/tb/*/post.log

# every dB-linear step through the sequencer at one corner
db: rtl layout
	@args=$$(tclsh scripts/corner.tcl '$(KIT)' '$(CORNER)' '$(VDD)' '$(T)') && \
	signoff sim $(CONFIG) db $$args --out build/db

# fixed-seed mismatch samples of the code sweep
mc: layout
	@args=$$(tclsh scripts/corner.tcl '$(KIT)' '$(CORNER)' '$(VDD)' '$(T)') && \
	signoff sim $(CONFIG) mc $$args --samples $(SAMPLES) -j $(JOBS) --out build/mc && \
	tclsh scripts/mc_table.tcl build/mc/spec/mc $(SAMPLES)

# crossed corners of each block's shortest benches, outside CI
# The record is written from whatever the run left, so a failed run is recorded too.
# Rows over mismatch samples are left out with --samples 0.
CROSSED := benches/crossed.toml
CROSSED_BENCHES := startup loop openloop ron skew bw feedthrough ipd func wake glitch psrr
CROSSED_CORNERS = $(shell awk '/^\[\[corner\]\]/ {entry = 1; next} entry && /^name/ {gsub(/"/, "", $$3); print $$3; entry = 0}' $(CROSSED) | paste -sd, -)
CROSSED_OUT ?= build/crossed

crossed: rtl layout
	@mkdir -p $(CROSSED_OUT)
	@command='signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) --out $(CROSSED_OUT)/run'; \
	echo "$$command"; \
	{ $$command; echo $$? > $(CROSSED_OUT)/status; } 2>&1 | tee $(CROSSED_OUT)/sim.log; \
	tclsh scripts/crossed_record.tcl --values $(CROSSED_OUT)/run/spec/values.csv --runs $(CROSSED_OUT)/run/spec \
		--limits signoff/fulcrum_ladder.limits.toml --limits signoff/fulcrum_ladder.toml \
		--corners-file $(CROSSED) --corners '$(CROSSED_CORNERS)' --benches '$(CROSSED_BENCHES)' \
		--command "$$command" --status "$$(cat $(CROSSED_OUT)/status)" --log $(CROSSED_OUT)/sim.log \
		--out doc/crossed_corners.md

# everything that CI runs
test: rtl own-tests signoff
	@echo "== signoff/pending"
	@cat signoff/pending

own-tests:
	tclsh tests/run.tcl

# The drawn core is judged first, then the macro that simulates its extraction. Both always run.
signoff: rtl layout
	@status=0; \
	signoff run $(LADDER) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# drawn ladder core and its checks

layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/fl_ladder.py build/gds/fl_ladder.gds

drc: layout
	signoff run $(LADDER) --only drc

lvs: layout
	signoff run $(LADDER) --only lvs

pex: layout
	signoff extract $(LADDER) fl_ladder

# picture of the drawn core for the documents
layout-png: layout
	$(PYTHON_EXE) layout/fl_ladder_png.py build/gds/fl_ladder.gds doc/fl_ladder.png

# model against the transistors, and its two-tone run, at one corner
model: rtl layout
	@args=$$(tclsh scripts/corner.tcl '$(KIT)' '$(CORNER)' '$(VDD)' '$(T)') && \
	signoff sim $(CONFIG) model im3 $$args --out build/model

seq:
	tclsh benches/seq/seq_sim.tcl

flow:
	tclsh flow/run.tcl

# datasheet: its own benches, the mismatch runs at tt and ff_hot, supply current and the code ramp
# at the corners that the sign-off run leaves out, plots and tables
# It reads the folders of a whole sign-off run (make signoff), and each of its own runs keeps its
# command in command.txt for the tables and plot titles.
DATASHEET := build/datasheet
DATASHEET_JOBS ?= 3
DATASHEET_RUNS := "twotone twotone --corner tt,ss_cold,ss_hot,ff_hot" \
	"mc mc --corner tt,ff_hot --samples $(SAMPLES)" \
	"iact iact --corner tt,ss_cold,ss_hot,ff_hot" \
	"ipd ipd --corner tt,ss_cold,ss_hot" \
	"code_ramp code_ramp --corner tt,ss_hot" \
	"code_charge code_charge --corner tt,ss_cold,ss_hot,ff_hot"
SIGNOFF_RUN := build/signoff/fulcrum_ladder
LADDER_RUN := build/signoff/fl_ladder

datasheet: rtl layout
	@for run in $(SIGNOFF_RUN) $(LADDER_RUN); do \
		if [ ! -f $$run/report.json ] || [ ! -f $$run/spec/values.csv ]; then \
			echo "make datasheet: no sign-off run in $$run, run make signoff first" >&2; exit 1; \
		fi; \
	done
	@mkdir -p $(DATASHEET)
	@for run in $(DATASHEET_RUNS); do \
		set -- $$run; out=$(DATASHEET)/$$1; shift; \
		command="signoff sim $(CONFIG) $$* -j $(DATASHEET_JOBS) --out $$out"; \
		echo "$$command"; \
		$$command || exit 1; \
		echo "$$command" > $$out/command.txt; \
	done
	tclsh scripts/plots.tcl --mc $(SIGNOFF_RUN) --thd $(SIGNOFF_RUN) --wake $(SIGNOFF_RUN) --out doc --work $(DATASHEET)/plots
	tclsh scripts/datasheet.tcl --macro $(SIGNOFF_RUN) --ladder $(LADDER_RUN) --mc $(DATASHEET)/mc \
		--iact $(DATASHEET)/iact --ipd $(DATASHEET)/ipd --ipd $(SIGNOFF_RUN) \
		--psrr $(SIGNOFF_RUN) --glitch $(SIGNOFF_RUN) --twotone $(DATASHEET)/twotone \
		--ramp $(SIGNOFF_RUN) --ramp $(DATASHEET)/code_ramp --charge $(DATASHEET)/code_charge --doc doc/datasheet.md

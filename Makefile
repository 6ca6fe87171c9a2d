# coltrimamp (the README's "Using it" lists the targets; generated files go to build/)

SIGNOFF ?= signoff
NGSPICE ?= ngspice
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/coltrimamp.toml
VVP     := build/rtl/coltrim_cosim.vvp
RUN     := build/signoff/coltrimamp
# the sign-off's runs at once: one a core, so that each run's span is its core-seconds
JOBS    ?= $(shell nproc)

# schematic benches that `make sim` runs (startup has its own target)
BENCHES := noise settle pm_az pm_x2 inl mismatch ghost readrow searches comp modes power ota_ol refs

# CORNER= TEMP= onto the corners of signoff/coltrimamp.limits.toml
CORNER ?= tt
ifeq ($(CORNER)$(TEMP),tt)
  SIM_CORNER := tt
else ifeq ($(CORNER):$(TEMP),tt:27)
  SIM_CORNER := tt
else ifeq ($(CORNER):$(TEMP),ss:85)
  SIM_CORNER := ss_hot
else ifeq ($(CORNER):$(TEMP),ss:-20)
  SIM_CORNER := ss_cold
else ifeq ($(CORNER):$(TEMP),ff:85)
  SIM_CORNER := ff_hot
else ifneq ($(filter $(CORNER),tt ss_hot ss_cold ff_hot ff_hot_chigh),)
  ifeq ($(TEMP),)
    SIM_CORNER := $(CORNER)
  endif
endif

.PHONY: all setup tables sim startup test pytest results rtl vvp layout extract flow model fpn datasheet clean check-corner

all: test

# the Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest gdstk numpy scipy matplotlib

# gm/ID tables of the g5v0d10v5 devices and the shifters' delays
tables:
	mkdir -p build/tables
	$(NGSPICE) -b tables/gmid.sp > build/tables/gmid.log 2>&1 || { tail -20 build/tables/gmid.log; exit 1; }
	$(NGSPICE) -b tables/ls_delay.sp > build/tables/ls_delay.log 2>&1 || { tail -20 build/tables/ls_delay.log; exit 1; }
	@ls build/tables/*.csv

$(VVP): rtl/coltrim_ctrl.sv rtl/coltrim_cosim.sv rtl/ctrl_icg.sv
	$(MAKE) -C rtl vvp

vvp: $(VVP)

check-corner:
	@if [ -z "$(SIM_CORNER)" ]; then \
	  echo "make sim: no corner '$(CORNER)' at TEMP='$(TEMP)' in signoff/coltrimamp.limits.toml;" >&2; \
	  echo "  use CORNER=tt, CORNER=ss TEMP=85 (ss_hot), CORNER=ss TEMP=-20 (ss_cold)," >&2; \
	  echo "  CORNER=ff TEMP=85 (ff_hot), or a corner's name" >&2; exit 2; fi

# every bench at one locked corner, the core extracted
sim: check-corner $(VVP) layout
	@for b in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(SIM_CORNER) || exit 1; done

# the whole channel with its ctrl through d_cosim, at tt
startup: $(VVP) layout
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

# the ctrl: lint, benches, synthesis
rtl:
	$(MAKE) -C rtl lint tb synth

# the scripts' tests
pytest:
	$(PYTHON) -m pytest -q tests

# what CI runs: pytest, the ctrl's lint, the core's layout, both sign-offs (the channel's runs the
# ctrl's benches as its bench ctrl_tb)
test: $(VVP) pytest layout
	$(MAKE) -C rtl lint
	@echo "Open items, signoff/pending (not built or not met yet):"; sed 's/^/  /' signoff/pending
	$(SIGNOFF) run -j $(JOBS) signoff/core.toml
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# the README's results table, doc/design_review.rst and each bench's seconds in doc/benches.md,
# from the last sign-off run (make test)
results:
	$(PYTHON) scripts/results.py
	$(PYTHON) scripts/bench_time.py --run $(RUN) --run build/signoff/core --write doc/benches.md

# the drawn core: gdstk over the kit's Magic generators, then its plot (KLayout's Python)
layout:
	$(PYTHON) layout/core.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds doc/core_layout.png

# Magic extraction (capacitance only) and LVS of the core: build/extracted/core.spice
extract: layout
	$(SIGNOFF) extract signoff/core.toml core
# the ctrl routed on sky130hd: slack, violations and readout power, then its include and plot
flow:
	flow/run.sh --write

# the channel model against the extracted core at tt (signoff/coltrimamp.toml, bench model)
model: layout
	$(SIGNOFF) sim -j 2 $(CONFIG) model --corner tt

# 150 columns: the model bench's fit, 150 mismatch and 150 comp samples (one each a column), then rtl/tb_fpn.sv
fpn: layout
	$(PYTHON) scripts/fpn.py

# doc/datasheet.md and its curves from the last sign-off run (make test first where there is none)
# and the 150-column record, doc/fpn.md (make fpn writes it)
datasheet:
	@[ -f $(RUN)/report.json ] || $(MAKE) test
	@[ -f doc/fpn.md ] || { echo "datasheet: no doc/fpn.md; run make fpn" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --run $(RUN)

clean:
	rm -rf build bsim4v5.out

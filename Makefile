PYTHON311 ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
ADKIN := $(PYTHON) -m adkin
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

ALL_CELLS := DFFHQNx1 DFFHQNx3 SDFHx2 DHLx1 DLLx2 ICGx1 INVx1 BUFx2 NAND2x1 NOR2x1
SAMPLE_CELLS := DFFHQNx1 INVx1 BUFx2 NAND2x1
TT := tt_0p70v_25c
# condition sets with a committed library
LIB_CORNERS = $(notdir $(wildcard liberty/*_*v_*c))
WORKERS ?=
WORKER_FLAG = $(if $(WORKERS),--workers $(WORKERS))
CONSTRAINT_INDEX := 5 10 20 40 80 160 320
SAMPLE_CONSTRAINT_INDEX := 5 20 80
SAMPLE_LIB := build/samples/ci/$(TT)/adkin_ci_$(TT).lib

FLOW_HOME ?= /opt/orfs/flow
SHIPPED_NLDM := $(FLOW_HOME)/platforms/asap7/lib/NLDM
# the most text of any shipped file, 22.2 MB
LARGEST_SHIPPED := $(SHIPPED_NLDM)/asap7sc7p5t_AO_SRAM_SS_nldm_211120.lib.gz
ROUNDTRIP_SHIPPED := $(addprefix $(SHIPPED_NLDM)/,asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib \
	asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib \
	asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) $(LARGEST_SHIPPED)
OWN_LIBS = $(sort $(wildcard liberty/*/*.lib liberty/samples/*/*/*.lib))

.PHONY: bracket-ss corner-ratios temperature-0p63v
.PHONY: char netlists library sample sample-commit sample-hold test pytest signoff signoff-ci signoff-lib pending \
	corners venv gates gates-sample gates-lib gates-check gates-rerun delay-rerun verify-sample roundtrip roundtrip-all map

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# MAIN JOB: DFFHQNx1 AT TT INTO build/
char: venv
	$(ADKIN) char --cells DFFHQNx1 --condition $(TT) --library-name adkin_seq_rvt_$(TT) --out build/liberty/$(TT) \
	  --constraint-index $(CONSTRAINT_INDEX)

netlists: venv
	$(ADKIN) netlists --cells $(ALL_CELLS) --out build/netlists

# PROBE DECKS: ngspice -b tests/cases/<folder>/<deck>.sp FROM THE ROOT
# The kit's models are linked to build/models and .spiceinit loads the OSDI model, both from PDK_ROOT,
# because a committed deck or .spiceinit cannot hold the kit's path on every machine.
.PHONY: probe-env
probe-env: netlists
	rm -f .spiceinit build/models
	pdk_root=$${PDK_ROOT:-/opt/pdk}; \
	  osdi=$$(realpath -e $$pdk_root/asap7/models/osdi/bsimcmg.osdi) && \
	  models=$$(realpath -e $$pdk_root/asap7/models) && \
	  mkdir -p build && ln -sfn $$models build/models && \
	  printf 'osdi %s\nset num_threads=1\n' $$osdi > .spiceinit

# COMMITTED LIBRARIES (made outside CI, judged in CI): make library-ss_0p63v_100c WORKERS=4
library-%: venv
	$(ADKIN) char --cells $(ALL_CELLS) --condition $* --library-name adkin_seq_rvt_$* --out liberty/$* \
	  --constraint-index $(CONSTRAINT_INDEX) --bisection-log build/bisection/$*.csv \
	  --window-report reports/windows/$*.csv $(WORKER_FLAG)

library: library-$(TT)

sample: venv
	$(ADKIN) char --cells $(SAMPLE_CELLS) --condition $(TT) --library-name adkin_ci_$(TT) --out build/samples/ci/$(TT) --no-cache \
	  --constraint-index $(SAMPLE_CONSTRAINT_INDEX)

sample-commit: sample
	mkdir -p liberty/samples/ci/$(TT)
	cp build/samples/ci/$(TT)/*.lib liberty/samples/ci/$(TT)/

# FAULT 3: THE SAMPLE'S HOLD TABLES MADE AGAIN IN PLACE, AND CONSTRAINT VERIFICATION ON THE SAMPLE
sample-hold: venv netlists
	$(ADKIN) char --cells DFFHQNx1 --condition $(TT) --library-name adkin_ci_$(TT) --out build/samples/ci/$(TT) --no-cache \
	  --constraint-index $(SAMPLE_CONSTRAINT_INDEX) --timing-types hold_rising --update $(SAMPLE_LIB) --work build/work/sample-hold

verify-sample: venv netlists
	$(ADKIN) gates $(SAMPLE_LIB) --condition $(TT) --only verification --no-cache --work build/work/verify-sample \
	  --report build/gates/verify-sample.csv

# OWN CONSTRAINT GATES: VERIFICATION AND UNSEEN POINTS
gates-sample: venv netlists
	$(ADKIN) gates $(SAMPLE_LIB) --condition $(TT) --no-cache --work build/work/gates-sample --report build/gates/sample.csv

gates-lib-%: venv netlists
	$(ADKIN) gates liberty/$*/adkin_seq_rvt_$*.lib --condition $* --work build/work/gates-$* \
	  --report reports/gates/$*.csv $(WORKER_FLAG)

gates-lib: $(addprefix gates-lib-,$(LIB_CORNERS))

gates: gates-sample gates-lib

# ONE CONSTRAINT POINT AT THE SLOW CORNER: SPAN, LAST BRACKET, RESULT AND 2 PS CLOSER
bracket-ss: venv
	$(ADKIN) bracket-point --cell DFFHQNx3 --condition ss_0p63v_100c --pin D --timing-type setup_rising \
	  --data-slew 320 --clock-slew 320 --workers 2

# FF/TT AND SS/TT RATIOS OF THE COMMITTED KIT-CORNER LIBRARIES (A STUDY, NOT A GATE)
corner-ratios: venv
	$(ADKIN) corner-ratios -o reports/corners.md

# TREND FROM -40 C TO 25 C TO 125 C OF THE THREE TT LIBRARIES AT 0.63 V (A STUDY, NOT A GATE)
temperature-0p63v: venv
	$(ADKIN) temperature-trend --cold liberty/tt_0p63v_m40c/adkin_seq_rvt_tt_0p63v_m40c.lib \
	  --room liberty/tt_0p63v_25c/adkin_seq_rvt_tt_0p63v_25c.lib --hot liberty/tt_0p63v_125c/adkin_seq_rvt_tt_0p63v_125c.lib \
	  -o reports/temperature_0p63v.md

# COMMITTED GATE REPORTS: DIGESTS AND ROWS, THEN THE FIXED RE-RUN LIST AFRESH
gates-check: venv netlists
	$(ADKIN) gates-check

gates-rerun: venv netlists
	$(ADKIN) gates-rerun

# DELAY RE-RUN: ONE POINT OF EACH ARC WHOSE SIGNOFF BENCH CANNOT RUN (THE 'tool:' ROWS OF signoff/pending)
delay-rerun: venv netlists
	$(ADKIN) delay-rerun --workers 2

# LIBERTY ROUND TRIP: A FIXED LIST IN CI, EVERY SHIPPED FILE INTO THE COMMITTED REPORT
roundtrip: venv
	$(ADKIN) lib roundtrip $(ROUNDTRIP_SHIPPED) $(OWN_LIBS) $(SAMPLE_LIB) --workers 2

roundtrip-all: venv
	$(ADKIN) lib roundtrip $(sort $(wildcard $(SHIPPED_NLDM)/*.lib $(SHIPPED_NLDM)/*.lib.gz)) $(OWN_LIBS) \
	  --workers 4 --report reports/liberty_roundtrip.md --speed $(LARGEST_SHIPPED) --generator "make roundtrip-all"

# RETRY PATH: ONE DELAY ROW FROM EACH START METHOD, INTO THE COMMITTED REPORT
.PHONY: retry-row
retry-row: venv probe-env
	$(PYTHON) -m adkin.retry_check --cell DFFHQNx1 --condition $(TT) --slew 20 --workers 2 \
	  --work build/work/retry-row --report reports/retry_path.md --command "make retry-row"

# MAPPING GATE: flop_to_port.v WITH EVERY COMMITTED LIBRARY AND THE CI SAMPLE (make test runs it after sample)
map: venv
	$(ADKIN) map $(OWN_LIBS) $(SAMPLE_LIB)

# SIGN-OFF
signoff-ci: venv netlists
	signoff run signoff/adkin-ci.toml | tee build/signoff-ci.txt
	tail -n 1 build/signoff-ci.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

signoff-lib: venv netlists
	signoff run signoff/adkin.toml | tee build/signoff-lib.txt
	tail -n 1 build/signoff-lib.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

signoff: signoff-ci signoff-lib

pending: venv
	$(ADKIN) pending signoff/pending

corners: venv
	$(ADKIN) corners

# WHAT .ci/run CALLS
pytest: venv
	$(PYTHON) -m pytest -q

test: pytest sample map roundtrip signoff gates-sample gates-check gates-rerun delay-rerun bracket-ss corners pending

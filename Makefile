PYTHON311 ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
ADKIN := $(PYTHON) -m adkin
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

ALL_CELLS := DFFHQNx1 DFFHQNx3 SDFHx2 DHLx1 DLLx2 ICGx1 INVx1 BUFx2
TT_CELLS := DFFHQNx1 DFFHQNx3
TT := tt_0p70v_25c

.PHONY: char netlists library sample sample-commit test pytest signoff signoff-ci signoff-lib pending corners venv

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# MAIN JOB: DFFHQNx1 AT TT INTO build/
char: venv
	$(ADKIN) char --cells DFFHQNx1 --condition $(TT) --library-name adkin_seq_rvt_$(TT) --out build/liberty/$(TT)

netlists: venv
	$(ADKIN) netlists --cells $(ALL_CELLS) --out build/netlists

# COMMITTED LIBRARIES (made outside CI, judged in CI)
library: venv
	$(ADKIN) char --cells $(TT_CELLS) --condition $(TT) --library-name adkin_seq_rvt_$(TT) --out liberty/$(TT)

sample: venv
	$(ADKIN) char --cells DFFHQNx1 --condition $(TT) --library-name adkin_ci_$(TT) --out build/samples/ci/$(TT) --no-cache

sample-commit: sample
	mkdir -p liberty/samples/ci/$(TT)
	cp build/samples/ci/$(TT)/*.lib liberty/samples/ci/$(TT)/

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

test: pytest sample signoff corners pending

# ---------------------------------------------------------------------------
# Makefile
# ogwire: set-up, models and checks
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

export PDK_ROOT             ?= /opt/pdk
export FLOW_HOME            ?= /opt/orfs/flow
export PDK                  := ihp-sg13g2
export MPLCONFIGDIR         := $(CURDIR)/build/matplotlib
export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS      := 1

.PHONY: models renew check test report clean

# --- Environment ------------------------------------------------------------

$(PY): pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -c constraints.txt -e .
	touch $(PY)

# --- Stages -----------------------------------------------------------------

models: $(PY)
	$(PY) -m ogwire all

# The committed coefficient file, which signoff holds equal to the built one
renew: models
	cp build/models/layers.json models/layers.json

# --- Checks -----------------------------------------------------------------

# signoff compares committed and built files as found when it starts, so the
# models are made first.
check: models
	$(PY) -m pytest -q
	signoff run signoff/ogwire.toml

test: $(PY)
	$(PY) -m pytest -q

# --- Reports under runs/ ----------------------------------------------------

report: models
	$(PY) -m ogwire stack --report runs/stack.md
	$(PY) -m ogwire study --report runs/study.md
	$(PY) -m ogwire fit --report runs/models.md
	$(PY) -m ogwire write --report runs/spef.md
	$(PY) -m ogwire time --report runs/timing.md
	$(PY) -m ogwire.reports.method runs/method.md

clean:
	rm -rf build

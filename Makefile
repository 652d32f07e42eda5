PYTHON ?= python3.11
VENV := build/venv
RUN := $(VENV)/bin/python
# ngspice sessions and stage model processes per kit; the default is the cores this machine gives the build
WORKERS ?=
WORKER_FLAG = $(if $(WORKERS),--workers $(WORKERS))
SIGNOFF ?= signoff
# the kits with nets and the data set; asap7 has its driver library alone so far
KITS := sky130 sg13g2
LIBRARY_KITS := $(KITS) asap7

# every corner of each kit from its table, as KIT-CORNER, the first corner of a kit first
corners = $(shell PYTHONPATH=src $(PYTHON) -m kozeff.kits $(1))
LIBRARY_CORNERS := $(foreach kit,$(LIBRARY_KITS),\
	$(addprefix $(kit)-,$(or $(call corners,$(kit)),$(error no corners of kit $(kit)))))
KIT_CORNERS := $(filter $(addsuffix -%,$(KITS)),$(LIBRARY_CORNERS))
FIRST_CORNERS := $(foreach kit,$(LIBRARY_KITS),$(firstword $(filter $(kit)-%,$(LIBRARY_CORNERS))))
NET_FIRST_CORNERS := $(filter $(addsuffix -%,$(KITS)),$(FIRST_CORNERS))
kit = $(word 1,$(subst -, ,$*))
corner = $(word 2,$(subst -, ,$*))
# the manual's tables describe the first corner, so only its runs write them
doc = $(if $(filter $*,$(FIRST_CORNERS)),--doc)

LIBRARIES := $(addprefix library-,$(LIBRARY_CORNERS))
PLANS := $(addprefix plan-,$(LIBRARY_CORNERS))
REFERENCES := $(addprefix reference-,$(KIT_CORNERS))
STAGES := $(addprefix stage-,$(KIT_CORNERS))
METRICS := $(addprefix metrics-,$(KIT_CORNERS))
OPENSTAS := $(addprefix opensta-,$(KIT_CORNERS))
DATA := $(addprefix data-,$(KIT_CORNERS))

.PHONY: venv plan libraries nets read-nets groups read-groups samples reference stage metrics opensta data test check signoff pending clean \
	$(LIBRARIES) $(PLANS) $(REFERENCES) $(STAGES) $(METRICS) $(OPENSTAS) $(DATA)

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/done

# every cell refined from its committed characterisation plan; a build fails where the plan no longer meets the
# interpolation budget, and make plan then refines from the starting grid and writes the plans under plans/
libraries: $(LIBRARIES)

plan: $(PLANS)

$(PLANS): plan-%: venv
	$(RUN) -m kozeff library --kit $(kit) --corner $(corner) --write-plan $(WORKER_FLAG)


$(LIBRARIES): library-%: venv
	$(RUN) -m kozeff library --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)
	$(RUN) -m kozeff ccs --kit $(kit) --corner $(corner) $(WORKER_FLAG)

# regenerates the committed nets in tests/cases and their summary in doc; their R and C do not depend on the
# libraries, only the Rd of nets.csv and of the summary does, which comes from the first corner's
nets: $(addprefix library-,$(NET_FIRST_CORNERS))
	$(RUN) -m kozeff nets --kit sky130 --doc
	$(RUN) -m kozeff nets --kit sg13g2 --doc

read-nets: $(addprefix library-,$(NET_FIRST_CORNERS))
	$(RUN) -m kozeff read-nets --kit sky130
	$(RUN) -m kozeff read-nets --kit sg13g2

# regenerates the committed coupled groups in tests/cases/KIT/coupled and their tables in doc from the kits'
# extraction rules; only the pin capacitances of groups.csv come from the first corner's library
groups: $(addprefix library-,$(FIRST_CORNERS))
	$(RUN) -m kozeff groups --kit sky130 --doc
	$(RUN) -m kozeff groups --kit sg13g2 --doc

read-groups: $(addprefix library-,$(FIRST_CORNERS))
	$(RUN) -m kozeff read-groups --kit sky130
	$(RUN) -m kozeff read-groups --kit sg13g2

# every driver with every committed net, both kinds of sink, with every RLC line and its twin, and with every
# coupled group, aggressors quiet and switching, with the skew sweep of the held-out groups; writes the receiver
# share, the inductance share and the delay change into doc
reference: $(REFERENCES)

$(REFERENCES): reference-%: library-%
	$(RUN) -m kozeff reference --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)
	$(RUN) -m kozeff crosstalk --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)

# the stage model of every reference row, with kozeff's and the shipped tables; writes the summaries into doc
stage: $(STAGES)

$(STAGES): stage-%: reference-%
	$(RUN) -m kozeff stage --kit $(kit) --corner $(corner) --shipped $(doc) $(WORKER_FLAG)
	$(RUN) -m kozeff histograms --kit $(kit) --corner $(corner)
	$(RUN) -m kozeff coupled --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)

# the moment metrics of every sink against ngspice on the bare nets; writes their summary into doc
metrics: $(METRICS)

$(METRICS): metrics-%: library-%
	$(RUN) -m kozeff metrics --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)

# OpenSTA beside every reference row under every interconnect calculator, and the three-stage paths
opensta: $(OPENSTAS)

$(OPENSTAS): opensta-%: stage-%
	$(RUN) -m kozeff opensta --kit $(kit) --corner $(corner) --all-calculators $(doc)
	$(RUN) -m kozeff coupled-sta --kit $(kit) --corner $(corner) $(doc)
	$(RUN) -m kozeff path --kit $(kit) --corner $(corner)

# the data set: every step above from the cache where it can, then the CSV files and reference SDF of each kit and
# corner under build/data/KIT/CORNER; a pair whose reference run failed is listed in failed.csv there and the
# target fails
data: $(DATA)

$(DATA): data-%: library-%
	$(RUN) -m kozeff reference --kit $(kit) --corner $(corner) $(doc) --keep-going $(WORKER_FLAG)
	$(RUN) -m kozeff crosstalk --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)
	$(RUN) -m kozeff stage --kit $(kit) --corner $(corner) --shipped $(doc) $(WORKER_FLAG)
	$(RUN) -m kozeff coupled --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)
	$(RUN) -m kozeff metrics --kit $(kit) --corner $(corner) $(doc) $(WORKER_FLAG)
	$(RUN) -m kozeff opensta --kit $(kit) --corner $(corner) --all-calculators $(doc)
	$(RUN) -m kozeff coupled-sta --kit $(kit) --corner $(corner) $(doc)
	$(RUN) -m kozeff data --kit $(kit) --corner $(corner)

samples: $(addprefix library-,$(FIRST_CORNERS))
	$(RUN) -m kozeff sample --kit sky130 --cell sky130_fd_sc_hd__clkinv_4
	$(RUN) -m kozeff sample --kit sg13g2 --cell sg13g2_inv_1
	$(RUN) -m kozeff sample --kit asap7 --cell INVx1_ASAP7_75t_R

# one pytest process per worker
test: venv
	WORKERS=$(WORKERS) scripts/unit_tests.sh

signoff: libraries
	$(SIGNOFF) run signoff/sky130.toml
	$(SIGNOFF) run signoff/sg13g2.toml
	$(SIGNOFF) run signoff/asap7.toml

pending: venv
	$(RUN) -m kozeff pending

# the test command of the README and of CI
check: venv
	@bash scripts/check.sh

clean:
	rm -rf build

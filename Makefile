CONFIG := signoff/jinrel.toml
CROSSINGS := signoff/crossings.toml

.PHONY: deps loop test signoff crossings osc model logic flow drift drift-crossings fault-drift wire-report plots results cpu-table supply-step loop-single dll

# python packages of the benches, tests and plots
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# locked loop at the typical corner, phase step and frequency step
loop: deps
	signoff sim $(CONFIG) loop --corner tt

osc:
	signoff sim $(CONFIG) osc --corner tt

model:
	signoff sim $(CONFIG) model --corner tt

logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow

drift:
	signoff sim $(CONFIG) drift --corner tt

# both benches run, and the target fails if either does
dll:
	signoff sim $(CONFIG) dll --corner tt; lock=$$?; signoff sim $(CONFIG) dll_mismatch --corner tt && exit $$lock

# the drift bench at the crossings, which CI's budget does not hold; each crossing is a
# corner with its temperature, supply or passives moved
DRIFT_CROSSINGS := ss_cold:ss_hot:temp=-40 ff_hot:ff_cold:temp=125,vdd=0.665 \
  ss_hot_rc_low:ss_hot:res_scale=0.8,cap_scale=0.8 ff_cold_rc_high:ff_cold:res_scale=1.2,cap_scale=1.2
# every crossing runs, and a missed row at any of them fails the target at the end
drift-crossings:
	status=0; \
	for crossing in $(DRIFT_CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; moves=$${rest#*:}; \
	  set -- $$(echo $$moves | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  git rev-parse --short HEAD > build/drift_$$name.commit; \
	  signoff sim $(CONFIG) drift --corner $$corner "$$@" --out build/drift_$$name || status=1; \
	  mv build/drift_$$name.commit build/drift_$$name/commit || status=1; \
	done; \
	exit $$status

# the drift fault on a patched copy at tt, which CI's budget does not hold
FAULT_COPY := build/fault_drift/copy
fault-drift:
	rm -rf build/fault_drift
	mkdir -p $(FAULT_COPY)
	git ls-files -z | rsync -a --from0 --files-from=- ./ $(FAULT_COPY)/
	patch -d $(FAULT_COPY) -p1 < tests/faults/converter_uncompensated.patch
	cd $(FAULT_COPY) && signoff sim $(CONFIG) drift --corner tt --out ../tt
	git rev-parse --short HEAD > build/fault_drift/commit

test: deps
	python3 -m pytest -q tests

# both configurations run whole, so one that fails still lets the other print its table
signoff:
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(CROSSINGS) || status=1; \
	exit $$status

crossings:
	signoff run $(CROSSINGS)

# wire-load and junction runs, then the report
wire-report:
	python3 benches/wire_report.py all --jobs 2

# runs behind the datasheet's plots, each folder with the commit it was made from
PLOTS := build/plots
FLOW_RUN ?=
plots:
	for corner in tt ss_hot ff_cold; do \
	  signoff sim $(CONFIG) osc --corner $$corner --out $(PLOTS)/osc_$$corner && \
	  git rev-parse --short HEAD > $(PLOTS)/osc_$$corner/commit || exit 1; \
	done
	signoff sim $(CONFIG) loop --corner tt --out $(PLOTS)/loop_tt
	git rev-parse --short HEAD > $(PLOTS)/loop_tt/commit
	signoff sim $(CONFIG) model --corner ss_hot --out $(PLOTS)/model_ss_hot
	git rev-parse --short HEAD > $(PLOTS)/model_ss_hot/commit
	python3 benches/plots.py $(PLOTS)/osc_tt $(PLOTS)/osc_ss_hot $(PLOTS)/osc_ff_cold $(PLOTS)/loop_tt $(PLOTS)/model_ss_hot $(FLOW_RUN)

# supply step in lock at the corner of least loop gain, outside CI, with the commit it was made from
SUPPLY_STEP := build/supply_step_ss_hot
supply-step:
	signoff sim signoff/supply_step.toml supply_step --corner ss_hot --out $(SUPPLY_STEP)
	git rev-parse --short HEAD > $(SUPPLY_STEP)/commit

# the phase step with the single detector, for its spurs beside the pair's, outside CI
LOOP_SINGLE := build/loop_single
loop-single:
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/dll_draft.toml loop_single --corner $$corner --out $(LOOP_SINGLE)_$$corner && \
	  git rev-parse --short HEAD > $(LOOP_SINGLE)_$$corner/commit || exit 1; \
	done

# results tables of README and the datasheet from a whole run's build folder; RUN names that run
RUN ?=
results:
	python3 benches/results.py --run "$(RUN)" README.md doc/datasheet.md

# CPU time of every bench at every corner and of every planted fault, one run at a time per job
CPU_OUT ?= build/cpu
CPU_JOBS ?= 4
cpu-table:
	python3 benches/cpu_table.py $(CPU_OUT) --jobs $(CPU_JOBS)

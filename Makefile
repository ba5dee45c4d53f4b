# Build, short tests and sign-off of the current-race CAM macro.

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl generated check-generated test sim signoff check clean

all: rtl

# controller for d_cosim
rtl: build/rtl/cam_ctrl.vvp

build/rtl/cam_ctrl.vvp: rtl/cam_ctrl.sv tools/build_rtl.sh
	tools/build_rtl.sh

# generated netlists and bench stimulus
generated:
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

check-generated:
	@$(PYTHON) tools/gen_netlists.py
	@$(PYTHON) benches/gen_benches.py
	@git diff --exit-code --stat -- spice benches tests/cases || { echo "generated files differ from their generators"; exit 1; }

# short tests
test: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	bash tests/test_offset.sh
	bash tests/test_controller.sh

# whole macro at typical: searches with their flags, address and hit
sim: rtl
	tools/spice_run benches/function.sp tt > /dev/null
	SIGNOFF_VDD=1.8 $(PYTHON) benches/measure.py function --dir build/run/function-tt --table

# A whole-macro run holds about 3 GB (the kit's binned models are copied into every device),
# so six at a time fit in 24 GB.
signoff: rtl
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j 6 $$config || exit 1; done

check:
	@for stage in rtl check-generated test signoff; do \
	  start=$$(date +%s); $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "=== make $$stage took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build

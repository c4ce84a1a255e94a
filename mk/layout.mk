# drawn ring and its picture

PYTHON_EXE ?= python3

ALL += build/gds/ring.gds build/extracted/ring_fingers.spice

build/gds/ring.gds: layout/ring.py analog/ring.spice
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/ring.py analog/ring.spice $@

# Magic's extraction through signoff, then its parallel fingers merged into multi-finger devices,
# which every bench of the extracted ring simulates (the cell's extracted netlist in both
# configurations); signoff's lvs still matches Magic's own extraction of the layout
build/extracted/ring.spice: build/gds/ring.gds analog/ring.spice signoff/ring.toml signoff/ring.limits.toml
	@mkdir -p $(@D)
	$(SIGNOFF) extract -D fingers= signoff/ring.toml ring --out build/signoff/extract_ring --to $(@D) > build/extract_ring.log 2>&1 \
		|| { cat build/extract_ring.log; exit 1; }

build/extracted/ring_fingers.spice: layout/merge_fingers.py build/extracted/ring.spice
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/ring.spice $@

TESTS += build/tests/test_merge_fingers
build/tests/test_merge_fingers: tests/test_merge_fingers.py layout/merge_fingers.py tests/cases/fingers.spice
	@mkdir -p $(@D)
	printf '#!/bin/sh\nexec %s %s\n' "$(PYTHON_EXE)" "$(CURDIR)/tests/test_merge_fingers.py" > $@
	chmod +x $@

# the picture is committed, so it is made on request only
.PHONY: ring-picture
ring-picture: doc/ring_layout.png

doc/ring_layout.png: layout/plot.py build/gds/ring.gds
	$(PYTHON_EXE) layout/plot.py build/gds/ring.gds $@ 800

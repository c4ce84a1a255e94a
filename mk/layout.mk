# drawn ring and its picture

PYTHON_EXE ?= python3

ALL += build/gds/ring.gds

build/gds/ring.gds: layout/ring.py analog/ring.spice
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/ring.py analog/ring.spice $@

# the picture is committed, so it is made on request only
.PHONY: ring-picture
ring-picture: doc/ring_layout.png

doc/ring_layout.png: layout/plot.py build/gds/ring.gds
	$(PYTHON_EXE) layout/plot.py build/gds/ring.gds $@ 800

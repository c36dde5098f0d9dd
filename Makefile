PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
export PDK := ihp-sg13g2

.PHONY: bbpd check setup layout test devices equations study-ota study-bbpd study-timing study-front characterise gatenet signoff-bbpd clean

bbpd: setup layout signoff-bbpd

check: setup layout test devices equations gatenet signoff-bbpd

setup: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

layout: build/gds/bbpd.gds

# the kit's PCell library writes preprocessed modules under fixed names in TMPDIR, so every
# KLayout run gets its own folder to keep parallel runs (signoff's fault builds) apart
build/gds/bbpd.gds: layout/bbpd.py layout/common.py designs/bbpd/bbpd.spice enatune/kit.py
	mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r layout/bbpd.py -rd output=$@; \
	status=$$?; rm -rf "$$scratch"; exit $$status

test: setup
	$(PY) -m pytest -q tests

# gm/ID tables with their .op check, and the check of the committed Pelgrom coefficients
devices: setup
	mkdir -p build/times
	/usr/bin/time -o build/times/lut.txt -f 'wall %e s, user %U s, system %S s' $(PY) -m enatune lut --check
	/usr/bin/time -o build/times/pelgrom_check.txt -f 'wall %e s, user %U s, system %S s' $(PY) -m enatune pelgrom --check-only

# the OTA's and the BBPD's equations against their testbenches at three gm/ID profiles and on 20
# Latin-hypercube sizes
equations: setup
	mkdir -p build/times
	/usr/bin/time -o build/times/verify_ota.txt -f 'wall %e s, user %U s, system %S s' $(PY) -m enatune verify ota
	/usr/bin/time -o build/times/verify_bbpd.txt -f 'wall %e s, user %U s, system %S s' $(PY) -m enatune verify bbpd

# the same on 1,000 sizes, with the box plot of the normalised residuals
study-ota: setup
	$(PY) -m enatune verify ota --sizes 1000 --generalisation runs/generalisation_ota.csv --plot doc/generalisation_ota.png

# the BBPD's on 1,000 sizes, outside CI
study-bbpd: setup
	$(PY) -m enatune verify bbpd --sizes 1000 --generalisation runs/generalisation_bbpd.csv

# flip, clock-to-output and regeneration of each front-end form at the profiles and seven corners
study-timing: setup
	$(PY) studies/timing/corners.py --workers 2 > runs/timing_corners.csv

# energy against worst-corner clock-to-output of each front-end form on drawn candidates, with
# three points of each front on the testbenches, outside CI
study-front: setup
	$(PY) studies/front/front.py --energy needed

# the Pelgrom fit, which rewrites data/pelgrom.toml, and both checks
characterise: setup
	$(PY) -m enatune lut --check
	$(PY) -m enatune pelgrom --check

# the mirrored gate nets of the extracted block, against a bound from the flip's sensitivity
gatenet: setup layout
	signoff extract signoff/bbpd.toml bbpd
	$(PY) -m enatune gatenet build/extracted/bbpd.spice

signoff-bbpd: layout
	mkdir -p build/times
	/usr/bin/time -o build/times/signoff_bbpd.txt -f 'wall %e s, user %U s, system %S s' signoff run signoff/bbpd.toml

clean:
	rm -rf build

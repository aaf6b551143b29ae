PYTHON ?= python3
CORNERS ?=
CELLS ?=
SETS ?=
# RELEASE=1 takes every corner of conditions/corners.txt, those marked release included
RELEASE ?=
SELECT = $(if $(CORNERS),--corners "$(CORNERS)") $(if $(RELEASE),--release) $(if $(CELLS),--cells "$(CELLS)") $(if $(SETS),--sets "$(SETS)")
UFLEAK = $(PYTHON) -m ufleak

.PHONY: all cells leakage validate fit timing grids verilog vt lib check paths map signoff signoff-hot test release clean

all: lib

cells:
	$(UFLEAK) cells $(SELECT)

leakage: cells
	$(UFLEAK) leakage $(SELECT)

validate: leakage
	$(UFLEAK) validate $(SELECT)

fit: leakage
	$(UFLEAK) fit $(SELECT)

timing: cells
	$(UFLEAK) timing $(SELECT)

# Development step: refines the kit grids and rewrites cells/grids/, which is committed.
grids: cells
	$(UFLEAK) refine $(SELECT)

lib: fit validate timing vt
	$(UFLEAK) lib $(SELECT)

# Rewrites verilog/, which is committed: the specify delays come from the tt library.
verilog:
	$(UFLEAK) verilog $(if $(CELLS),--cells "$(CELLS)")

# The project's own checks, the timed paths and the mapping included
check: lib
	$(UFLEAK) check $(SELECT)

CHECKED = $(if $(CORNERS),--corners "$(CORNERS)") $(if $(RELEASE),--release) $(if $(SETS),--sets "$(SETS)")

paths: lib
	$(UFLEAK) paths $(CHECKED)

map: lib
	$(UFLEAK) map $(CHECKED)

# Every process section of PROCESSES in ufleak/vt.py, whatever CORNERS and CELLS say
vt: cells
	$(UFLEAK) vt

signoff:
	signoff run signoff/ufleak.toml

signoff-hot:
	signoff run signoff/ufleak_hot.toml

test:
	$(PYTHON) -m pytest -q

# A release first refuses a corner without committed grids, then builds and checks every listed
# corner, signs off and collects build/release/. The collection reads the own checks' report and
# signoff's and decides whether the release is cut, so neither exit status stops make here.
release:
	$(UFLEAK) release --plan
	rm -f build/reports/checks.md
	-$(MAKE) check RELEASE=1 CORNERS= CELLS= SETS=
	-signoff run signoff/ufleak_release.toml --release
	$(UFLEAK) release

clean:
	rm -rf build

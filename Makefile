PYTHON ?= python3
CORNERS ?=
CELLS ?=
SETS ?=
SELECT = $(if $(CORNERS),--corners "$(CORNERS)") $(if $(CELLS),--cells "$(CELLS)") $(if $(SETS),--sets "$(SETS)")
UFLEAK = $(PYTHON) -m ufleak

RELEASE_CORNERS = tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_100C_1v80 ss_n40C_1v60 ff_100C_1v95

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

CHECKED = $(if $(CORNERS),--corners "$(CORNERS)") $(if $(SETS),--sets "$(SETS)")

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

# A release builds and checks every release corner, then signs off.
release:
	$(MAKE) check CORNERS="$(RELEASE_CORNERS)" CELLS=
	signoff run signoff/ufleak_release.toml --release

clean:
	rm -rf build

# daesense build and run targets
PYTHON ?= python3
RANGE ?=
R ?=
CORNER ?= tt
TEMP ?=
CELL ?= 0

OSDI := build/models/memristor.osdi

.PHONY: all build models sim scan mismatch crossings test layout extract layout-png pex sweep signoff clean

all: build

build: models logic-cosim logic-routed

models: $(OSDI)

$(OSDI): models/memristor.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

include rtl/logic.mk

sim: build
	@$(PYTHON) -m daesense.cli sim --range "$(RANGE)" --r "$(R)" --corner "$(CORNER)" --temp "$(TEMP)" --cell "$(CELL)"

scan: build
	@$(PYTHON) -m daesense.cli scan --range "$(RANGE)" --r "$(R)" --corner "$(CORNER)" --temp "$(TEMP)"

mismatch: build
	@$(PYTHON) -m daesense.cli mismatch --range "$(RANGE)"

crossings: build
	$(PYTHON) scripts/crossings.py

test: build extract
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := ota clamp column mirror integrator comparator reference bias drivers
LAYOUT := $(DRAWN:%=build/layout/daesense_%.gds) build/layout/daesense_core.gds build/layout/daesense_core.lef
EXTRACTED := $(DRAWN:%=build/extracted/daesense_%.spice) build/extracted/daesense_core.spice

layout: $(LAYOUT)

$(LAYOUT) &: layout/*.tcl
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/daesense_core.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@for file in $(LAYOUT); do \
	  test -f $$file || { cat build/layout.log; echo "make layout: $$file was not written" >&2; exit 1; }; \
	done

extract: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUT) $(DRAWN:%=spice/daesense_%.sp)
	signoff extract signoff/daesense_core.toml

layout-png: layout
	klayout -zz -r scripts/layout_png.py

pex: build layout
	@$(PYTHON) -m daesense.cli pex

sweep: build
	$(PYTHON) scripts/sweep.py

clean:
	rm -rf build

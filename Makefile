PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.yaml)))
GDS := $(foreach cell,$(CELLS),build/cells/$(cell)/$(cell).gds)
SOURCES := $(filter-out genmatch/area.py,$(wildcard genmatch/*.py))
DESIGN := designs/discriminator
DESIGN_CELLS := $(basename $(notdir $(wildcard $(DESIGN)/cells/*.yaml)))
DESIGN_GDS := $(foreach cell,$(DESIGN_CELLS),build/$(DESIGN)/cells/$(cell)/$(cell).gds)
FIRST_GDS := $(filter-out build/$(DESIGN)/cells/next_%,$(DESIGN_GDS))
BLOCK := $(if $(wildcard $(DESIGN)/discriminator.yaml),build/$(DESIGN)/discriminator.gds)
NEXT_BLOCK := $(if $(wildcard $(DESIGN)/discriminator_next.yaml),build/$(DESIGN)/discriminator_next.spice)

.PHONY: all area cells check test unbound views clean

all:
	@start=$$(date +%s); $(MAKE) --no-print-directory cells && \
	echo "make: built $(words $(CELLS) $(DESIGN_CELLS)) cells in $$(( $$(date +%s) - start )) s"

cells: $(GDS) $(DESIGN_GDS) $(BLOCK) $(NEXT_BLOCK)

define cell_rule
build/cells/$(1)/$(1).gds: cells/$(1).yaml $(SOURCES)
	$(PYTHON) -m genmatch build $$< build/cells/$(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

# DISCRIMINATOR: ITS CELLS, THE BLOCK NETLIST AND LAYOUT, AND THE SECOND BLOCK'S NETLIST
define design_cell_rule
build/$(DESIGN)/cells/$(1)/$(1).gds: $(DESIGN)/cells/$(1).yaml $(SOURCES)
	$(PYTHON) -m genmatch build $$< build/$(DESIGN)/cells/$(1)
endef
$(foreach cell,$(DESIGN_CELLS),$(eval $(call design_cell_rule,$(cell))))

build/$(DESIGN)/discriminator.gds: $(DESIGN)/discriminator.yaml $(FIRST_GDS) $(SOURCES)
	$(PYTHON) -m genmatch block --layout $< build/$(DESIGN)

build/$(DESIGN)/discriminator.spice build/$(DESIGN)/discriminator.lef: build/$(DESIGN)/discriminator.gds ;

# not drawn yet
build/$(DESIGN)/discriminator_next.spice: $(DESIGN)/discriminator_next.yaml $(DESIGN_GDS) $(SOURCES)
	$(PYTHON) -m genmatch block $< build/$(DESIGN)

area: build/$(DESIGN)/area.md

build/$(DESIGN)/area.md: build/$(DESIGN)/discriminator.gds genmatch/area.py
	$(PYTHON) -m genmatch.area build/$(DESIGN) --out $@

# COMMITTED VIEWS
views: cells
	@for cell in $(CELLS); do \
	  cp build/cells/$$cell/$$cell.spice build/cells/$$cell/$$cell.lef views/; done

# each cell leaves out the checks its request gives nothing to judge, and says so
check: cells
	@for cell in $(CELLS); do echo "$$cell:"; $(PYTHON) -m genmatch check build/cells/$$cell --applicable || exit 1; done
	@for cell in $(DESIGN_CELLS); do echo "$$cell:"; \
	  $(PYTHON) -m genmatch check build/$(DESIGN)/cells/$$cell --applicable || exit 1; done
	@echo "discriminator block:"; $(PYTHON) -m genmatch check-block $(DESIGN)/discriminator.yaml build/$(DESIGN)

# each step prints its time, so that CI shows where its budget goes
TIMED = t=$$(date +%s); $(1); status=$$?; echo "make: $(2) took $$(( $$(date +%s) - t )) s"; exit $$status

test: cells
	@$(call TIMED,$(PYTHON) -m pytest -q tests,pytest)
	@$(call TIMED,$(MAKE) --no-print-directory check,own checks)
	@$(call TIMED,signoff run signoff/primitives.toml,primitives sign-off)
	@$(call TIMED,$(MAKE) --no-print-directory area && cat build/$(DESIGN)/area.md,area table)
	@$(call TIMED,signoff run signoff/discriminator.toml,discriminator sign-off)
	@$(call TIMED,$(MAKE) --no-print-directory unbound,unbound figures)

# FIGURES WITH NO LOCKED ROW, PRINTED ON THE EXTRACTED NETLIST
unbound:
	@for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/primitives.toml mirror_1to8 --corner $$corner | grep "^mirror_1to8 $$corner:" || exit 1; done

clean:
	rm -rf build spec

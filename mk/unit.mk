# Unit budget

UNIT_CORNERS ?= tt ss_cold ss_hot ff_cold
UNIT_BIAS ?= replica
UNIT_DRAWS ?=
UNIT_OUT := build/unit_budget

.PHONY: unit-budget

# Budget and cmfb loop of ip/ota_unit.spice on ip/bias_gen.spice
# With UNIT_DRAWS set, the mismatch draws of g run instead, at CORNER on the ideal bias.
ifeq ($(strip $(UNIT_DRAWS)),)
unit-budget:
	python3 scripts/unit/budget.py --bias $(UNIT_BIAS) --corner $(UNIT_CORNERS) --out $(UNIT_OUT)
	python3 scripts/unit/cmfb.py --corner $(UNIT_CORNERS) --out $(UNIT_OUT)/cmfb
else
unit-budget:
	python3 scripts/unit/budget.py --mismatch $(UNIT_DRAWS) --corner $(CORNER) --out $(UNIT_OUT)
endif


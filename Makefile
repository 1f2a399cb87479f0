# molar-leapfrog

CONFIG := signoff/leapfrog.toml
CORNER ?= tt

.PHONY: all system test pytest signoff clean

all: cosim

include mk/logic.mk

# Whole circuit at one corner
system: cosim
	signoff sim $(CONFIG) system --corner $(CORNER)

# Everything CI runs
test: cosim
	python3 -m pytest -q tests
	bash scripts/signoff_all.sh

clean:
	rm -rf build

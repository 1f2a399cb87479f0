# molar-leapfrog

CONFIG := signoff/leapfrog.toml
CORNER ?= tt

.PHONY: all system plots test clean

all: cosim

include mk/logic.mk
include mk/unit.mk

# Whole circuit at one corner
system: cosim
	signoff sim $(CONFIG) system --corner $(CORNER)

# Plots of the calibration and the response at tt, for doc/
plots: cosim
	signoff sim $(CONFIG) system --corner tt --out build/plots
	python3 -m leapfrog.plots calibration build/plots/spec/system/tt/calibration.txt doc/calibration_tt.png --replica vrep
	python3 -m leapfrog.plots response build/plots/spec/system/tt/response.txt doc/response_tt.png

# Everything CI runs
test: cosim
	python3 -m pytest -q tests
	bash scripts/signoff_all.sh

clean:
	rm -rf build

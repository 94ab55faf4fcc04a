SHELL := bash
BUILD := build
JOBS ?= $(shell nproc)

.PHONY: all model cosim test loop check signoff pending plots clean

all: model cosim

model:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j $(JOBS)

include rtl/rtl.mk

test: model rtl-tests
	ctest --test-dir $(BUILD)/model --output-on-failure

loop: all
	signoff sim signoff/magvane.toml loop --corner tt

signoff: all
	signoff run signoff/magvane.toml

pending:
	@cat signoff/pending

plots: all
	bash doc/plots/make_plots.sh

check:
	bash tests/check.sh

clean:
	rm -rf $(BUILD)

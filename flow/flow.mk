PYTHON ?= python3

.PHONY: flow

# the sequencer through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	$(PYTHON) -m sram16x16.flow --out build/flow

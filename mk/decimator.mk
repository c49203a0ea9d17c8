# Decimator bench and flow

.PHONY: decimator flow

# sinc3 against the direct convolution, and the reset test
decimator: netlist
	signoff sim signoff/jolcif.toml decimator --out $(BUILD)/decimator

# stock OpenROAD flow, routed and timed at the slow and fast corners
flow: netlist
	signoff sim signoff/jolcif.toml flow --out $(BUILD)/flow

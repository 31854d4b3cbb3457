# The sinc3 decimator (rtl/decimator.sv): its bench, reset test, flow and logic power,
# run by hand (signoff runs the same scripts as the benches decimator_tb,
# decimator_reset and decimator_flow).
.PHONY: decimator-tb decimator-reset decimator-flow decimator-power

# self-checking bench around model/ppg_channel_model.sv (Icarus): failures = N
decimator-tb:
	tb/run_decimator_tb.sh

# reset test (Icarus): unknowns = N
decimator-reset:
	tb/run_decimator_reset.sh

# stock ORFS flow, slow and fast corners, 2 threads, in build/decimator_flow (a few minutes)
decimator-flow:
	flow/run_flow.sh

# logic power at typical on a bitstream: make decimator-power BITS=file (one 0/1 a line)
decimator-power:
	@test -n "$(BITS)" || { echo "usage: make decimator-power BITS=file" >&2; exit 1; }
	flow/logic_power.sh $(BITS)


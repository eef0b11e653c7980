# The logic through the OpenROAD flow, in build/flow

.PHONY: flow

flow:
	sh flow/run.sh

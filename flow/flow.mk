# controller through the stock flow, timed at the slow and fast corners; work in build/flow
.PHONY: flow test-flow

flow:
	flow/run.sh

# the figures' extraction from the timing logs
test-flow:
	tests/flow/run_tests.sh

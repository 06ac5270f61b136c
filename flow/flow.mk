.PHONY: flow

# The bench removes and reruns build/flow each time, so the target is always remade.
flow:
	python3 benches/flow.py

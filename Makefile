CONFIG := signoff/jinrel.toml

.PHONY: loop test signoff osc

# locked loop at the typical corner
loop:
	signoff sim $(CONFIG) loop --corner tt

osc:
	signoff sim $(CONFIG) osc --corner tt

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# shaft-trip: make sim (the whole chain at typical), make test (what CI runs)
SHELL := /bin/bash
CONFIG := signoff/shaft_trip.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff sizing pending clean

# The main job: the whole chain, transistors, at the typical corner; prints the trip points.
sim:
	signoff sim $(CONFIG) trip --corner typical --samples 0 --at temp=27

# The tests: the project's own measurement code, then the sign-off run, whole.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending
	@set -o pipefail; signoff run $(CONFIG) | tee build/signoff-run.log; \
	  verdict=$$(tail -n 1 build/signoff-run.log); \
	  case "$$verdict" in "SIGNOFF FAIL"*|"SIGNOFF ERROR"*|"") exit 1;; esac

# gm/ID tables of the kit's 1.8 V devices (build/sizing/), the source of the device sizes.
sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build

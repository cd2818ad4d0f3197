# Drift cases: cold start at 25 C, relock at the ends of temperature and supply, tt, ss and ff (model bench)
PYTHON ?= python3

.PHONY: drift

# nine model bench runs one after the other, about 40 cpu minutes
drift: all
	$(PYTHON) benches/drift_relock.py --out build/drift --table doc/drift.md

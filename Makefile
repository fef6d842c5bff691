# goodwake-lna

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup check test signoff sizing plots clean

# Install the Python packages
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Run the tests, then sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -v tests

# Run sign-off on every configuration
signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

# Print the sizing tables at the three corners
sizing:
	$(PYTHON) -m goodwake.sizing

clean:
	rm -rf build

# Draw the datasheet plots from the last sign-off runs
plots:
	$(PYTHON) -m goodwake.plots

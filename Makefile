# ------------------------------------------------------------------------------
# Makefile   Tables, simulations, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sizing budget sim plots test check clean

all: sizing budget

# generated tables, committed beside their generators
tables:
	$(PYTHON) -m crosh.sizing.gmid
	$(PYTHON) -m crosh.sizing.switch_table

# operating points expected from the tables
sizing:
	$(PYTHON) -m crosh.sizing.core
	$(PYTHON) -m crosh.sizing.bootsw

budget:
	$(PYTHON) -m crosh.budget --corner tt
	$(PYTHON) -m crosh.budget --corner ss_hot

sim:
	$(SIGNOFF) sim signoff/crosh.toml sine --corner tt

# spectrum plot of the last sign-off run at tt
plots:
	$(PYTHON) -m crosh.plots build/signoff/crosh/spec/sine/tt/held.txt doc/sine_spectrum_tt.png --title "tt, schematic"

test:
	$(PYTHON) -m pytest -q tests

# sign-off fails the target on SIGNOFF FAIL or ERROR
check: test sizing budget
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config; status=$$?; \
		$(PYTHON) -m crosh.runtimes build/signoff/$$(basename $$config .toml) || exit 1; \
		[ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build

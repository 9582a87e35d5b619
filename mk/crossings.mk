# CORNER CROSSINGS
# The shortest bench of every block at the four crossings of the specification's ranges,
# about 45 CPU minutes a crossing, so it runs outside CI. The runs use a clean clone, so the
# figures belong to the committed tree and not to edits in progress.
CROSSINGS_DIR := build/crossings
CROSSINGS_TREE := $(CROSSINGS_DIR)/tree

.PHONY: crossings crossings-report

# The clone's netlists are made with this tree's venv and requirements, as scripts/crossings.py
# runs the benches, so the clone makes no venv of its own.
crossings: $(VENV_STAMP)
	rm -rf $(CROSSINGS_TREE)
	git clone -q . $(CROSSINGS_TREE)
	$(MAKE) -C $(CROSSINGS_TREE) netlists VENV=$(abspath $(VENV)) \
	  REQUIREMENTS=$(abspath $(REQUIREMENTS))
	$(PYTHON) scripts/crossings.py --tree $(CROSSINGS_TREE) --folder $(CROSSINGS_DIR)

crossings-report: $(VENV_STAMP)
	$(PYTHON) scripts/crossings.py --report-only --tree $(CROSSINGS_TREE) --folder $(CROSSINGS_DIR)

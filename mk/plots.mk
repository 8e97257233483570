# ============================================================================
# plots.mk : datasheet plots from signoff sim runs
# ============================================================================

.PHONY: plots

# ----------------------------------------------------------------------------
# access, wake, butterfly and retention curves
# ----------------------------------------------------------------------------

plots: netlists layout
	python3 -m pip install -q matplotlib numpy
	$(PYTHON) -m resumeram.plots

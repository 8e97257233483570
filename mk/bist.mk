# ============================================================================
# bist.mk : March C- controller bench and OpenROAD flow
# ============================================================================

.PHONY: bist flow

bist:
	$(PYTHON) -m resumeram.bist_rtl

flow:
	flow/run.sh

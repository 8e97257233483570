# ============================================================================
# model.mk : error model, production trim and model sweeps
# ============================================================================

MODEL_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt)
TRIM_CORNER  := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
TRIM_AT      := $(if $(VDD),--vdd $(VDD)) $(if $(T),--temp $(T))

.PHONY: model trim trim-all sweeps python-model

python-model:
	@$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib

# ----------------------------------------------------------------------------
# model against the extracted transistors
# ----------------------------------------------------------------------------

model: netlists layout python-model
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/model | tee build/model.log
	$(PYTHON) -m resumeram.model_bench --corner $(MODEL_CORNER) \
	  --report build/model/spec/model/$(MODEL_CORNER)/command.log doc/model_agreement.inc

# ----------------------------------------------------------------------------
# production trim: model search, transistor confirmation, trim/codes.sp
# ----------------------------------------------------------------------------

trim: netlists layout python-model
	$(PYTHON) -m resumeram.trim --corner $(TRIM_CORNER) $(TRIM_AT)

trim-all: netlists layout python-model
	$(PYTHON) -m resumeram.trim --corner tt,ss,ff,sf,fs -j $(JOBS)

# ----------------------------------------------------------------------------
# Vmin and failure-rate records
# ----------------------------------------------------------------------------

sweeps: netlists layout python-model
	$(PYTHON) -m resumeram.sweeps -j $(JOBS)

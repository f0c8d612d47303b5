# ============================================================================
# datasheet.mk    results table and plots of the datasheet
# ============================================================================

DATASHEET_WORK   ?= build/datasheet
MODEL_PARAMETERS := doc/model_typ_parameters.txt
SPECTRUM_PNG     := doc/model_spectrum_typ.png
CORNERS_PNG      := doc/gain_settling_corners.png
LEGATO_VALUES    := build/signoff/legato/spec/values.csv

# RUN names the sign-off run that made the values, for example
# make datasheet-plots RUN="CI run of commit abc1234 on 2026-12-21"
RUN ?=

.PHONY: datasheet-plots datasheet-results

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# The corner plot reads the values of a whole signoff run on legato.toml, so
# it fails here until that run has been made on this machine.
datasheet-plots:
	python3 doc/plots.py spectrum --parameters $(MODEL_PARAMETERS) \
		--work $(DATASHEET_WORK)/spectrum --out $(SPECTRUM_PNG)
	@test -f $(LEGATO_VALUES) || { echo "datasheet-plots: $(LEGATO_VALUES) is missing," \
		"so $(CORNERS_PNG) cannot be made; run signoff run signoff/legato.toml first" >&2; exit 1; }
	python3 doc/plots.py corners --values $(LEGATO_VALUES) --run "$(RUN)" --out $(CORNERS_PNG)

# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------
datasheet-results:
	python3 doc/make_results.py --run "$(RUN)"

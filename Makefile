CONFIG ?= signoff/timephase.toml
BENCH ?= ac
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
BLOCKS := allpass_core ptat_source gain_cell bias_dac
GDS_DIR := build/gds
MACRO_GDS := $(GDS_DIR)/timephase.gds
MACRO_LEF := build/lef/timephase.lef
GDS := $(BLOCKS:%=$(GDS_DIR)/%.gds) $(MACRO_GDS)
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DATASHEET := benches/datasheet.toml
PLOTS := build/plots
ALL_CORNERS := tt,slow_cold,fast_hot
TEMPERATURES := 0,15,27,45,65,85
AMPLITUDES := 0.05u,0.1u,0.2u,0.5u,1u
MODEL_TT := build/model_tt
MODEL_PARAMETERS := $(MODEL_TT)/spec/model/tt/timephase.par
MODEL_SOURCE := signoff sim $(CONFIG) model --corner tt --samples 0

CROSSINGS := benches/blocks/crossings.toml
CROSSING_BENCHES := ptat dac gain core_ac ripple tuning startup
MACRO_CROSSINGS := benches/blocks/macro_crossings.toml
CROSSING_CORNERS := ss_1v14_0c ss_1v26_0c ff_1v14_85c ss_1v14_85c ss_bcs_1v14_0c ss_bcs_1v14_85c ff_wcs_1v26_0c ff_wcs_1v26_85c \
	ss_bcs_wcs_1v14_0c ff_wcs_bcs_1v26_85c

.PHONY: all sim unit layout plot rules signoff test crossings plots model-params model-thd model-settle clean

all: layout
	signoff sim $(DATASHEET) ac --corner tt --samples 0

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# magic returns 0 even when the script stops early, so each GDS is removed first and checked after
layout:
	@mkdir -p $(GDS_DIR)
	@for block in $(BLOCKS); do \
		gds=$(GDS_DIR)/$$block.gds; rm -f $$gds; \
		echo "magic layout/$$block.tcl"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > $(GDS_DIR)/$$block.log 2>&1; \
		test -s $$gds || { tail -n 20 $(GDS_DIR)/$$block.log; echo "layout: $$gds was not written"; exit 1; }; \
		if [ $$block = ptat_source ]; then $(KLAYOUT_PYTHON) layout/extblock.py $$gds || exit 1; fi; \
	done
	@rm -f $(MACRO_GDS) $(MACRO_LEF)
	@echo "magic layout/timephase.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/timephase.tcl < /dev/null > $(MACRO_GDS:.gds=.log) 2>&1
	@test -s $(MACRO_GDS) -a -s $(MACRO_LEF) || { tail -n 20 $(MACRO_GDS:.gds=.log); echo "layout: the macro's GDS or LEF was not written"; exit 1; }

plot: layout
	$(KLAYOUT) -zz -rd gds=$(GDS_DIR)/allpass_core.gds -rd png=doc/allpass_core_layout.png -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(MACRO_GDS) -rd png=doc/timephase_layout.png -r layout/plot.py

rules:
	@status=0; for gds in $(GDS); do \
		echo "$$gds"; $(KLAYOUT_PYTHON) layout/rules.py $$gds || status=1; \
	done; exit $$status

signoff:
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

test:
	@echo "signoff/pending:"; cat signoff/pending; echo
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory layout
	$(MAKE) --no-print-directory signoff

crossings: layout
	@mkdir -p build/crossings; status=0; for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
			head -n -1 build/crossings/$$bench.$$corner.log; \
		done; \
	done; \
	for corner in $(CROSSING_CORNERS); do \
		signoff sim $(MACRO_CROSSINGS) macro_tuning --corner $$corner > build/crossings/macro_tuning.$$corner.log 2>&1 || status=1; \
		head -n -1 build/crossings/macro_tuning.$$corner.log; \
	done; exit $$status

# the curves of doc/datasheet.md, outside CI
plots: layout
	signoff sim $(DATASHEET) ac thd --corner $(ALL_CORNERS) --samples 0 --out $(PLOTS)/corners
	signoff sim $(DATASHEET) tuning --corner $(ALL_CORNERS) --samples 0 --out $(PLOTS)/ranges
	signoff sim $(DATASHEET) ac --corner tt --samples 0 --at temp=$(TEMPERATURES) --out $(PLOTS)/temperature
	signoff sim $(DATASHEET) fixed_bias --corner tt --at temp=$(TEMPERATURES) --out $(PLOTS)/fixed_bias
	signoff sim $(DATASHEET) thd_amplitude --corner tt --at amplitude=$(AMPLITUDES) --out $(PLOTS)/thd_amplitude
	signoff sim $(DATASHEET) ac tran --corner tt --samples 30 --out $(PLOTS)/mismatch
	$(PYTHON) doc/plots/plot.py --runs $(PLOTS) --out doc

# a failed parameter run leaves no parameter file, and the record then states the failure
model-params: layout
	@rm -rf $(MODEL_TT)
	-signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_TT) > $(MODEL_TT).log 2>&1; tail -n 3 $(MODEL_TT).log

model-thd: model-params
	$(PYTHON) -m model thd --parameters $(MODEL_PARAMETERS) --output doc/records/model_thd.md \
		--target 'make model-thd' --source '$(MODEL_SOURCE)'

model-settle: model-params
	$(PYTHON) -m model settle --parameters $(MODEL_PARAMETERS) --output doc/records/model_settle.md \
		--target 'make model-settle' --source '$(MODEL_SOURCE)'

clean:
	rm -rf build

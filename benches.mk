# Bench runs outside CI

SIGNOFF_JOBS ?= 3

.PHONY: op-table crossings offset-mc model-report pvt sizing sizing-search

# Operating-point table of the signal path at every corner, on the schematic
op-table: all
	@echo "op-table: op_table bench at every corner of signoff/follower_schematic.toml"
	@$(SIGNOFF) sim signoff/follower_schematic.toml op_table -j $(SIGNOFF_JOBS) --out $(BUILD)/op_table < /dev/null
	@$(PYTHON) -m doc.op_table --runs $(BUILD)/op_table/spec/op_table --target doc/operating_points.rst

# Every bench of both configurations once at three crossing corners
crossings: all
	@$(PYTHON) -m tools.crossings -j $(SIGNOFF_JOBS) --signoff $(SIGNOFF)

# Loop bench over the PVT grid on the schematic and the extracted core
PVT_JOBS ?= 6
pvt: all
	@$(PYTHON) -m tools.pvt -j $(PVT_JOBS) --signoff $(SIGNOFF)

# Offset over 200 fixed-seed mismatch samples at tt
offset-mc: all
	@$(PYTHON) -m tools.offset_mc --samples 200 -j $(SIGNOFF_JOBS) --signoff $(SIGNOFF)

# Error budget of the model at every corner, kept in runs/
model-report: all
	@mkdir -p runs
	@echo "model-report: model bench at every corner of signoff/follower.toml"
	@$(SIGNOFF) sim signoff/follower.toml model -j $(SIGNOFF_JOBS) --out $(BUILD)/model_report < /dev/null
	@{ echo "# make model-report: error budget of the model bench, extracted core"; \
	  $(PYTHON) -m model.report $(BUILD)/model_report/spec/model; } > runs/model_budget.txt.new
	@mv runs/model_budget.txt.new runs/model_budget.txt
	@cat runs/model_budget.txt

# Sizing points of tools/sizing.toml, a record line each in runs/sizing.txt.
# POINTS names points or sweeps, and every point of the table runs without it.
# SIZING_FLAGS=--every-row adds the benches of every row, --grid the loop at
# every point of the PVT grid, --mismatch-samples N the loop's mismatch
# samples at fs_hot and --offset-samples N the offset bench's at tt.
SIZING_JOBS ?= 6
SIZING_POINTS ?= 1
SIZING_FLAGS ?=
sizing: $(NETLISTS)
	@$(PYTHON) -m tools.sizing $(POINTS) -j $(SIZING_JOBS) -p $(SIZING_POINTS) $(SIZING_FLAGS) --signoff $(SIGNOFF)

# Local search of tools/sizing_search.toml from one of its points, every
# point it runs recorded in runs/sizing.txt. SEARCH names the search.
SEARCH ?= hot
sizing-search: $(NETLISTS)
	@$(PYTHON) -m tools.sizing_search $(SEARCH) -j 2 -p 3 --signoff $(SIGNOFF)

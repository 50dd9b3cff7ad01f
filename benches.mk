# Bench runs outside CI

SIGNOFF_JOBS ?= 3

.PHONY: op-table crossings offset-mc

# Operating-point table of the signal path at every corner, on the schematic
op-table: all
	@echo "op-table: op_table bench at every corner of signoff/follower_schematic.toml"
	@$(SIGNOFF) sim signoff/follower_schematic.toml op_table -j $(SIGNOFF_JOBS) --out $(BUILD)/op_table < /dev/null
	@$(PYTHON) -m doc.op_table --runs $(BUILD)/op_table/spec/op_table --target doc/operating_points.rst

# Every bench of both configurations once at three crossing corners
crossings: all
	@$(PYTHON) -m tools.crossings -j $(SIGNOFF_JOBS) --signoff $(SIGNOFF)

# Offset over 200 fixed-seed mismatch samples at tt
offset-mc: all
	@$(PYTHON) -m tools.offset_mc --samples 200 -j $(SIGNOFF_JOBS) --signoff $(SIGNOFF)

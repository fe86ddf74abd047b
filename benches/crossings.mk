# cesint crossings

CROSSINGS := ss_hot,ff_cold_low_supply,ff_hot_low_supply,tt_high_passives,tt_low_passives,sf_cold_low_supply,sf_hot_low_supply,fs_cold_low_supply,fs_hot_low_supply,sf_hot_high_supply
CROSSING_BENCHES := follower linearity core_offset comparator history trim core_trim sp_ron a_vsp powerdown switch_order whole
CROSSINGS_OUT := $(BUILD)/crossings
CROSSINGS_JOBS ?= 3
CROSSINGS_SIM := signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
  --samples 0 -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)

.PHONY: crossings

# each block's shortest bench and the whole bench once at each crossing, outside CI
# The table is written whatever the runs gave; the target then fails if
# signoff sim did.
crossings: netlists logic layout
	@mkdir -p $(BUILD)
	@echo "$(CROSSINGS_SIM)"
	@{ $(CROSSINGS_SIM); echo $$? >$(BUILD)/crossings.status; } 2>&1 | tee $(BUILD)/crossings.log
	@python3 scripts/crossings.py $(BUILD)/crossings.log --config benches/crossings.toml \
	  --corners $(CROSSINGS) --benches "$(CROSSING_BENCHES)" --runs $(CROSSINGS_OUT)/spec \
	  --command "$(CROSSINGS_SIM)" -o $(BUILD)/crossings.md
	@echo "table: $(BUILD)/crossings.md"
	@test "$$(cat $(BUILD)/crossings.status)" = 0 || { echo "signoff sim failed at a crossing (see the table)"; exit 1; }

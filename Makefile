# Ilotra build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := lpf_core vi_input ptat_bias bias_sources out_mirror
NETLISTS := $(CELLS:%=build/%.spice)

BENCHES := ac sine noise ripple idle startup ptat_loop loops budget

.DELETE_ON_ERROR:
.PHONY: all netlists layout rules picture typical crossings robustness supply-events plots plots-transistor results spread test signoff unit flow clean

all: netlists layout build/lpf_core.extracted.spice build/start_nodes.spice

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit
# xschem exits 1 with no netlist where HOME has no .xschem, and where many runs start together
# unless undo is kept in memory, so make the folder and pass undo_type.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; cat build/$*.xschem.log; rm -f $@; exit 1; }

layout: build/lpf_core.gds

# Draw the core
# Magic waits at its prompt after an error in the script, so give it no input.
build/lpf_core.gds: layout/lpf_core.tcl
	@mkdir -p build
	@echo "drawing lpf_core"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/lpf_core.magic.log 2>&1
	@test -s $@ || { echo "no layout in $@"; tail -20 build/lpf_core.magic.log; exit 1; }

# Extract the drawn core for the whole filter
# The dummy npn13G2 around the arrays have every terminal on vssa, so their inner nodes carry no DC
# conductance and ngspice's operating point fails in most mismatch samples. They carry no current,
# so the project's own extraction is Magic's without them; LVS drops them as shorted too.
# Magic writes npn13G2 without selft, which leaves the kit's self-heating node on. At about 1 uW a
# device heats by millikelvin, but that node went NaN in 3 of 16 fast_hot seeds, so set selft=0 as
# the schematic does.
build/lpf_core.extracted.spice: build/lpf_core.gds build/lpf_core.spice signoff/lpf_core.toml
	@echo "extracting lpf_core"
	@signoff extract signoff/lpf_core.toml lpf_core > build/lpf_core.extract.log 2>&1 || { cat build/lpf_core.extract.log; exit 1; }
	@{ echo "* lpf_core extracted by Magic through signoff extract; make removed the shorted dummy npn13G2 and set selft=0"; \
	  awk 'tolower($$6) == "npn13g2" && $$2 == $$3 && $$3 == $$4 && $$4 == $$5 { next } \
	       tolower($$6) == "npn13g2" { print $$0 " selft=0"; next } { print }' build/extracted/lpf_core.spice; } > $@
	@test $$(grep -ci '^x.* npn13g2 ' $@) -eq $$(grep -ci '^x.* npn13g2 ' build/lpf_core.spice) || { echo "npn13G2 count of $@ differs from the schematic"; exit 1; }

# Measure the latch-up and wide-metal spacing rules on the core
rules: build/lpf_core.gds
	$(PYTHON_EXE) scripts/check_rules.py $<

# Draw the picture of the core in doc/
picture: build/lpf_core.gds
	klayout -zz -rd GDS=$< -rd PNG=doc/lpf_core.png -r scripts/layout_png.py

# Draw the datasheet plots into doc/, outside CI
# Each plot runs its benches through signoff sim in build/plots, two simulations at a time.
# The noise and THD overlays need the noise budget's PSD and the THD record that the model's bench
# writes to build/plots/model_thd.txt (frequency in Hz, THD in dB), and fail without them.
# plots-transistor draws the transistor curves alone.
PLOTS := ac thd_modulation startup trim
plots-transistor: all
	@for plot in $(PLOTS); do python3 scripts/datasheet_plots.py $$plot || exit 1; done
	python3 scripts/datasheet_plots.py noise --spice-only
	python3 scripts/datasheet_plots.py thd_frequency --spice-only

plots: all build/plots/noise_budget_psd.txt build/plots/model_thd.txt
	@for plot in $(PLOTS); do python3 scripts/datasheet_plots.py $$plot || exit 1; done
	python3 scripts/datasheet_plots.py noise --budget build/plots/noise_budget_psd.txt
	python3 scripts/datasheet_plots.py thd_frequency --model build/plots/model_thd.txt

build/plots/noise_budget_psd.txt: model/noise_budget.py
	@mkdir -p build/plots
	python3 model/noise_budget.py psd --m 0 --output $@

build/plots/model_thd.txt: model/ilotra_lpf_model.sv scripts/model_thd.py scripts/model_thd.sv
	@mkdir -p build/plots
	python3 scripts/model_thd.py --output $@

# Write the results table from the last whole sign-off run
results:
	python3 scripts/results_table.py --values build/signoff/ilotra/spec/values.csv --output doc/results.rst

# Run every bench once at the typical corner
typical: all
	@for bench in $(BENCHES); do echo "== $$bench at tt"; signoff sim signoff/ilotra.toml $$bench --corner tt || exit 1; done

# Run the short benches once at the crossings of process, supply and temperature
CROSSINGS := ss_high_cold,ss_low_hot,ff_low_hot,ff_high_cold,slow_devices_fast_passives,fast_devices_slow_passives
crossings: all
	@mkdir -p build
	signoff sim crossings/crossings.toml ac idle startup loops --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings > build/crossings.log 2>&1; \
	status=$$?; cat build/crossings.log; exit $$status

# Check that every operating point converges, outside CI
# The ac bench over 16 seeds, the loops bench and the 24 client deck variants at each corner, then
# the crossings. Each signoff sim runs one simulation at a time, so make -j2 runs two. The summary
# fails on a run without an operating point, on a client variant that is not at the live one, and
# on an fo or Q outside its row.
# At fast_hot the step bench of robustness/transient.toml, which solves no operating point, also
# runs over the 16 seeds and at trim code 111. The summary prints its fo and Q beside the ac
# bench's, and fails where they differ by more than 1%.
ROBUSTNESS_CORNERS := tt slow_cold fast_hot
ROBUSTNESS_RUNS := $(ROBUSTNESS_CORNERS:%=build/robustness/ac_%.log) $(ROBUSTNESS_CORNERS:%=build/robustness/loops_%.log) \
	$(ROBUSTNESS_CORNERS:%=build/robustness/client_%.log)
ROBUSTNESS_STEP := build/robustness/step_fast_hot.log build/robustness/step_fast_hot_code_111.log
CLIENT_VARIANTS := --at supply_ohm=0,10 --at controlled_inputs=0,1 --at trim_ohm=0,1000 --at start_lines=0,1,2

robustness: all
	@rm -rf build/robustness
	@$(MAKE) --no-print-directory $(ROBUSTNESS_RUNS) $(ROBUSTNESS_STEP)
	-@$(MAKE) --no-print-directory crossings > /dev/null
	python3 scripts/robustness.py $(ROBUSTNESS_CORNERS:%=build/robustness/ac_%) $(ROBUSTNESS_CORNERS:%=build/robustness/loops_%) build/crossings \
	  --stand-in build/robustness/ac_fast_hot build/robustness/step_fast_hot build/robustness/step_fast_hot_code_111 \
	  --client $(ROBUSTNESS_CORNERS:%=build/robustness/client_%)

build/robustness/ac_%.log:
	@mkdir -p build/robustness
	@echo "ac over 16 seeds at $*"
	-@signoff sim signoff/ilotra.toml ac --corner $* --samples 16 -j 1 --out build/robustness/ac_$* > $@ 2>&1

build/robustness/loops_%.log:
	@mkdir -p build/robustness
	@echo "loops at $*"
	-@signoff sim signoff/ilotra.toml loops --corner $* -j 1 --out build/robustness/loops_$* > $@ 2>&1

build/robustness/step_fast_hot.log:
	@mkdir -p build/robustness
	@echo "step over 16 seeds at fast_hot"
	-@signoff sim robustness/transient.toml step --corner fast_hot --samples 16 -j 1 --out build/robustness/step_fast_hot > $@ 2>&1

build/robustness/step_fast_hot_code_111.log:
	@mkdir -p build/robustness
	@echo "step at fast_hot, trim code 111"
	-@signoff sim robustness/transient.toml step --corner fast_hot --samples 0 --at trim_code=7 -j 1 --out build/robustness/step_fast_hot_code_111 > $@ 2>&1

build/robustness/client_%.log:
	@mkdir -p build/robustness
	@echo "client deck variants at $*"
	-@signoff sim robustness/client.toml client_variants --corner $* --samples 0 -j 2 $(CLIENT_VARIANTS) --out build/robustness/client_$* > $@ 2>&1

# Hold every npn13G2 on the return from a supply dip and on a 1 ms supply ramp at fast_hot, outside CI
supply-events: all
	signoff sim robustness/transient.toml supply_events --corner fast_hot --samples 0 -j 1 --out build/supply_events

# Write the bench fixture's start-up ramp with the inner nets of the leaves
build/start_nodes.spice: $(NETLISTS) build/lpf_core.extracted.spice benches/start_nodes.py
	@python3 benches/start_nodes.py

# Split the output offset over 16 seeds at tt by device group, outside CI
# Each group keeps its mismatch and every other device gets mm_ok=0; the runs go through signoff sim
# in build/spread, two simulations at a time, and the table lands in build/spread/spread.rst.
spread: all
	python3 scripts/spread.py

# Place and route the trim register and time it at slow and fast
flow:
	python3 benches/flow.py

unit:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/ilotra.toml
	signoff run signoff/lpf_core.toml

test: all unit rules signoff
	@echo "pending rows:"
	@cat signoff/pending

clean:
	rm -rf build

# westandby-sram: build and check targets.
# `make` netlists every xschem leaf cell into build/netlist/ (the files signoff simulates).
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(patsubst design/%.sch,%,$(wildcard design/*.sch))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))
PYTHON ?= python3

# The head of a development configuration (make low, ret-data, step-check, ret-edge, crossings,
# model-records): the locked limits and the macro's library and [spice] lines, to which each
# target adds its own benches.
DEV_CONFIG_HEAD = echo 'include = "$(CURDIR)/signoff/westandby.limits.toml"'; sed -n '/^\[library\]/,/^options/p' signoff/westandby.toml

.PHONY: all netlists layout kitrules benches test tt signoff clean
all: netlists layout

# The main job: the whole macro at the typical corner (FAST, the march at 1.08 and 1.32 V).
tt: netlists layout
	signoff sim signoff/westandby.toml macro_fast --corner tt

# The whole-macro decks are generated: rewrite them after editing benches/gen_macro.py.
benches:
	$(PYTHON) benches/gen_macro.py

netlists: $(NETLISTS) build/netlist/column.spice build/netlist/column_loads.spice

# The column slice with its leaf cells in one file: the schematic that signoff/column.toml compares
# the drawn slice with (xschem comments out the .subckt lines of a top-level netlist).
COLUMN_LEAVES := cell8t precharge write_driver sense_amp
build/netlist/column.spice: design/column.spice $(patsubst %,build/netlist/%.spice,$(COLUMN_LEAVES))
	{ for c in $(COLUMN_LEAVES); do sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$$c.spice; done; \
	  cat design/column.spice; } > $@

# The loads that column_read hangs on the drawn column (the other amplifiers' cells and inputs, the
# reference column's precharge, the BLR bias), schematic, for signoff/column.toml's [spice] include.
COLUMN_LOADS := cell8t precharge sense_amp blr_bias
build/netlist/column_loads.spice: $(patsubst %,build/netlist/%.spice,$(COLUMN_LOADS))
	for c in $(COLUMN_LOADS); do sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$$c.spice; done > $@

# xschem needs a ~/.xschem folder, or some runs exit 1 with no netlist.
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# The column slice, drawn by layout/column.tcl from the blocks' own scripts (build/layout/, GDS for
# signoff/column.toml and the macro's benches).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)
layout: build/layout/column.gds
build/layout/column.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (build/layout/magic.log)"; tail -20 build/layout/magic.log; exit 1; }

# The kit's LU.b and wide-line spacing rules measured on the drawn slice (layout/kitrules.py)
kitrules: build/layout/column.gds
	$(PYTHON) layout/kitrules.py build/layout/column.gds column

signoff: netlists layout
	signoff run signoff/column.toml
	signoff run signoff/westandby.toml

clean:
	rm -rf build

# ---- cell8t: leakage basis and crossings

# Off-current per um of lv MOS against L (single and two-stacked) and one cell8t's retention
# leakage, at ff 1.32 V 85 C and tt 1.2 V 27 C: benches/ioff.sp, a plain ngspice deck run outside
# signoff, one run folder a corner under build/ioff/ (corner.inc holds the kit's .lib line, .temp
# and vdd; .spiceinit the kit's OSDI libraries). Writes doc/ioff.md.
IOFF_CORNERS := ff:1.32:85 tt:1.2:27
KIT_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
.PHONY: ioff crossings-cell
ioff: build/netlist/cell8t.spice benches/ioff.sp benches/ioff_doc.py
	@mkdir -p build/ioff
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $< > build/ioff/cell8t.spice
	@set -e; logs=; for c in $(IOFF_CORNERS); do \
	  IFS=: read name vdd temp <<< "$$c"; d=build/ioff/$$name; mkdir -p $$d; \
	  printf '.lib $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' \
	    $$name $$temp $$vdd > $$d/corner.inc; \
	  { echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	    for l in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(KIT_OSDI)/$$l.osdi"; done; } > $$d/.spiceinit; \
	  echo "cd $$d && ngspice -b ../../../benches/ioff.sp   # mos_$$name, $$vdd V, $$temp C"; \
	  (cd $$d && ngspice -b ../../../benches/ioff.sp > ioff.log 2>&1) || { echo "ngspice failed: $$d/ioff.log"; exit 1; }; \
	  if grep -qiE '^\s*error|aborted|too small|non-existent|unknown model' $$d/ioff.log; then \
	    echo "ngspice reported an error: $$d/ioff.log"; exit 1; fi; \
	  logs="$$logs $$name:$$vdd:$$temp:$$d/ioff.log"; \
	done; \
	$(PYTHON) benches/ioff_doc.py doc/ioff.md $$logs
	@echo "wrote doc/ioff.md"

# Crossings of the cell (outside CI, results recorded in doc/cell.md): cell_margins, nominal (no
# mismatch), at sf and fs (writing 1 against PR: sf, 0.95 V, 0 C binds), slow-cold and fast-hot,
# at both supply ends, through signoff with a configuration that adds the skewed corners.
CROSS_CELL := build/crossings/cell
crossings-cell: netlists
	@mkdir -p $(CROSS_CELL)
	@{ echo 'include = "$(CURDIR)/signoff/westandby.limits.toml"'; \
	   echo '[library]'; echo 'cells = ["cell8t"]'; echo 'schematic = "build/netlist/{cell}.spice"'; \
	   echo '[spice]'; echo 'options = "method=gear reltol=1e-4"'; \
	   for p in sf fs; do echo '[[corner]]'; echo "name = \"$$p\""; echo "process = \"$$p\""; \
	     echo 'vdd = 0.95'; echo 'temp = 0'; done; \
	   echo '[[bench]]'; echo 'name = "cell_margins"'; echo 'command = "python3 benches/cell_margins.py"'; \
	   echo 'cell = "cell8t"'; } > $(CROSS_CELL)/cross.toml
	signoff sim $(CROSS_CELL)/cross.toml cell_margins --corner sf,fs,ss,ff --at vdd=0.95,1.32 \
	  --at temp=0,85 --samples 0 -j 2 --out $(CROSS_CELL)/out 2>&1 | tee $(CROSS_CELL)/crossings.txt

# Development check of the row decoder, its wordline drivers and the sense-enable delay
# (benches/rowdec_check.sp; not a sign-off bench): FAST, LOW and retention runs at each corner in
# ROWDEC_CORNERS, one after the other. Figures land in build/dev/rowdec/check/CORNER/spec/.
ROWDEC_CORNERS ?= tt ss ff
.PHONY: rowdec-check
rowdec-check: netlists
	@mkdir -p build/dev/rowdec/check
	@printf '%s\n' 'include = "signoff/westandby.limits.toml"' '[library]' \
	  'cells = ["cell8t", "wl_driver"]' 'schematic = "build/netlist/{cell}.spice"' \
	  '[spice]' 'options = "method=gear reltol=1e-4"' \
	  '[[bench]]' 'name = "rowdec_check"' 'deck = "benches/rowdec_check.sp"' > build/dev/rowdec/check/check.toml
	@for c in $(ROWDEC_CORNERS); do \
	  signoff sim build/dev/rowdec/check/check.toml rowdec_check --corner $$c --out build/dev/rowdec/check/$$c || exit 1; \
	  grep -hE '^(fast|low|ret)_[a-z0-9_]+ = ' build/dev/rowdec/check/$$c/spec/rowdec_check/$$c/run.log | grep -v '_acc' | sed "s/^/$$c: /"; \
	done

# Recorded run (design review R7): the decoder-alias patch (rows 2 and 6 selected together),
# applied to a copy of the project, through macro_fast at tt, 1.2 V. The product is not touched.
# The result is kept in doc/runs/decoder_alias.txt (what signoff printed, and the time it took).
ALIAS := build/alias
.PHONY: alias-run
alias-run: netlists layout
	rm -rf $(ALIAS) && mkdir -p $(ALIAS)/build doc/runs
	cp -r design benches signoff Makefile $(ALIAS)/
	cp -r build/netlist build/layout $(ALIAS)/build/
	cd $(ALIAS) && patch -p1 < $(CURDIR)/tests/faults/decoder_alias.patch
	cd $(ALIAS) && { echo "# make alias-run: tests/faults/decoder_alias.patch applied to a copy;"; \
	  echo "# signoff sim signoff/westandby.toml macro_fast --corner tt --at vdd=1.2, schematic"; \
	  /usr/bin/time -f "# wall time %e s" signoff sim signoff/westandby.toml macro_fast --corner tt --at vdd=1.2 \
	    --out build/out 2>&1 | grep -v "=.*ok_\|hold_[0-9]" ; \
	  grep -hE "^(bits_ok|q_hold_ok) = " build/out/spec/macro_fast/*/run.log; } > $(CURDIR)/doc/runs/decoder_alias.txt 2>&1
	cat doc/runs/decoder_alias.txt

# Whole-macro benches kept out of CI for time (signoff/pending): the march in LOW mode at
# LOW_CORNERS and LOW_SUPPLIES (LOW_SUPPLIES=0.9 for the stretch row), and the checkerboard and its
# inverse through retention at every corner, through a configuration that adds them to the
# sign-off's own.
EXTRA := build/extra
LOW_CORNERS ?= tt
LOW_SUPPLIES ?= 0.95,1.05
LOW_J ?= 2
.PHONY: low ret-data
$(EXTRA)/extra.toml: signoff/westandby.toml
	@mkdir -p $(EXTRA)
	@{ $(DEV_CONFIG_HEAD); \
	   printf '[[bench]]\nname = "macro_low"\ndeck = "benches/macro_low.sp"\nminutes = 150\n'; \
	   printf '[[bench]]\nname = "macro_ret_data"\ndeck = "benches/macro_ret_data.sp"\nminutes = 150\n'; } > $@

low: netlists layout $(EXTRA)/extra.toml
	signoff sim $(EXTRA)/extra.toml macro_low --corner $(LOW_CORNERS) --at vdd=$(LOW_SUPPLIES) -j $(LOW_J) --out $(EXTRA)/low

ret-data: netlists layout $(EXTRA)/extra.toml
	signoff sim $(EXTRA)/extra.toml macro_ret_data --corner tt,ss,ff -j 3 --out $(EXTRA)/ret-data

# Step check: a whole-macro bench at tt 1.2 V as committed and again with trtol and the largest
# step halved; doc/runs/step_check.txt keeps both runs' figures (bits must not move, timing by
# less than 1%).
STEP_BENCHES ?= macro_access_fast
STEP := build/step
.PHONY: step-check step-check-report
step-check: netlists layout
	@rm -rf $(STEP) && mkdir -p $(STEP)
	@{ $(DEV_CONFIG_HEAD); } > $(STEP)/step.toml
	@for b in $(STEP_BENCHES); do \
	  sed -e 's/^\(\.options method=trap klu\) trtol=1$$/\1 trtol=0.5/' \
	      -e 's/^tran 0.5000n \([0-9.]*n\) 0 0.5000n$$/tran 0.2500n \1 0 0.2500n/' benches/$$b.sp > $(STEP)/$${b}_tight.sp; \
	  printf '[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\nminutes = 120\n[[bench]]\nname = "%s_tight"\ndeck = "$(STEP)/%s_tight.sp"\nminutes = 120\n' $$b $$b $$b $$b >> $(STEP)/step.toml; \
	done
	@for b in $(STEP_BENCHES); do for v in $$b $${b}_tight; do \
	  /usr/bin/time -f "wall time %e s" -o $(STEP)/$$v.time signoff sim $(STEP)/step.toml $$v --corner tt --at vdd=1.2 --at temp=27 --out $(STEP)/$$v > $(STEP)/$$v.txt 2>&1; \
	done; done
	$(MAKE) step-check-report

step-check-report:
	@mkdir -p doc/runs
	@{ echo "# make step-check at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches design || echo ' with local changes'): tt, 1.2 V, 27 C, the extracted column (other blocks on their schematics); each bench as committed and tightened"; \
	  for b in $(STEP_BENCHES); do for v in $$b $${b}_tight; do \
	    f=$$(ls $(STEP)/$$v/spec/*/*/run.sp | head -1); \
	    echo "$$v: $$(grep -h '^\.options method\|^tran' $$f | tr '\n' ' ')"; \
	    grep -hE '^(bits_ok|q_hold_ok|t_access_ns|p_active_uw|leak_ua) = ' $$(dirname $$f)/run.log | sed "s/^/$$v: /"; \
	    sed "s/^/$$v: /" $(STEP)/$$v.time; \
	  done; done; } > doc/runs/step_check.txt
	cat doc/runs/step_check.txt

# Step check of the retention decks, which print no timing figure and run at trtol=2: macro_ret and
# macro_ret_data at RET_CORNER as committed and at trtol=1, four runs side by side;
# doc/runs/step_check_ret.txt keeps their figures (bits, leakage and settled levels must not move)
# and times.
STEP_RET := build/step/ret
RET_CORNER ?= ss
STEP_RET_RUNS := macro_ret macro_ret_tight macro_ret_data macro_ret_data_tight
.PHONY: step-check-ret
step-check-ret: netlists layout
	@rm -rf $(STEP_RET) && mkdir -p $(STEP_RET) doc/runs
	@{ $(DEV_CONFIG_HEAD); } > $(STEP_RET)/step.toml
	@for b in macro_ret macro_ret_data; do \
	  sed 's/^\(\.options method=trap klu\) trtol=2$$/\1 trtol=1/' benches/$$b.sp > $(STEP_RET)/$${b}_tight.sp; \
	  grep -q '^\.options method=trap klu trtol=1$$' $(STEP_RET)/$${b}_tight.sp || { echo "$$b's options line has changed"; exit 1; }; \
	  printf '[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\nminutes = 120\n[[bench]]\nname = "%s_tight"\ndeck = "$(STEP_RET)/%s_tight.sp"\nminutes = 120\n' $$b $$b $$b $$b >> $(STEP_RET)/step.toml; \
	done
	@for v in $(STEP_RET_RUNS); do \
	  /usr/bin/time -f "wall time %e s, CPU %U s" -o $(STEP_RET)/$$v.time signoff sim $(STEP_RET)/step.toml $$v \
	    --corner $(RET_CORNER) --out $(STEP_RET)/$$v > $(STEP_RET)/$$v.txt 2>&1 & \
	done; wait
	@for v in $(STEP_RET_RUNS); do \
	  grep -qh '^bits_ok = ' $(STEP_RET)/$$v/spec/*/*/run.log || { echo "$$v gave no bits_ok: $(STEP_RET)/$$v.txt"; exit 1; }; \
	done
	@{ echo "# make step-check-ret: macro_ret and macro_ret_data at $(RET_CORNER), the extracted column (other blocks on their schematics); each as committed and at trtol=1, four runs side by side"; \
	  for v in $(STEP_RET_RUNS); do \
	    f=$$(ls $(STEP_RET)/$$v/spec/*/*/run.sp | head -1); \
	    echo "$$v: $$(grep -h '^\.options method' $$f)"; \
	    grep -hE '^(bits_ok|ok0|ok1|leak_ua|vddp_ret_v|blr_bias_ret_v) = ' $$(dirname $$f)/run.log | sed "s/^/$$v: /"; \
	    sed "s/^/$$v: /" $(STEP_RET)/$$v.time; \
	  done; } > doc/runs/step_check_ret.txt
	cat doc/runs/step_check_ret.txt

# Whole-macro benches alone at tt on one thread, one run after another (CPU_BENCHES, every run
# that signoff makes of each at tt, narrowed by CPU_ARGS such as --at vdd=1.08), with nothing else
# running: doc/runs/cpu_alone.txt keeps each bench's wall and CPU time, for the README's CI time
# table.
CPU_ALONE := build/cpu-alone
CPU_BENCHES ?= wake macro_access_fast macro_access_low macro_power macro_ret macro_ret_data macro_fast
CPU_ARGS ?=
.PHONY: cpu-alone
cpu-alone: netlists layout
	@rm -rf $(CPU_ALONE) && mkdir -p $(CPU_ALONE) doc/runs
	@{ echo "# make cpu-alone: each bench at tt, one thread, one run at a time, at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches design signoff || echo ' with local changes')"; \
	  echo "# CPU_BENCHES=$(CPU_BENCHES) CPU_ARGS=$(CPU_ARGS)"; \
	  for b in $(CPU_BENCHES); do \
	    /usr/bin/time -f "wall %e s, CPU %U s user + %S s system" -o $(CPU_ALONE)/$$b.time \
	      signoff sim signoff/westandby.toml $$b --corner tt $(CPU_ARGS) -j 1 --out $(CPU_ALONE)/$$b > $(CPU_ALONE)/$$b.txt 2>&1 || \
	      { echo "$$b failed: $(CPU_ALONE)/$$b.txt" >&2; exit 1; }; \
	    echo "$$b ($$(ls -d $(CPU_ALONE)/$$b/spec/*/* | wc -l) runs): $$(cat $(CPU_ALONE)/$$b.time)"; \
	  done; } > $(CPU_ALONE)/report.txt
	cp $(CPU_ALONE)/report.txt doc/runs/cpu_alone.txt
	cat doc/runs/cpu_alone.txt

# Step check of read_mc: ss, two mismatch samples in each mode, as committed (largest step 10 ps)
# and with the largest step at 5 ps; doc/runs/step_check_read_mc.txt keeps both runs' figures and
# times.
STEP_MC := build/step/read_mc
.PHONY: step-check-read-mc
step-check-read-mc: netlists layout
	@rm -rf $(STEP_MC) && mkdir -p $(STEP_MC) doc/runs
	@{ $(DEV_CONFIG_HEAD); \
	   printf '[[bench]]\nname = "read_mc"\ndeck = "benches/read_mc.sp"\n[[bench]]\nname = "read_mc_tight"\ndeck = "$(STEP_MC)/read_mc_tight.sp"\n'; \
	 } > $(STEP_MC)/step.toml
	sed 's/^tran 5p \$$&tend 0 10p$$/tran 5p $$\&tend 0 5p/' benches/read_mc.sp > $(STEP_MC)/read_mc_tight.sp
	@grep -q '^tran 5p .*tend 0 5p$$' $(STEP_MC)/read_mc_tight.sp || { echo "read_mc's tran line has changed"; exit 1; }
	@for v in read_mc read_mc_tight; do \
	  /usr/bin/time -f "wall time %e s" -o $(STEP_MC)/$$v.time signoff sim $(STEP_MC)/step.toml $$v --corner ss \
	    --samples 2 --at speed=0,1 -j 1 --out $(STEP_MC)/$$v > $(STEP_MC)/$$v.txt 2>&1 || exit 1; \
	done
	@{ echo "# make step-check-read-mc: read_mc at ss (1.08 V FAST, 0.95 V LOW, 0 C), mismatch samples 1 and 2, the extracted column; as committed (largest step 10 ps) and tightened (5 ps), one run after the other"; \
	  for v in read_mc read_mc_tight; do \
	    for d in $(STEP_MC)/$$v/spec/$$v/*/; do \
	      echo "$$v $$(basename $$d): $$(grep -hE '^(read_ok|margin1_mv|margin0_mv|dvref_mv|swing0_mv|tap_ps) = ' $$d/run.log | awk '{printf "%s %.5g  ", $$1, $$3}')"; \
	    done; \
	    echo "$$v: four runs, $$(cat $(STEP_MC)/$$v.time)"; \
	  done; } > doc/runs/step_check_read_mc.txt
	cat doc/runs/step_check_read_mc.txt

# RET against the CLK edge of a write and of a read (design review F6, G8, case C2):
# benches/ret_edge.sp at tt, ss and ff with RET rising tret after the CLK rise of a write to row 5,
# in steps, and the same deck with that access made a read (WE low from 345 ns, written here to
# build/ret_edge/ret_edge_read.sp: only the old word is right). doc/runs/ret_edge.txt keeps, for
# each step, the word read back (15450 old, 50085 new), whether it is the new one, and edge_ok.
RET_EDGE_STEPS ?= -3e-10,0,3e-10,5e-10,7e-10,1e-9,2e-9
RET_EDGE_CORNERS ?= tt,ss,ff
RET_EDGE_J ?= 3
.PHONY: ret-edge ret-edge-report
ret-edge: netlists layout
	@rm -rf build/ret_edge && mkdir -p build/ret_edge
	@sed -e '1s/.*/* ret_edge_read: whole macro, FAST; RET rises tret after the CLK rise of a read, then the word and its neighbours are read back (tret comes from the run)/' \
	     -e 's/^\(Vwe SWE 0 PWL(0 0 295.0000n 0 295.1000n {vdd}\) 535.0000n {vdd} 535.1000n 0)$$/\1 345.0000n {vdd} 345.1000n 0)/' \
	     -e 's/^let edge_ok = (word eq 15450) + (word eq 50085)$$/let edge_ok = (word eq 15450)/' \
	     benches/ret_edge.sp > build/ret_edge/ret_edge_read.sp
	@test $$(diff benches/ret_edge.sp build/ret_edge/ret_edge_read.sp | grep -c '^>') -eq 3 || { echo "ret_edge.sp has changed: the read deck's three edits no longer apply"; exit 1; }
	@{ $(DEV_CONFIG_HEAD); \
	   printf '[[bench]]\nname = "ret_edge"\ndeck = "benches/ret_edge.sp"\nminutes = 60\n'; \
	   printf '[[bench]]\nname = "ret_edge_read"\ndeck = "build/ret_edge/ret_edge_read.sp"\nminutes = 60\n'; } > build/ret_edge/edge.toml
	-signoff sim build/ret_edge/edge.toml ret_edge --corner $(RET_EDGE_CORNERS) --at tret=$(RET_EDGE_STEPS) -j $(RET_EDGE_J) --out build/ret_edge/out > build/ret_edge/sim.txt 2>&1 & \
	 signoff sim build/ret_edge/edge.toml ret_edge_read --corner $(RET_EDGE_CORNERS) --at tret=$(RET_EDGE_STEPS) -j $(RET_EDGE_J) --out build/ret_edge/out_read > build/ret_edge/sim_read.txt 2>&1; \
	 wait
	$(MAKE) ret-edge-report

ret-edge-report:
	@mkdir -p doc/runs
	@{ echo "# make ret-edge at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches design || echo ' with local changes'): benches/ret_edge.sp (RET across a write) and its read variant at $(RET_EDGE_CORNERS) (tt 1.2 V 27 C, ss 1.08 V 0 C, ff 1.32 V 85 C), the extracted column with the other blocks on their schematics; one run a step, tret in seconds; a step with no figures did not complete"; \
	  for b in ret_edge:out ret_edge_read:out_read; do \
	    for d in build/ret_edge/$${b#*:}/spec/$${b%%:*}/*/; do \
	      echo "$${b%%:*} $$(basename $$d): $$(grep -hE '^(word|word_new|edge_ok) = ' $$d/run.log | awk '{printf "%s %g  ", $$1, $$3}')"; \
	    done; \
	  done; } > doc/runs/ret_edge.txt
	cat doc/runs/ret_edge.txt

# A write inside its wordline pulse (design review G10), at sf 0 C, outside CI because sf is not
# among the locked corners. write-timing runs macro_order (FAST, 1.08 V) and macro_order_low (LOW,
# 0.95 V) at sf and writes the first write's edges to benches/write_timing.inc (generated, committed);
# write-mc drives the drawn column with them, 40 mismatch samples a mode, and records
# doc/runs/write_mc.txt: the time from the cell crossing over to its first wordline falling, for a
# write of 1 and one of 0 (spare1_ps, spare0_ps).
WRITE = build/write
WRITE_CORNER = printf '[[corner]]\nname = "sf"\nprocess = "sf"\nvdd = 1.08\ntemp = 0\nparams = {vdd_low = 0.95}\n'
WRITE_SAMPLES ?= 40
.PHONY: write-timing write-mc write-mc-report
write-timing: netlists layout
	@rm -rf $(WRITE)/fast $(WRITE)/low && mkdir -p $(WRITE)
	@{ $(DEV_CONFIG_HEAD); $(WRITE_CORNER); \
	   printf '[[bench]]\nname = "macro_order"\ndeck = "benches/macro_order.sp"\nminutes = 60\n'; \
	   printf '[[bench]]\nname = "macro_order_low"\ndeck = "benches/macro_order_low.sp"\nminutes = 60\n'; } > $(WRITE)/timing.toml
	signoff sim $(WRITE)/timing.toml macro_order --corner sf --out $(WRITE)/fast > $(WRITE)/fast.txt 2>&1 & \
	signoff sim $(WRITE)/timing.toml macro_order_low --corner sf --at vdd=0.95 --out $(WRITE)/low > $(WRITE)/low.txt 2>&1; \
	wait
	python3 benches/write_timing.py "sf 0 C (FAST 1.08 V, LOW 0.95 V), $$(git rev-parse --short HEAD)" \
	  $(WRITE)/fast/spec/macro_order/sf/run.log $(WRITE)/low/spec/macro_order_low/sf_vdd_0.95/run.log > benches/write_timing.inc
	cat benches/write_timing.inc

write-mc: netlists layout
	@rm -rf $(WRITE)/mc && mkdir -p $(WRITE)
	@{ $(DEV_CONFIG_HEAD); $(WRITE_CORNER); \
	   printf '[[bench]]\nname = "write_mc"\ndeck = "benches/write_mc.sp"\n'; } > $(WRITE)/mc.toml
	-signoff sim $(WRITE)/mc.toml write_mc --corner sf --at speed=1,0 --samples $(WRITE_SAMPLES) -j 6 --out $(WRITE)/mc > $(WRITE)/mc.txt 2>&1
	$(MAKE) write-mc-report

write-mc-report:
	@mkdir -p doc/runs
	@{ echo "# make write-mc at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches design || echo ' with local changes'): benches/write_mc.sp at sf 0 C, FAST 1.08 V (speed 1) and LOW 0.95 V (speed 0), the extracted column, $(WRITE_SAMPLES) mismatch samples a mode, timing from benches/write_timing.inc; spare in ps from the cell crossing over to its first wordline at half the supply"; \
	  head -1 benches/write_timing.inc; \
	  python3 benches/write_mc_report.py $(WRITE)/mc/spec/write_mc; } > doc/runs/write_mc.txt
	tail -3 doc/runs/write_mc.txt

# Crossings (outside CI; the table is doc/crossings.md): each block's shortest bench once at the
# process crossings sf and fs (both supply ends, 0 and 85 C), slow-cold at 0.95 V, fast-hot at
# the low supply, and with the passives at the corner opposite the MOS (rhigh and MIM bcs with ss
# MOS, wcs with ff MOS). Columns and the BLR bias run at 0.95 and 1.32 V, the decoder and the
# wake in FAST at 1.08 and 1.32 V, the read under mismatch (40 samples, 0 C) at 1.08 V (FAST) and
# 0.95 V (LOW).
CROSS := build/crossings
CROSS_J ?= 4
.PHONY: crossings crossings-report
$(CROSS)/cross.toml: signoff/westandby.toml
	@mkdir -p $(CROSS)
	@{ $(DEV_CONFIG_HEAD); \
	   for p in sf fs; do printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = 1.08\ntemp = 0\nparams = {vdd_low = 0.95}\n' $$p $$p; done; \
	   printf '[[corner]]\nname = "ss_rbcs"\nprocess = "ss"\nres = "bcs"\ncap = "bcs"\nvdd = 1.08\ntemp = 0\nparams = {vdd_low = 0.95}\n'; \
	   printf '[[corner]]\nname = "ff_rwcs"\nprocess = "ff"\nres = "wcs"\ncap = "wcs"\nvdd = 1.32\ntemp = 85\nparams = {vdd_low = 1.05}\n'; \
	   for b in column_read blr_bias rowdec_check read_mc wake; do printf '[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\nminutes = 60\n' $$b $$b; done; \
	 } > $@

crossings: netlists layout $(CROSS)/cross.toml
	@rm -rf $(CROSS)/out-* && mkdir -p $(CROSS)
	-signoff sim $(CROSS)/cross.toml column_read blr_bias --corner sf,fs --at vdd=0.95,1.32 --at temp=0,85 -j $(CROSS_J) --out $(CROSS)/out-skew > $(CROSS)/skew.txt 2>&1
	-signoff sim $(CROSS)/cross.toml column_read blr_bias --corner ss --at vdd=0.95 --at temp=0 -j $(CROSS_J) --out $(CROSS)/out-slowcold > $(CROSS)/slowcold.txt 2>&1
	-signoff sim $(CROSS)/cross.toml column_read blr_bias --corner ff --at vdd=0.95,1.05 --at temp=85 -j $(CROSS_J) --out $(CROSS)/out-fasthot > $(CROSS)/fasthot.txt 2>&1
	-signoff sim $(CROSS)/cross.toml column_read blr_bias rowdec_check wake --corner ss_rbcs,ff_rwcs -j $(CROSS_J) --out $(CROSS)/out-passives > $(CROSS)/passives.txt 2>&1
	-signoff sim $(CROSS)/cross.toml rowdec_check wake --corner sf,fs --at vdd=1.08,1.32 --at temp=0,85 -j $(CROSS_J) --out $(CROSS)/out-skewfast > $(CROSS)/skewfast.txt 2>&1
	-signoff sim $(CROSS)/cross.toml rowdec_check --corner ff --at vdd=1.08 --at vdd_low=0.95 --at temp=85 -j $(CROSS_J) --out $(CROSS)/out-fasthotfast > $(CROSS)/fasthotfast.txt 2>&1
	-signoff sim $(CROSS)/cross.toml wake --corner ff --at temp=0 -j $(CROSS_J) --out $(CROSS)/out-fastcold > $(CROSS)/fastcold.txt 2>&1
	-signoff sim $(CROSS)/cross.toml read_mc --corner sf,fs --at speed=0,1 --at temp=0 --samples 40 -j $(CROSS_J) --out $(CROSS)/out-readmc > $(CROSS)/readmc.txt 2>&1
	$(MAKE) crossings-report

crossings-report:
	$(PYTHON) benches/crossings_doc.py $(CROSS) doc/crossings.md

# The slice's picture for the documents (committed; made by layout/plot_layout.py)
.PHONY: layout-png
layout-png: build/layout/column.gds
	$(PYTHON) layout/plot_layout.py build/layout/column.gds doc/img/column_layout.png

# ---- datasheet curves

# The read butterfly of cell8t at tt 0.95 V without mismatch: doc/runs/butterfly_tt_0v95.csv and
# doc/img/butterfly.png, from the run folder that cell_margins leaves.
BUTTERFLY := build/butterfly
.PHONY: butterfly
butterfly: netlists
	signoff sim signoff/westandby.toml cell_margins --corner tt --samples 0 --at vdd=0.95 --out $(BUTTERFLY)
	$(PYTHON) benches/butterfly_doc.py $(BUTTERFLY)/spec/cell_margins/tt_vdd_0.95 \
	  doc/runs/butterfly_tt_0v95.csv doc/img/butterfly.png

# The model's records, outside CI (doc/runs/, doc/img/): model_agree at tt, ss and ff and over each
# mode's supply at tt; the cell's read current and the amplifier's offset, 40 samples at each
# corner's FAST and LOW supply; then the leakage curve by block (benches/leak_blocks.sp on the
# extracted column that the first run leaves), the bit-error rates and the swing plot. The leakage
# plot's markers are macro_ret's figures, read from MACRO_RET_RUN (what `make signoff` leaves).
RECORDS := build/records
MACRO_RET_RUN ?= build/signoff/westandby/spec/macro_ret
.PHONY: model-records
model-records: netlists layout
	@test -d $(MACRO_RET_RUN) || { echo "no macro_ret run in $(MACRO_RET_RUN) (make signoff, or set MACRO_RET_RUN)"; exit 1; }
	@rm -rf $(RECORDS) && mkdir -p $(RECORDS)
	@{ $(DEV_CONFIG_HEAD); \
	   printf '[[bench]]\nname = "cell_iread"\ndeck = "benches/cell_iread.sp"\n'; \
	   printf '[[bench]]\nname = "sa_offset"\ndeck = "benches/sa_offset.sp"\n'; } > $(RECORDS)/records.toml
	signoff sim signoff/westandby.toml model_agree --corner tt,ss,ff -j 3 --out $(RECORDS)/agree
	signoff sim signoff/westandby.toml model_agree --corner tt --at vdd=1.08,1.14,1.26,1.32 -j 3 --out $(RECORDS)/agree_fast
	signoff sim signoff/westandby.toml model_agree --corner tt --at vdd_low=0.95,0.975,1.025,1.05 -j 3 --out $(RECORDS)/agree_low
	signoff sim $(RECORDS)/records.toml cell_iread --corner tt --at vdd=1.2,1.0 --samples 40 -j 3 --out $(RECORDS)/iread_tt
	signoff sim $(RECORDS)/records.toml cell_iread --corner ss --at vdd=1.08,0.95 --samples 40 -j 3 --out $(RECORDS)/iread_ss
	signoff sim $(RECORDS)/records.toml cell_iread --corner ff --at vdd=1.32,1.05 --samples 40 -j 3 --out $(RECORDS)/iread_ff
	signoff sim $(RECORDS)/records.toml sa_offset --corner tt --at vdd=1.2,1.0 --samples 40 -j 3 --out $(RECORDS)/offset_tt
	signoff sim $(RECORDS)/records.toml sa_offset --corner ss --at vdd=1.08,0.95 --samples 40 -j 3 --out $(RECORDS)/offset_ss
	signoff sim $(RECORDS)/records.toml sa_offset --corner ff --at vdd=1.32,1.05 --samples 40 -j 3 --out $(RECORDS)/offset_ff
	$(PYTHON) model/records.py leak --column extracted --extracted $(RECORDS)/agree/netlists/column.spice \
	  --macro-ret $(MACRO_RET_RUN) --jobs 3
	$(PYTHON) model/records.py ber
	$(PYTHON) model/records.py swing

# ---- DBL's line across the other columns

# benches/dbl_line.inc (committed, generated): DBL's wiring in the drawn column's extraction times
# the fifteen other columns, for column_read and read_mc. Rerun after the slice's layout changes;
# model_agree compares the include with its own run's extraction and fails on a stale one.
.PHONY: dbl-line
dbl-line: netlists layout
	signoff extract signoff/column.toml column
	$(PYTHON) benches/dbl_line.py build/extracted/column.spice benches/dbl_line.inc

# ---- document figures outside CI

# The wake in LOW mode for the datasheet: benches/wake.sp (LOW below 1.07 V) at ss 0.95 V, 0 and
# 85 C, and ff 1.05 V 85 C, the extracted column with the other blocks on their schematics.
# doc/runs/wake_low.txt keeps each run's figures.
WAKE_LOW := build/wake_low
.PHONY: wake-low wake-low-report
wake-low: netlists layout
	@rm -rf $(WAKE_LOW) && mkdir -p $(WAKE_LOW)
	-signoff sim signoff/westandby.toml wake --corner ss --at vdd=0.95 --at temp=0,85 -j 2 --out $(WAKE_LOW)/ss > $(WAKE_LOW)/ss.txt 2>&1
	-signoff sim signoff/westandby.toml wake --corner ff --at vdd=1.05 --out $(WAKE_LOW)/ff > $(WAKE_LOW)/ff.txt 2>&1
	$(MAKE) wake-low-report

wake-low-report:
	@mkdir -p doc/runs
	@runs=$$(ls -d $(WAKE_LOW)/*/spec/wake/*/ 2>/dev/null | wc -l); \
	  if [ "$$runs" -ne 3 ]; then echo "wake-low: $$runs runs in $(WAKE_LOW), 3 expected"; exit 1; fi
	@{ echo "# make wake-low: benches/wake.sp in LOW mode, ss 0.95 V at 0 and 85 C, ff 1.05 V 85 C; the extracted column, the other blocks on their schematics"; \
	  for d in $(WAKE_LOW)/*/spec/wake/*/; do \
	    echo "$$(basename $$d): $$(grep -hE '^(i_peak_ma|t_vddp_ns|t_iso_ns|t_wake_ns|wake_ok) = ' $$d/run.log | awk '{printf "%s %g  ", $$1, $$3}')"; \
	  done; } > doc/runs/wake_low.txt
	cat doc/runs/wake_low.txt
	@if [ $$(grep -c 'wake_ok 1 ' doc/runs/wake_low.txt) -ne 3 ]; then echo "wake-low: a run has no figures or did not wake right"; exit 1; fi

# The benches whose inputs are derived from the design (blr_bias's divider current, DBL's line in
# column_read, read_mc and model_agree) at BASE, exported into build/, and at the work tree, two
# runs at a time: blr_bias at tt, ss and ff, column_read in both configurations, read_mc (no
# mismatch) and model_agree at tt. doc/runs/compare_runs.txt keeps the figures that moved.
BASE ?= 7cbdf0d
COMPARE := build/compare
COMPARE_RUNS := \
  "blr_bias signoff/westandby.toml blr_bias --corner tt,ss,ff -j 1" \
  "column_read_column signoff/column.toml column_read --corner tt -j 1" \
  "column_read_westandby signoff/westandby.toml column_read --corner tt -j 1" \
  "read_mc signoff/westandby.toml read_mc --corner tt --samples 0 -j 1" \
  "model_agree signoff/westandby.toml model_agree --corner tt -j 1"
.PHONY: compare-runs compare-runs-report
compare-runs: netlists layout
	@rm -rf $(COMPARE) && mkdir -p $(COMPARE)/base $(COMPARE)/work
	git archive $(BASE) | tar -x -C $(COMPARE)/base
	$(MAKE) -C $(COMPARE)/base netlists layout > $(COMPARE)/base.txt 2>&1 || { tail $(COMPARE)/base.txt; exit 1; }
	@set -e; for r in $(COMPARE_RUNS); do \
	  set -- $$r; name=$$1; shift; \
	  echo "$$name at $(BASE) and in the work tree: signoff sim $$*"; \
	  (cd $(COMPARE)/base && signoff sim "$$@" --out out/$$name > out_$$name.txt 2>&1) & base=$$!; \
	  signoff sim "$$@" --out $(COMPARE)/work/$$name > $(COMPARE)/work_$$name.txt 2>&1 & work=$$!; \
	  wait $$base || { echo "$$name failed at $(BASE): $(COMPARE)/base/out_$$name.txt"; exit 1; }; \
	  wait $$work || { echo "$$name failed in the work tree: $(COMPARE)/work_$$name.txt"; exit 1; }; \
	done
	$(MAKE) compare-runs-report

compare-runs-report:
	@mkdir -p doc/runs
	$(PYTHON) benches/compare_runs.py $(COMPARE)/base/out $(COMPARE)/work \
	  --title "make compare-runs: $(BASE) against the work tree at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches design || echo ' with changes'); blr_bias at tt, ss and ff, the others at tt; the extracted column with the other blocks on their schematics" \
	  > doc/runs/compare_runs.txt
	cat doc/runs/compare_runs.txt

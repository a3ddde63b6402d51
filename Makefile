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

.PHONY: all netlists benches test tt signoff clean
all: netlists

# The main job: the whole macro at the typical corner (FAST, the march at 1.08 and 1.32 V).
tt: netlists
	signoff sim signoff/westandby.toml macro_fast --corner tt

# The whole-macro decks are generated: rewrite them after editing benches/gen_macro.py.
benches:
	$(PYTHON) benches/gen_macro.py

netlists: $(NETLISTS) build/netlist/column.spice

# The column slice with its leaf cells in one file: the schematic that signoff/column.toml compares
# the drawn slice with (xschem comments out the .subckt lines of a top-level netlist).
COLUMN_LEAVES := cell8t precharge write_driver sense_amp
build/netlist/column.spice: design/column.spice $(patsubst %,build/netlist/%.spice,$(COLUMN_LEAVES))
	{ for c in $(COLUMN_LEAVES); do sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$$c.spice; done; \
	  cat design/column.spice; } > $@

# xschem needs a ~/.xschem folder, or some runs exit 1 with no netlist.
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/westandby.toml

clean:
	rm -rf build

# ---- cell8t: leakage basis and crossings

# Off-current per um of lv MOS against L (single and two-stacked) and one cell8t's retention
# leakage, at ff 1.32 V 85 C and tt 1.2 V 27 C: benches/ioff.sp, a plain ngspice deck run outside
# signoff, one run folder a corner under build/ioff/ (corner.inc holds the kit's .lib line, .temp
# and vdd; .spiceinit the kit's OSDI libraries). Writes docs/ioff.md.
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
	$(PYTHON) benches/ioff_doc.py docs/ioff.md $$logs
	@echo "wrote docs/ioff.md"

# Crossings of the cell (outside CI, results recorded in docs/cell.md): cell_margins, nominal (no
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
# The result is kept in docs/runs/decoder_alias.txt (what signoff printed, and the time it took).
ALIAS := build/alias
.PHONY: alias-run
alias-run: netlists
	rm -rf $(ALIAS) && mkdir -p $(ALIAS)/build docs/runs
	cp -r design benches signoff Makefile $(ALIAS)/
	cp -r build/netlist $(ALIAS)/build/
	cd $(ALIAS) && patch -p1 < $(CURDIR)/tests/faults/decoder_alias.patch
	cd $(ALIAS) && { echo "# make alias-run: tests/faults/decoder_alias.patch applied to a copy;"; \
	  echo "# signoff sim signoff/westandby.toml macro_fast --corner tt --at vdd=1.2, schematic"; \
	  /usr/bin/time -f "# wall time %e s" signoff sim signoff/westandby.toml macro_fast --corner tt --at vdd=1.2 \
	    --out build/out 2>&1 | grep -v "=.*ok_\|hold_[0-9]" ; \
	  grep -hE "^(bits_ok|q_hold_ok) = " build/out/spec/macro_fast/*/run.log; } > $(CURDIR)/docs/runs/decoder_alias.txt 2>&1
	cat docs/runs/decoder_alias.txt

# Whole-macro runs kept out of CI for time (signoff/pending): the march in LOW mode at tt, 0.95 V,
# and the data passes through retention (checkerboard and inverse) at tt. Each takes about an hour.
.PHONY: low ret-data
low: netlists
	signoff sim benches/extra.toml macro_low --corner tt --at vdd=0.95 --out build/low

ret-data: netlists
	signoff sim benches/extra.toml macro_ret_data --corner tt --out build/ret-data

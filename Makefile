# singlewell-ringpll: netlists, benches, plots and tests.
#   make        netlists of every leaf cell, then the typical-corner lock run and its plot
#   make test   the project's own tests, then `signoff run signoff/ringpll.toml`

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem needs a writable ~/.xschem; CI runs with an empty HOME.
XHOME   := $(CURDIR)/build/xschem_home
NETDIR  := build/netlist
CELLS   := ldo replica_bias ring buf_d2s div2_tspc div_count pfd cp loop_filter inbuf lock_window
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)
# The drawn blocks' netlists for LVS (signoff/ring.toml, signoff/replica_bias.toml): xschem with its
# lvs_ignore set, which leaves out the wire-load estimates marked lvs_ignore=open (the layout brings
# the real wiring); the buffer is simulated beside the ring there.
LVSDIR  := build/netlist_lvs
LVSCELLS := ring replica_bias buf_d2s
LVSNETLISTS := $(LVSCELLS:%=$(LVSDIR)/%.spice)

.PHONY: all netlists layout extracted cosim logic test lock-run lock-plot noise-plot ring-run dr9 dr10 crossings pump-dynamics div-speed clean
all: netlists cosim lock-run lock-plot

netlists: $(NETLISTS) $(LVSNETLISTS)

# the ring's leaf holds three delay_cell instances: its netlist carries that subcircuit
$(NETDIR)/ring.spice $(LVSDIR)/ring.spice: xschem/delay_cell.sch xschem/delay_cell.sym

# The drawn blocks: one Magic Tcl script a block (layout/ring.tcl, layout/replica_bias.tcl), run in
# batch with the kit's Magic setup; each writes build/layout/BLOCK.gds (never committed).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ring replica_bias
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && HOME=$(XHOME) PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/$*.tcl > $*.magic.log 2>&1 || { tail -n 30 $*.magic.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -n 30 build/layout/$*.magic.log; exit 1; }

# The drawn blocks as simulated: signoff's extraction (Magic, checked against the schematic) with the
# fingers of each device merged into one with m (layout/reduce_parallel.py), so that the drawn ring
# simulates near its schematic's speed. signoff/ring.toml names these files as its cells' netlists.
EXTRACTED := $(LAYOUTS:%=build/extracted/%.reduced.spice)
extracted: $(EXTRACTED)

# signoff extract reads the configuration, which names these very files: it is given a copy without them.
build/extracted/%.reduced.spice: build/layout/%.gds $(LVSDIR)/%.spice layout/reduce_parallel.py signoff/ring.toml
	@mkdir -p build/extracted
	grep -v '^extracted = ' signoff/ring.toml > build/extracted/ring_unreduced.toml
	signoff extract build/extracted/ring_unreduced.toml $*
	python3 layout/reduce_parallel.py build/extracted/$*.spice $@

# The control logic Verilated for ngspice's d_cosim (the transistor loop runs it), and its bench.
cosim:
	$(MAKE) -C rtl cosim

logic:
	python3 tb/run.py

# One leaf a netlist; the schematic's top is written as a .subckt so the levels above can call it.
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(NETDIR) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

$(LVSDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(LVSDIR) $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' -o $(CURDIR)/$(LVSDIR) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

clean:
	rm -rf build

# The typical-corner lock run (the loop bench at tt) and its plot; the ring's tuning curves at tt.
# Each plot names the run folder it was made from.
LOOP_RUN := build/signoff/ringpll.sim.loop/spec/loop/tt
RING_RUN := build/signoff/ringpll.sim.ring/spec/ring/tt_temp_27
# A row that the run misses (model_agreement at tt today) is a result, not a failure of the main
# job: the plot is still made from the run, and a run that produced no lock record fails there.
lock-run: netlists cosim
	-signoff sim signoff/ringpll.toml loop --corner tt

lock-plot:
	python3 doc/plots/lock_transient.py $(LOOP_RUN) doc/lock_tt.png

# The phase noise by source at 800 MHz, from the model bench's tt 27 C folder of the last sign-off run
NOISE_RUN := build/signoff/ringpll/spec/model/tt_temp_27
noise-plot:
	python3 doc/plots/phase_noise.py $(NOISE_RUN) doc/phase_noise_800.png

ring-run: netlists
	signoff sim signoff/ringpll.toml ring --corner tt
	python3 doc/plots/tuning_curves.py $(RING_RUN)/run.log

# Runs made once outside CI, their figures recorded in the README (no row reads them):
#   dr9        the transistor loop from VDD = 0, the logic driving the enables (design review DR9)
#   dr10       the loop at ss with the lock point at VRING - 0.1 V (design review DR10)
#   crossings  each block's shortest bench at the crossing corners of signoff/crossings.toml
#   pump-dynamics  the detector's charge a cycle, its reset pulse and the presets, at the nine points
#   div-speed  the speed limits of the /2 and the counter, at tt, ss and ff
dr9: netlists cosim
	$(MAKE) -C rtl cosim-product
	signoff sim signoff/ringpll.toml loop_powerup --corner tt --out build/signoff/dr9

dr10: netlists cosim
	signoff sim signoff/ringpll.toml loop_low_lock --corner ss --out build/signoff/dr10

pump-dynamics: netlists
	for c in tt ss ff; do for t in -40 27 125; do \
	  signoff sim signoff/ringpll.toml pump_dynamics --corner $$c --at temp=$$t \
	    --out build/signoff/pump_dynamics_$${c}_$$t || exit 1; \
	done; done

div-speed: netlists
	for c in tt ss ff; do \
	  signoff sim signoff/ringpll.toml div_speed --corner $$c --out build/signoff/div_speed_$$c || exit 1; \
	done

CROSS_AT := ss_cold:-40 ff_lowv_hot:125 ss_rc_low:125 ff_rc_high:-40
crossings: netlists
	for c in $(CROSS_AT); do \
	  signoff sim signoff/crossings.toml ldo div cp lock_window ring --corner $${c%%:*} \
	    --at temp=$${c##*:} --out build/signoff/crossings_$${c%%:*} || true; \
	done

# The project's own tests, then the sign-off of each configuration: the drawn ring and replica bias
# alone (signoff/ring.toml, signoff/replica_bias.toml: DRC, LVS, extraction and their rows), then the
# whole IP (signoff/ringpll.toml). Each run's last line is its verdict: only SIGNOFF PASS is signed
# off; SIGNOFF OPEN means all that failed is on signoff/pending. The recipe fails if any run fails.
# The budget is 200 CPU-minutes for the three runs together, since CI may get 2 cores (DR38). After
# each run its CPU time is printed, from bash's `times` (user and system time of the shell's finished
# children, written to a file first: in a command substitution it would report a subshell's), and
# split by bench from the cpu_s figure in every run's log (benches/lib/cpu_report.py).
CPUMIN := awk '{n = 0; for (i = 1; i <= 2; i++) {split($$i, a, /[ms]/); n += a[1]*60 + a[2]} printf "%.1f", n/60}'
CONFIGS := ring replica_bias ringpll
test: netlists layout extracted cosim
	python3 -m pytest -q tests
	@rc=0; mkdir -p build; m0=0; \
	 for c in $(CONFIGS); do \
	   signoff run signoff/$$c.toml || rc=1; \
	   times > build/signoff_times.txt; m1=$$(tail -n 1 build/signoff_times.txt | $(CPUMIN)); \
	   python3 benches/lib/cpu_report.py build/signoff/$$c $$(echo "$$m1 $$m0" | awk '{printf "%.1f", $$1 - $$2}'); \
	   m0=$$m1; \
	 done; \
	 echo "signoff CPU time, all three runs: $$m0 CPU-minutes (budget 200)"; \
	 exit $$rc

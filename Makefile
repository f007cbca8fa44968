PYTHON ?= python3
CELLS := ota_lin ota_g6 hyst
DRAWN := ota_lin ota_g6 hyst
TABLED := ota_lin ota_g6 hyst
CONFIG := signoff/chaos_core.toml
KIT := ihp-sg13g2

.PHONY: all size sizes sizes-build tables mismatch netlist cells bench-bias bench-ac bench-g6 bench-g6-loop bench-hyst benches layout check-layout pytest test signoff corners corners-check headroom headroom-g6 trim-reach budget timing held-low timing-loop g6-doubled lead hyst-crossings clean

all: netlist layout

# the main job: the ratio chain's targets and the proof that the system is chaotic
size:
	$(PYTHON) -m skyspiral.cli size

# gm/ID tables of the kit's devices at every corner, committed under tables/
tables:
	$(PYTHON) -m skyspiral.gmid

# mismatch tables of the lv MOS devices and rppd at tt, committed under tables/
mismatch:
	$(PYTHON) -m skyspiral.mismatch

# device sizes from the designer's choices and the tables; the sign-off run holds the
# committed design/sizes.toml equal to the built one
sizes-build: build/design/sizes.toml

build/design/sizes.toml: design/choices.toml design/budget.toml design/lead.toml design/trim.toml design/trim_reach.toml $(wildcard tables/*.csv) skyspiral/sizer.py skyspiral/hystsizer.py skyspiral/lead.py skyspiral/trim.py skyspiral/mismatch.py skyspiral/gmid.py skyspiral/kit.py
	$(PYTHON) -m skyspiral.sizer -o $@

# refresh the committed sizes
sizes: sizes-build
	cp build/design/sizes.toml design/sizes.toml

# schematic netlists, sized from design/sizes.toml
netlist: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch cells/%.sym design/sizes.toml skyspiral/netlist.py
	$(PYTHON) -m skyspiral.netlist $* -o $@

# refresh the committed netlists
cells: netlist
	for c in $(CELLS); do cp build/cells/$$c.spice cells/$$c.spice; done

# the ota_lin benches' include: the tail bias, the VR replica and the sweep, from design/sizes.toml and benches/benches.toml
bench-bias: build/benches/ota_lin_bias.spi

build/benches/ota_lin_bias.spi: design/sizes.toml benches/benches.toml skyspiral/bench.py skyspiral/sizes.py
	$(PYTHON) -m skyspiral.bench -o $@

# the ac bench's include: f0 and the OUT offset, from design/choices.toml and the attractor's x2 range
bench-ac: build/benches/ota_lin_ac.spi

build/benches/ota_lin_ac.spi: design/choices.toml skyspiral/admittance.py skyspiral/headroom.py skyspiral/chain.py skyspiral/sizes.py
	$(PYTHON) -m skyspiral.admittance include -o $@

# the loop bench's include: the sweep, the G6 codes and bias, and Cx1 and Cx2 drawn from an ac
# run of the sized ota_lin and ota_g6 at tt, code 8
bench-g6-loop: build/benches/ota_g6_loop.spi

build/benches/ota_g6_loop.spi: design/choices.toml design/sizes.toml design/trim.toml benches/benches.toml benches/ota_g6_loop.sp benches/ota_lin_bias.spi cells/ota_lin.spice cells/ota_g6.spice skyspiral/g6loop.py skyspiral/admittance.py skyspiral/loop.py
	$(PYTHON) -m skyspiral.g6loop include -o $@

# the ota_g6 bench's include: the VBN and VR stand-ins, the trim levels of the sizer's codes and the sweep,
# from design/sizes.toml, benches/benches.toml and the attractor's swing
bench-g6: build/benches/ota_g6_bias.spi

build/benches/ota_g6_bias.spi: design/sizes.toml design/choices.toml benches/benches.toml skyspiral/g6bench.py skyspiral/bench.py skyspiral/trim.py skyspiral/sizer.py skyspiral/admittance.py skyspiral/headroom.py skyspiral/chain.py skyspiral/sizes.py
	$(PYTHON) -m skyspiral.g6bench -o $@

# the hyst bench's include: ota_lin's VBN and VR stand-ins and the VBH and VBS stand-ins on V/R of rppd,
# from design/sizes.toml, benches/benches.toml and the kit's rppd model
bench-hyst: build/benches/hyst_bias.spi

build/benches/hyst_bias.spi: design/sizes.toml benches/benches.toml skyspiral/hystbench.py skyspiral/bench.py skyspiral/kit.py skyspiral/sizes.py
	$(PYTHON) -m skyspiral.hystbench include -o $@

# refresh the committed includes
benches: bench-bias bench-ac bench-g6 bench-g6-loop bench-hyst
	cp build/benches/ota_lin_bias.spi benches/ota_lin_bias.spi
	cp build/benches/ota_lin_ac.spi benches/ota_lin_ac.spi
	cp build/benches/ota_g6_bias.spi benches/ota_g6_bias.spi
	cp build/benches/ota_g6_loop.spi benches/ota_g6_loop.spi
	cp build/benches/hyst_bias.spi benches/hyst_bias.spi

# layouts
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/primitives.py layout/common.py design/sizes.toml skyspiral/kit.py skyspiral/sizes.py skyspiral/netlist.py
	$(PYTHON) -m layout.$* -o $@

check-layout: layout
	$(PYTHON) -m layout.check $(DRAWN:%=build/gds/%.gds)

pytest:
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, the layout check, the whole sign-off run, then the
# per-corner table of the docs against that run
test: pytest check-layout signoff corners-check

headroom:
	$(PYTHON) -m skyspiral.headroom -o doc/ota_lin_headroom.rst

# ota_g6 with INP and OUT on V2 at codes 0, 8 and 15: every transistor corner at the low supply,
# the crossings, and the specification's corners with the constant-gm currents
headroom-g6:
	$(PYTHON) -m skyspiral.headroom_g6 -o doc/ota_g6_headroom.rst

# gm, go, pins and wiring, sigma_eff, omega0 and gm6 of the sized core at every corner from AC
# runs of the extracted ota_lin of the last sign-off run, with the core's supply current by branch
budget:
	$(PYTHON) -m skyspiral.budget --netlist build/signoff/chaos_core/netlists/ota_lin.spice --g6 build/signoff/chaos_core/netlists/ota_g6.spice -o doc/ota_lin_budget.rst --toml design/budget.toml

# lead, G6 range, trim step and X_L offset budget from the Python map with delays and lead,
# into doc/trim_reach.rst and design/trim.toml (about 12 minutes on 3 workers)
trim-reach:
	$(PYTHON) -m skyspiral.trimreach -o doc/trim_reach.rst

# sigma_eff and f0 of the held-low loop from transients against the loop bench's ac prediction at
# every corner and codes 0, 8 and 15, on the netlists of the last sign-off run (the schematic of a
# cell that it did not extract), into doc/g6_held_low.rst
held-low:
	$(PYTHON) -m skyspiral.heldlow table -o doc/g6_held_low.rst --jobs 4

# wall time of the held-low loop on one core: one turn and 40 turns from .ic, tt, code 8
timing-loop:
	$(PYTHON) -m skyspiral.heldlow timing --core 2

# ota_g6 with the widths of the pair, tail and switch units and rppd doubled, at code 0, against the
# sized cell at code 15
g6-doubled:
	$(PYTHON) -m skyspiral.g6loop doubled --jobs 4

# the hyst delays at tt that size the lead, from the last sign-off run; make sizes then writes [lead]
lead:
	$(PYTHON) -m skyspiral.lead -o design/lead.toml

# both hyst benches at the corner crossings, on the extracted hyst of the last sign-off run
hyst-crossings:
	$(PYTHON) -m skyspiral.hystbench crossings -o doc/hyst_crossings.rst --jobs 4

signoff: sizes-build netlist layout bench-bias bench-ac bench-g6 bench-g6-loop bench-hyst
	signoff run $(CONFIG)

# per-corner tables of the cells with benches, from the last sign-off run's spec/values.csv
corners:
	for c in $(TABLED); do $(PYTHON) -m skyspiral.corners $$c -o doc/$${c}_corners.rst || exit 1; done

corners-check:
	for c in $(TABLED); do $(PYTHON) -m skyspiral.corners $$c -o doc/$${c}_corners.rst --check || exit 1; done

clean:
	rm -rf build

# wall time of one extracted ota_lin transient (200 periods at 2 MHz), on one core
timing: netlist layout
	signoff run $(CONFIG) --only pex
	mkdir -p build/timing && cp $$PDK_ROOT/$(KIT)/libs.tech/ngspice/.spiceinit build/timing/
	cd build/timing && /usr/bin/time -f "ota_lin sine: %e s wall, %U s user" env PDK=$(KIT) ngspice -b ../../benches/timing/ota_lin_sine.sp | grep -i iout_pp

# skyspiral-sizer

skyspiral sizes the current-based degree-two chaos generator with binary hysteresis ("A Current Based VLSI Degree-Two Chaos Generator", eq. (10.2.7) with the parameters of eq. (10.3.25)) for IHP SG13G2, and proves the sizing on two blocks: the chaos core, and a StrongARM comparator that samples the core's V2 into bits. Together they form an on-chip analog entropy source with trim.

The sizes of every cell are kept in `design/sizes.toml`. The sized schematic netlists (`cells/*.spice`, generated from the xschem schematics by `skyspiral.netlist`) and the layout scripts (`layout/*.py`, klayout.db on the project's own primitives) both read that file, so LVS holds them equal.

## Status

The equation sizer is written: `skyspiral size` proves that the system of (10.3.25) is chaotic (a continuous map at X_sep, a point of Li and Yorke and a positive Lyapunov exponent) and maps it through the ratio chain (10.5.36) onto gm, step and shift currents at the design point, beside the document's own values. gm/ID tables of the kit's low-voltage devices are swept at the five corners into `tables/`. The device sizer (`make sizes`) turns these into `design/sizes.toml` for ota_lin and ota_g6.

Two cells of the core are drawn, laid out and run through sign-off: `ota_lin` (G1 and G2, an rppd-degenerated NMOS pair with split tail sinks and a PMOS mirror, `doc/ota_lin.rst`) and `ota_g6` (G6, the same pair with one tail at the centre of its rppd chain and a binary 4-bit tail trim on g6trim[3:0], `doc/ota_g6.rst`). The hysteresis cell `hyst` (the G4 pair with its rppd loads and a binary 4-bit tail trim on G4TRIM[3:0], the G3 step, the amplifier, output stage and inverters, the F1 and F2 step sinks with their steering switches, and a half-scale ota_lin replica that sets VTH, its input lifted above VR by one hysteresis unit's current in rppd) is drawn by `layout/hyst.py`, passes DRC, LVS and extraction, and is measured by the `hyst_cell` and `hyst_delay` benches of the sign-off run (`python3 -m skyspiral.hystbench`, `doc/hyst.rst`), each of which calibrates the G4 trim by successive approximation first. Every row, cell, view and fault that is not built or not met is listed in `signoff/pending`, which CI prints.

## Commands

Install first, from the project's folder:

    pip install -e ".[test]"

The main job, the ratio chain's targets and the proof, which also draws the map into `build/size/return_map.png`:

    make size

The tests, which CI runs: pytest, the layout check, the whole sign-off run on what was just built, and the per-corner tables of `doc/ota_lin_corners.rst` and `doc/ota_g6_corners.rst` against that run:

    make test

Other targets:

| target | does |
|---|---|
| `make tables` | sweeps the gm/ID tables again |
| `make mismatch` | runs the mismatch tables of the lv MOS devices and rppd again |
| `make sizes` | runs the device sizer on `design/choices.toml` and the tables and refreshes the committed `design/sizes.toml` (the sign-off run fails when they differ) |
| `make trim-reach` | runs the trim-reach study (G6 range, step and X_L offset budget) into `doc/trim_reach.rst` and `design/trim.toml`, about 12 minutes on 3 workers |
| `make budget` | after a sign-off run, runs the AC budget of the sized core on the extracted ota_lin and ota_g6 at every corner (gm, phase, go, pins, sigma_eff, omega0, the scale of ota_g6 that centres its range, and the supply by branch) into `doc/ota_lin_budget.rst` and `design/budget.toml`, which the sizer reads |
| `make netlist`, `make layout` | build the sized netlists and the layouts into `build/` |
| `make cells` | refreshes the committed netlists |
| `make bench-bias` | writes the ota_lin benches' include (the tail bias, the VR replica and the sweep, from `design/sizes.toml` and `benches/benches.toml`) into `build/benches/` |
| `make bench-ac` | writes the ac bench's include (f0 and the OUT offset, from `design/choices.toml` and the attractor's x2 range) into `build/benches/` |
| `make bench-g6` | writes the ota_g6 dc bench's include (its VBN diode, the VR replica, the trim levels of codes 0, 8 and 15 and the sweep) into `build/benches/` |
| `make bench-g6-loop` | writes the g6_loop bench's include (the sweep, the codes and their trim levels, the G6 bias, and Cx1 and Cx2 drawn from an AC run of the sized netlists at tt) into `build/benches/` |
| `make bench-hyst` | writes the hyst bench's include (ota_lin's VBN and VR stand-ins and the VBH and VBS stand-ins on V/R of rppd, from `design/sizes.toml`, `benches/benches.toml` and the kit's rppd model) into `build/benches/` |
| `make benches` | refreshes the committed `benches/ota_lin_bias.spi`, `benches/ota_lin_ac.spi`, `benches/ota_g6_bias.spi`, `benches/ota_g6_loop.spi` and `benches/hyst_bias.spi` |
| `make headroom` | regenerates `doc/ota_lin_headroom.rst` |
| `make headroom-g6` | regenerates `doc/ota_g6_headroom.rst`: ota_g6 at codes 0, 8 and 15 with INP and OUT on V2, at every transistor corner at 1.08 V, the crossings and the constant-gm currents |
| `make held-low` | after a sign-off run, regenerates `doc/g6_held_low.rst`: sigma_eff and f0 of the held-low loop from transients against the g6_loop bench's AC figures |
| `make lead` | after a sign-off run, writes the hyst delays at tt into `design/lead.toml`, from which `make sizes` writes `[lead]` |
| `make hyst-crossings` | after a sign-off run, runs both hyst benches at the corner crossings on its extracted hyst into `doc/hyst_crossings.rst` |
| `make g6-doubled` | prints sigma_eff of an ota_g6 with the fault's widths doubled at code 0 against the sized cell at code 15, at every corner |
| `make timing-loop` | times the held-low loop (one seeded turn and 40 turns) on one core |
| `make corners` | regenerates `doc/ota_lin_corners.rst` and `doc/ota_g6_corners.rst` after a sign-off run |
| `make timing` | times one extracted ota_lin transient on one core |

`skyspiral size --system FILE` takes another system from a TOML file (see `doc/sizer.rst`).

## Sign-off

The project needs the machine's `signoff` command, which judges DRC, LVS, extraction, the specification over corners, rebuilt views and planted faults. `make test` ends with `signoff run signoff/chaos_core.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), and it exits 0 like a pass, so read the last line rather than the exit code. `SIGNOFF FAIL` exits 1.

The specification's limits are locked copies of `../shared/lock`, and the pending list may hold only rows of the locked list. The run compares both with it. The folder `../shared` must therefore sit beside the project's folder; without it the lock check is N/A, and the limits and the pending list are not compared with the locked copies. Each run empties `build/signoff/chaos_core/` and writes there `report.json`, the specification table `spec/table.md` and its values `spec/values.csv`, and the logs of every tool. `make corners` writes the per-corner table of ota_lin (`doc/ota_lin_corners.rst`) from that `values.csv`.

## Requirements

Python 3.11 with the packages of `pyproject.toml` (numpy, scipy, pandas, matplotlib, spicelib for the batch ngspice runs, tqdm for progress bars, klayout and pytest; every package that the plan names for this stage is served by PyPI), ngspice, xschem, Magic, Netgen, KLayout and the IHP SG13G2 PDK in `$PDK_ROOT`. `.ci/run` installs the Python and Debian packages and checks that the tools are present.

## Documents

| document | contents |
|---|---|
| `doc/sizer.rst` | the equation sizer: the system, the return map and its proof, the Lyapunov exponent, the ratio chain and the document's values; the device sizer |
| `doc/trim_reach.rst` | the trim-reach study, generated by `make trim-reach` |
| `doc/gmid.rst` | the gm/ID tables: devices, lengths, sweeps, corners and their check against a direct operating point |
| `doc/mismatch.rst` | the mismatch tables: method, the laws fitted to them against the kit's coefficients, and the sizer's sigma functions |
| `doc/ota_lin.rst` | the G1/G2 transconductor: circuit, sizing, figures per corner, offset, simulation time |
| `doc/ota_lin_budget.rst` | the loop budget of the sized core at every corner, generated by `make budget` |
| `doc/ota_lin_headroom.rst` | headroom tables of ota_lin at every transistor corner at 1.08 V and at the corner crossings, and its systematic offset, generated by `make headroom` |
| `doc/ota_g6.rst` | the G6 negative conductance: circuit, trim, sizing, range against the study and the doubled-G6 fault, figures per corner, headroom, layout |
| `doc/ota_g6_corners.rst`, `doc/ota_g6_headroom.rst` | per-corner figures of ota_g6 from the sign-off run (`make corners`) and its headroom tables (`make headroom-g6`) |
| `doc/hyst.rst`, `doc/hyst_corners.rst`, `doc/hyst_crossings.rst` | the hysteresis cell: circuit, ports, trim, bias laws, sizing, figures per corner (`make corners`), corner crossings (`make hyst-crossings`) and the lead |
| `doc/g6_held_low.rst` | the held-low loop against the AC prediction, generated by `make held-low` |
| `doc/benches.rst` | the testbenches, their figures, and the rules that bind the benches not yet written |
| `doc/design_review.rst` | the findings of the design review and the test or run that covers each |

# skyspiral-sizer

skyspiral sizes the current-based degree-two chaos generator with binary hysteresis ("A Current Based VLSI Degree-Two Chaos Generator", eq. (10.2.7) with the parameters of eq. (10.3.25)) for IHP SG13G2, and proves the sizing on two blocks: the chaos core, and a StrongARM comparator that samples the core's V2 into bits. Together they form an on-chip analog entropy source with trim.

The sizes of every cell are kept in `design/sizes.toml`. The sized schematic netlists (`cells/*.spice`, generated from the xschem schematics by `skyspiral.netlist`) and the layout scripts (`layout/*.py`, klayout.db on the project's own primitives) both read that file, so LVS holds them equal.

## Status

The first cell of the core, `ota_lin` (G1 and G2, an rppd-degenerated NMOS pair with split tail sinks and a PMOS mirror), is drawn, laid out and run through sign-off. Its sizes come from the hand calculation and sweeps in `doc/ota_lin.rst`; the sizer that will generate `design/sizes.toml` is not written yet. Every row, cell, view and fault that is not built or not met is listed in `signoff/pending`, which CI prints.

## Commands

The main job, for now the sign-off run of the chaos core on the cells built so far:

    make signoff

The tests, which CI runs: pytest, the layout check, then the whole sign-off run on what was just built:

    make test

Other targets: `make netlist` and `make layout` build into `build/`; `make cells` refreshes the committed netlists; `make headroom` regenerates `doc/ota_lin_headroom.rst`.

## Sign-off

The project needs the machine's `signoff` command, which judges DRC, LVS, extraction, the specification over corners, rebuilt views and planted faults. The specification and the pending list are locked copies (`signoff/*.limits.toml`, `signoff/pending`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Requirements

Python 3.11 with the packages of `pyproject.toml` (`pip install -e ".[test]"`), ngspice, xschem, Magic, Netgen, KLayout and the IHP SG13G2 PDK in `$PDK_ROOT`. `.ci/run` installs the Python and Debian packages and checks that the tools are present.

## Documents

| document | contents |
|---|---|
| `doc/ota_lin.rst` | the G1/G2 transconductor: circuit, sizing, figures per corner, headroom |
| `doc/design_review.rst` | the findings of the design review and the test or run that covers each |

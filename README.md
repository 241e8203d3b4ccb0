# duibias

duibias sizes, draws and signs off the bias generators and LC oscillators of duty-cycled radios on IHP SG13G2 with its 1.2 V devices. Between bursts the oscillator and its bias are switched off, and they must be back on frequency within a few hundred nanoseconds of the enable edge. The first cell is `bias`, a PTAT plus CTAT current reference with its own start-up leg, four mirrored 20 uA branches and a PTAT tail output for the VCO. The VCO core (`vco`) and the block `vco_top` are sized and simulated at schematic level, and their layout follows.

## Set-up and use

Two commands do everything on a fresh machine with the chip tools installed:

| command | what it does |
|---|---|
| `make` | sizes the bias cell from `specs/bias.toml` and the VCO core from `specs/vco.toml`, renders its netlist and testbenches, draws its layout, rebuilds the gm/ID, varactor and MIM tables and the generated views, and runs `signoff run signoff/duibias.toml` |
| `make test` | renders and draws, rebuilds the tables and generated views, runs pytest, then `signoff run signoff/duibias.toml` |

`.ci/run` installs the Python packages of `requirements.txt` (and GNU make and time where they are missing), calls `make test`, and prints the wall and CPU time of each step and `signoff/pending`. `make rebuild` derives the VCO sizing record again at its committed k and varactor with one band step (`--confirm`), while `make size` searches for k.

The project needs these tools on PATH: ngspice 45, KLayout with its Python module, Magic and netgen, and `signoff`, the sign-off command of this machine. The kit is read from `$PDK_ROOT/ihp-sg13g2`. Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Repository

| path | contents |
|---|---|
| `duibias/` | the Python package: gm/ID tables, sizing, rendering, layout generators, layout checks, measurements and bench commands |
| `duibias/studies/` | the studies outside sign-off, over one module of shared bench plumbing |
| `specs/` | sizing targets of each cell |
| `templates/` | jinja2 templates of netlists and testbenches |
| `netlists/`, `benches/` | rendered netlists, the sizing result and testbenches, each naming its generator |
| `signoff/` | `duibias.toml`, the locked `duibias.limits.toml` and `pending` |
| `tests/` | pytest, with `tests/faults/` for the deliberate test bugs |
| `doc/` | design notes, the design review and the study results |

Smaller steps are `make size`, `make render`, `make layout`, `make tables`, `make rebuild` and `make pytest`. The studies outside sign-off are `make crossings` (the bias cell), `make vco-crossings` (`tune`, `tune_rf` and `startup` of `vco_top`), `make prelayout` (`tune` of `vco_top` with the kit's `pre_layout` estimate switched off in the core, see `doc/vco.rst`), `make spiral-q` (the lowest stated Q of the spiral at which `tune` and `tune_rf` still meet their rows, see `doc/vco.rst`), `make states` (the search for extra stable states of the bias, about ten minutes on four cores), `make drift` (the drift study table), `make nqs` (the varactor on the kit's RF card against the quasi-static card, see `doc/vco_tables.rst`) and `make plots` (the tuning curves of the last signoff run into `doc/`). The layout goes to `build/gds/bias.gds`, with a picture of it in `build/gds/bias.png`, and neither is committed. `make layout` also draws `primitives`, a test cell with one of each device generator (MOS, rppd, rsil, rhigh, cap_cmim, both taps, a via stack up to TopMetal2 and a mirror row), which signoff holds to `netlists/primitives.spice` in DRC and LVS.

## State

The `bias` cell is drawn and clean in DRC, LVS and extraction. On the extracted netlist it meets every bias row at tt, ss and ff: `bias_drift` (7.4 % at worst against 15 %), `branch_ratio` (0.74 %), and the project's rows `bias_settle` (67 ns at worst), `bias_final` and `bias_retrigger` (50 ns at worst). With `en` low it draws 9.7 nA at ss, under the 10 nA of its stretch row. `doc/bias.rst` gives the figures and the run that made them.

The VCO core is sized by `python3 -m duibias.sizing specs/vco.toml` with the varactor's Q from the kit's RF card, and measured on the `vco_top` schematic by the `tune`, `tune_rf`, `startup` and `pd` benches, with an allowance for the tank wiring in place of extraction. The band is trimmed on both varactor cards, the card that goes with the drawn device and the kit's RF card, which carries the channel's loss. No k holds both cards' bands, so the sizing ships k = 62 with the shortfall split between the two binding edges: the top at ff on the drawn device's card (7.512 GHz against the 7.52 GHz of `tune_high`) and the bottom at tt on the RF card (7.094 GHz against the 7.09 GHz of `rf_band_low`). Every other VCO row is met on the schematic at tt, ss and ff: `core_current`, `tune_low`, `swing`, `startup`, `tail_current`, `rf_swing` (0.808 Vpp at ss) and `rf_band_high`. `tune_rf` holds its capacitance scaling and its low end against a reference that carries the varactors' loss, and both checks pass at every corner. The start-up margin with the RF card's Q reaches 1.24 at ss against the plan's 1.5. With `en` low the core draws up to 105 nA at ss, over the 10 nA stretch row, mostly through the varactor wells into `vctrl`. `doc/vco.rst` gives the figures and the run that made them, and `doc/crossings.rst` the crossing corners. The missing tuning range comes with the AC-coupled varactor gates of the next design step. The core's layout and phase noise are not built yet. `signoff/pending` lists every open item with its reason.

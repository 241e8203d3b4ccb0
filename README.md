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

## CI time

`.ci/run` prints the wall and CPU time (user plus system, children included) of each of its steps. The table is a clean clone of commit d156326, the DC-coupled k = 62 core before the varactor network, run as `HOME= CI=true taskset -c 0,1 bash .ci/run` under GNU time on this machine (two cores of eight).

| step | wall (s) | CPU (s) |
|---|---|---|
| install | 1.7 | 1.5 |
| render and layout | 13.8 | 13.9 |
| tables | 6.3 | 10.5 |
| sizing rebuild | 172.0 | 329.8 |
| pytest | 308.1 | 614.6 |
| signoff run | 2089.2 | 3937.5 |
| whole run | 2591 (43 min 11 s) | 4908 (81.8 min) |

Inside `signoff run` the spec check took 1067 s and the faults 1022 s of wall time. That run ended in `SIGNOFF FAIL` on the lock, because `signoff/pending` held a row that the locked list does not allow; the row was taken out in the next commit. The figures of the network's commit are in the closing note of its issue and below once measured.

## State

The `bias` cell is drawn and clean in DRC, LVS and extraction. On the extracted netlist it meets every bias row at tt, ss and ff: `bias_drift` (7.4 % at worst against 15 %), `branch_ratio` (0.74 %), and the project's rows `bias_settle` (67 ns at worst), `bias_final` and `bias_retrigger` (50 ns at worst). With `en` low it draws 9.7 nA at ss, under the 10 nA of its stretch row. `doc/bias.rst` gives the figures and the run that made them.

The VCO core is sized by `python3 -m duibias.sizing specs/vco.toml` with the varactor's Q from the kit's RF card, and measured on the `vco_top` schematic by the `tune`, `tune_rf`, `startup` and `pd` benches, with an allowance for the tank wiring in place of extraction. Its varactor gates sit on one bus a side, AC-coupled to the tank by cap_cmim capacitors and biased at `vss` through an rhigh resistor, with a filtered switch that holds each bus while `en` is low and for about 50 to 60 ns after the edge; every band bench starts from the hold at the enable edge and measures after the release. The band holds on both varactor cards with more than 265 MHz to spare at every edge, and k = 99 is the greatest k under the current row. On the schematic every VCO row is met at tt, ss and ff except `tail_current` at ss (6.0 % against 5 %, where the hand stack stops at the gm/ID tables' floor): `core_current` (1.89 mA at most), `tune_low`, `tune_high`, `swing`, `startup`, `rf_swing` (0.84 Vpp at ss), `rf_band_low`, `rf_band_high`, `freq_settle` (143 ns at most) and `gate_stress` (1.62 V at most against 1.65 V). The start-up margin with the RF card's Q is still 1.24 at ss against the plan's 1.5, the gate-to-well voltage of the varactors passes 1.65 V, and with `en` low the core draws up to 129 nA at ss, over the 10 nA stretch row, mostly through the varactor wells into `vctrl`. `doc/vco.rst` gives the figures and the run that made them, `doc/varactor_bus.rst` the bus's hand checks, and `doc/crossings.rst` the crossing corners. The core's layout and phase noise are not built yet. `signoff/pending` lists every open item with its reason.

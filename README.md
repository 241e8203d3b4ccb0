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

`.ci/run` prints the wall and CPU time (user plus system, children included) of each of its steps. The table holds runs on clean clones on this machine under GNU time, each `HOME= CI=true taskset -c ... bash .ci/run`: commit d156326 (the DC-coupled k = 62 core) and commit df9e90f (the varactor network with the short hold) on two cores, and commit f4d46e7 (the long hold, the 1.04 MOhm bus resistor and the five-point `startup` bench with its references) on eight cores, where a study of four to five ngspice runs shared the machine for the first 18 minutes.

| step | d156326, 2 cores: wall / CPU (s) | df9e90f, 2 cores: wall / CPU (s) | f4d46e7, 8 cores: wall / CPU (s) |
|---|---|---|---|
| install | 1.7 / 1.5 | 1.7 / 1.7 | 4.0 / 3.2 |
| render and layout | 13.8 / 13.9 | 15.2 / 15.3 | 31.2 / 31.9 |
| tables | 6.3 / 10.5 | 9.7 / 15.7 | 15.1 / 26.4 |
| sizing rebuild | 172.0 / 329.8 | 483.7 / 881.6 | 729.1 / 2656.6 |
| pytest | 308.1 / 614.6 | 469.8 / 885.5 | 460.3 / 1986.6 |
| signoff run | 2089.2 / 3937.5 | 2928.4 / 5574.4 | 4497.8 / 24031.1 |
| whole run | 2591 (43 min 11 s) / 4908 (81.8 min) | 3908 (65 min 8 s) / 7374 (122.9 min) | 5738 (95 min 38 s) / 28736 (478.9 min) |

The f4d46e7 run ended in `SIGNOFF FAIL`, because `signoff/pending` listed `rf_swing`, `rf_band_low` and `rf_band_high` but not their schematic items (`rf_swing/schematic` and the like); the next commit adds those rows and changes nothing else that signoff runs. CI misses its budget (85 minutes of CPU, and the specification's 60 minutes on two cores) by far, and no two-core run of f4d46e7 fits in a session. Every band transient now runs 180 ns from the enable edge, through the 153 ns hold at ss, where it ran 86 ns with the short hold and 60 ns before the network, and `startup` runs ten decks a corner (five points at reltol 1e-4 and their 200 ns references) where it ran three. The startup-leg fault and the two R_T faults run `startup` and `tune` again at every corner. The hold's length is set by the carrier, so the levers left are in the benches: fewer `startup` points with references, the band runs of the sizing's confirmation and of pytest, and a cheaper fault run.

## State

The `bias` cell is drawn and clean in DRC, LVS and extraction. On the extracted netlist it meets every bias row at tt, ss and ff: `bias_drift` (7.4 % at worst against 15 %), `branch_ratio` (0.74 %), and the project's rows `bias_settle` (67 ns at worst), `bias_final` and `bias_retrigger` (50 ns at worst). With `en` low it draws 9.7 nA at ss, under the 10 nA of its stretch row. `doc/bias.rst` gives the figures and the run that made them.

The VCO core is sized by `python3 -m duibias.sizing specs/vco.toml` with the varactor's Q from the kit's RF card, and measured on the `vco_top` schematic by the `tune`, `tune_rf`, `startup` and `pd` benches, with an allowance for the tank wiring in place of extraction. Its varactor gates sit on one bus a side, AC-coupled to the tank by cap_cmim capacitors and biased at `vss` through a 1.04 MOhm rhigh resistor, with a filtered switch that holds each bus while `en` is low and for 114 to 153 ns after the edge at the locked corners. Every band bench starts from the hold at the enable edge and measures after the release, and `startup` judges the carrier from 250 ns after the edge against a reference run of the same point with the buses at their DC level. The sizing's band runs hold the band on both varactor cards with at least 270 MHz to spare at every edge, and k = 99 is the greatest k under the current row. On the schematic every VCO row is met at tt, ss and ff except `tail_current` at ss (6.0 % against 5 %, where the hand stack stops at the gm/ID tables' floor) and the three RF-card rows at ss, where the point at `vctrl` 0.6 V swings 0.793 Vpp against the 0.8 Vpp of `rf_swing` and the sweep counts as dead: `core_current` (1.87 mA at most), `tune_low`, `tune_high`, `swing`, `startup`, `freq_settle` (93 ns at most), `carrier_settle` (0.019 % at most against 0.1 %) and `gate_stress` (1.60 V at most against 1.65 V). The bus resistor's noise lies 4 dB over the sizing's limit, because the varactors' gate current caps the resistor. The start-up margin with the RF card's Q is still 1.24 at ss against the plan's 1.5, the gate-to-well voltage of the varactors passes 1.65 V, and with `en` low the core draws up to 129 nA at ss, over the 10 nA stretch row, mostly through the varactor wells into `vctrl`. `doc/vco.rst` gives the figures and the run that made them, `doc/varactor_bus.rst` the bus's hand checks, and `doc/crossings.rst` the crossing corners. The core's layout and phase noise are not built yet. `signoff/pending` lists every open item with its reason.

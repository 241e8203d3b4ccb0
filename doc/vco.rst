VCO core
========

The core is a complementary cross-coupled LC oscillator. An NMOS pair and a PMOS pair drive a tank between ``outp`` and ``outn``, which holds a spiral inductor and PMOS varactors and tunes from 7.09 to 7.52 GHz. The tank's loss sets how much current the pairs need to start and to reach the swing row, so the spiral's Q is the figure the rest of the sizing leans on.

Tank
----

Spiral
~~~~~~

The inductor is a symmetric octagonal spiral on TopMetal2 with two turns, joined by a TopMetal1 crossing, between ``outp`` and ``outn``. The kit's LVS deck recognises it as ``inductor2`` by its IND marker and text, and extracts four parameters with three terminals (LA, LB and the substrate). Our lumped model ``netlists/inductor2.spice`` takes exactly those names and units, so the schematic and the extracted netlist call the same subcircuit.

========= ================================================ ============ ======================
parameter meaning                                          shipped      in the netlist
========= ================================================ ============ ======================
w         track width                                      14 um        metres (``w=14u``)
s         spacing between turns                            2.1 um       metres
d         opening inside the inner turn, across flats      127.955 um   metres
nr_r      turns                                            2            count
========= ================================================ ============ ======================

Note that the kit's ``d`` is the inner opening, not the outer diameter. LVS measures the spiral's extent and subtracts 2 nr_r w + 2 (nr_r - 1) s, and the kit's reader scales ``w``, ``s`` and ``d`` from metres to um. The shipped spiral is 188.155 um across flats outside. Its targets are in the ``[tank]`` section of ``specs/vco.toml``.

Inductance
~~~~~~~~~~

We use the current-sheet expression of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE JSSC, 1999, section III), with the octagon's coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19::

    L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)

Here d_avg is the mean of the outer and inner diameters and rho = (d_out - d_in) / (d_out + d_in) is the fill ratio. For example, w = 10 um, s = 2 um, d = 100 um and two turns give d_out = 144 um, d_avg = 122 um, rho = 0.180 and L = 0.836 nH.

The sizing keeps w, s and the turns from the specification and solves d for the 1.06 nH target, between an opening of 100 um (room for the crossing) and an outer diameter of 300 um, then puts it on the 5 nm grid. A target outside that range stops with the equation and the amount, for example "the largest spiral (outer 300 um) gives 2.195 nH, 2.8 nH short of the target 5 nH". The track length is that of the centre line, 8 tan(pi/8) n d_avg (1047 um here), with the leads and the crossing left out.

Stated Q
~~~~~~~~

The Q is stated at 7.3 GHz and 27 degC. The metal loss is derived from the kit's TopMetal2 and the substrate loss is an allowance.

================================================================ ==================
step                                                             value
================================================================ ==================
TopMetal2 sheet resistance and thickness (kit's typical ITF)     0.011 ohm/sq, 3 um
resistivity, sheet resistance times thickness                    3.3e-8 ohm m
skin depth, sqrt(rho / (pi f mu0))                               1.070 um
DC resistance of the track                                       0.823 ohm
resistance at 7.3 GHz, rho l / (w delta (1 - exp(-t / delta)))   2.456 ohm
metal-loss Q, 2 pi f L / R                                       19.8
substrate allowance, a second loss in series                     Q = 50
stated Q, 1 / (1/19.8 + 1/50)                                    14.2
series resistance at 27 degC, 2 pi f L / Q                       3.43 ohm
================================================================ ==================

The skin-effect line puts the current in one skin depth at the lower face of the 3 um track, which raises the resistance to 2.98 times its DC value. This is the usual assumption of lumped spiral models and the pessimistic one. With the current shared by both faces the factor would be about 1.9 and the metal-loss Q near 32.

The substrate allowance is not derived. It puts 28 % of the loss in the substrate, and it is the weakest number of the tank until the drawn spiral is simulated with a field solver. Our stated Q of 14.2 is a little under the 15 that the budget studies used, and the VCO sizing must be checked against it.

The model's series resistance follows the aluminium's temperature coefficient of 3.5e-3/K from 27 degC through ``tc1`` on its resistors, so ngspice scales it with the circuit temperature. It is 4.60 ohm at 125 degC (x 1.343) and 2.62 ohm at -40 degC (x 0.766). This is the DC coefficient applied to the whole resistance. At 7.3 GHz the skin depth grows with the resistivity, so the metal's own resistance rises only by 1.195 to 125 degC and falls by 0.857 to -40 degC. The model is therefore pessimistic about loss when hot and optimistic when cold.

Capacitance
~~~~~~~~~~~

The track's oxide capacitance to the substrate is its area times the parallel-plate capacitance of the ten dielectric layers under TopMetal2 in the kit's typical ITF file (``libs.tech/parasitics/itf/sg13g2_typ.itf``). They are 11.63 um thick in all and give 3.18 aF/um2, close to the 3.233 aF/um2 in Magic's extraction deck for the same pair. The shipped track covers 14,665 um2, which gives 46.6 fF, and the model puts half of it at each end (23.3 fF from LA and from LB to ``sub``, 11.7 fF across the tank).

The model leaves out the fringe field at the track edges (31.2 aF/um for an isolated edge in Magic's deck, up to 65 fF for the shipped track) and the capacitance between turns. Whether these come from the model or from the extraction is open with the pending item ``misses:vco_spiral_capacitance_once``.

Model and its test
~~~~~~~~~~~~~~~~~~

``python3 -m duibias.render`` writes ``netlists/inductor2.spice`` from ``templates/inductor2.spice.j2``. The subcircuit computes L, the stated Q, R and C from its own parameters in ``.param`` expressions, with the same equations as ``duibias/sizing/tank.py``, so an extracted spiral of slightly different size gets its own values. R is split in two halves beside the inductor, and the capacitance sits at the two ends.

================================ ==================
shipped spiral                   value
================================ ==================
inductance, LA to LB             1.060 nH
stated Q at 7.3 GHz, 27 degC     14.2
series resistance, 27 degC       3.43 ohm
capacitance, LA and LB to sub    23.3 fF each
terminal L at 7.3 GHz            1.088 nH
terminal Q at 7.3 GHz            13.8
================================ ==================

The terminal figures are what the tank sees across LA and LB with ``sub`` grounded. The end capacitors, in series across the spiral, put its self-resonance near 45 GHz and raise the terminal L by 2.7 %.

``tests/test_tank.py`` runs the rendered netlist alone in ngspice, driven by an AC current from LA to LB with ``sub`` grounded. At 7.3 GHz it must give the Python model's terminal L and Q within 5 %, and today they agree to better than 1 ppm. A spiral drawn for 4.9 % more inductance fails that check. Two runs at 1 MHz hold the netlist's resistance at 125 degC to 1 + 3.5e-3 x 98 times its value at 27 degC (review finding 19). The same file checks Mohan's expression against the hand value above, the diameter solver in both directions, the skin depth and the specification's fields.

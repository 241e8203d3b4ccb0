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

``python3 -m duibias.render`` writes ``netlists/inductor2.spice`` from ``templates/inductor2.spice.j2``. The subcircuit computes L, the stated Q, R and C from its own parameters in ``.param`` expressions, with the same equations as ``duibias/spiral.py``, so an extracted spiral of slightly different size gets its own values. R is split in two halves beside the inductor, and the capacitance sits at the two ends.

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

Core
----

The NMOS pair M1, M2 and the PMOS pair M3, M4 run at minimum length in 2 um fingers, with the PMOS twice as wide. Both pairs carry the core current, so the tank sees a negative resistance of -2/(gm1 + gm3). The NMOS sources meet at node ``s``, which the tail holds. The two varactors (XVP, XVN) have drain and source on ``vctrl``, the n-well on ``vdd`` and their gates on a bus of their side, which a cap_cmim per group couples to the tank node (see "Varactor bias network"). Each is drawn as devices of three fingers, each device with its own diffusion and its gate contacted at both ends (see the varactor notes, "Grouping"). The schematic writes each side's groups and their coupling capacitors with ``m``, because that is the same circuit. No MIM capacitor is placed, because the pairs, the varactors and the 120 fF per node of spiral and wiring take the whole capacitance budget.

====================== ==============================================================
quantity               shipped value (``netlists/vco.json``)
====================== ==============================================================
inductance             1.060 nH, Q 14.2 at 7.3 GHz and 27 degC
NMOS pair              44 um each, 22 fingers of 2 um, L = 0.13 um
PMOS pair              88 um each, 44 fingers of 2 um, L = 0.13 um
varactor, each side    226.3 um, 38 devices of three 1.985 um fingers, L = 0.25 um
tail                   k = 99, M_T 396 um and M_R 4 um at L = 0.5 um
R_T                    16.0 ohm, four rppd pieces of 10 by 2.195 um in parallel
R_R                    1584 ohm, one rppd piece of 0.5 by 2.81 um
footer M_E             200 um in 5 um fingers, L = 0.13 um
====================== ==============================================================

The record before the varactor network (commit d156326) held k = 62, pairs of 64 and 128 um and 171.8 um of varactor on the tank nodes. Its figures stand beside the new core's under "Sign-off figures".

Every kit MOS line of the rendered netlists carries ``pre_layout=1`` explicitly, the kit's default for a schematic. Until the core is drawn, the schematic ``vco`` carries the layout allowance of the budget: 1 ohm of wiring in series with each end of the spiral (2 ohm in all, with the aluminium's 3.5e-3/K) and 96.7 fF from each tank node to ground, which with the spiral's own 23.3 fF makes 120 fF per node. These ideal elements must go when the extracted netlist takes over.

Varactor bias network
---------------------

The varactors' gates no longer sit on the tank nodes. Each side's varactor groups hang on one bus (``busp``, ``busn``), and each group's gate is coupled to its tank node by its own cap_cmim with the top plate on the tank. The bus is biased at ``vss`` through a filter resistor into the hold node (``holdp``, ``holdn``) and one rhigh serpentine from there to ``vss``. With its gate near 0 V, the varactor inverts once ``vctrl`` passes about 0.4 V, so its capacitance step lies in the middle of the control range instead of above 0.9 V, and the whole ratio of the device is used. The band then has range to spare, and the sizing's trim spends it on a balanced band with a larger varactor than the k = 62 core's (see "Start-up margin").

========================  ==================================================================================
part                      shipped (``netlists/vco.json``, ``network``)
========================  ==================================================================================
coupling                  one cap_cmim a group, 7.785 by 7.785 um, 92.2 fF, 38 a side (3.50 pF)
bus resistor              rhigh 0.5 um wide, 4 bodies of 80 um in one serpentine (``b=3``), 1.04 MOhm at tt
filter                    rhigh 1 by 1.92 um (3.0 kOhm) from the bus to the hold node, cap_cmim 11.18 um square (189 fF) to ``vss``
hold switch               sg13_lv_nmos 4 um in two fingers, L = 0.13 um, from the hold node to ``vss``
hold delay                rhigh 0.5 by 370.5 um (1.2 MOhm) from ``en`` into a 9.5 um cap_cmim (136.9 fF), one inverter
bus                       4.39 pF each, R C 4.58 us, hold time constant 17.6 ns by hand
========================  ==================================================================================

The coupling capacitor is five times the group's largest capacitance (``network.coupling_ratio``), so the bus follows the tank node with a divider of 0.8 to 0.9, depending on how far the varactors are inverted.

The bus resistor has a floor from its noise and a ceiling from the varactors' gate current. Above the bus pole its noise density is 4kT / (R (2 pi f C)^2), C being the bus's whole capacitance, and it modulates the frequency with the tuning gain K. Each bus moves half the tank with K / 2, so the two sides give L(f) = K^2 kT / (4 pi^2 R C^2 f^4). With the hand tuning curve at tt (``hand_gain_ghz_per_v``) and its steepest segment, 10 dB under the -100 dBc/Hz phase-noise row at 1 MHz needs 4.84 MOhm (``noise_floor_ohm``), or the plan's 1 MOhm (K / 1 GHz/V)^2 where that is larger. The thin-oxide varactors, however, pass a tunnelling current from their channel on ``vctrl`` into the bus, about 0.4 nA a side at tt and 0.8 nA at ff with ``vctrl`` at 0.6 V, rising to 5.7 and 11.4 nA at 1.2 V. The hold holds the bus at ``vss``, and after the release the bus drifts to I R above it, which moves the carrier away from where it was 250 ns after the edge. The sizing therefore caps R (``leak_ohm``) where, on every 0.1 V segment of ``vctrl`` at every locked corner, the hand curve's gain times the gate current (an operating-point sweep of one side's varactors with the gates at ``vss``) times R is at most 0.07 % of the carrier (``network.gate_offset_pct``). The cap binds at ff between 0.8 and 0.9 V and gives 1.04 MOhm. Its noise then lies at -106.0 dBc/Hz by hand, 4 dB over the sizing's limit and 6 dB under the row, so the plan's noise rule is broken and listed (``misses:vco_bus_noise_rule``). The hand cap is pessimistic, because the hand curve at ff still falls by 1.38 GHz/V between 0.8 and 0.9 V where the simulated one has flattened. The carrier itself is judged by the row ``carrier_settle`` (see "Frequency settling").

Hold switch and delay
~~~~~~~~~~~~~~~~~~~~~

At the enable edge the tank's common mode falls from ``vdd`` to about 0.75 V, and as the amplitude builds it rises again by 50 to 80 mV. The coupling capacitors carry both steps onto the bus, where they would decay with the bus's R C of about 4.6 us. A switch therefore holds each bus at ``vss`` while ``en`` is low and for a fixed delay after the edge. It sits behind the filter resistor, on the hold node, where a cap_cmim divides the bus swing by omega R C = 26 (``network.filter_attenuation``). On the bus itself the swing would take its drain about 0.35 V below ``vss`` every cycle, so an off NMOS would conduct on each negative half cycle and pull the bias (review finding 40). The filter branch loads the bus with about 1/R at the band, which the hand tank counts in the start-up margin.

``hold`` is the output of an inverter whose input, ``ramp``, charges from ``en`` through a 1.2 MOhm rhigh into a cap_cmim. While ``en`` is low, an NMOS on ``enb`` keeps ``ramp`` empty, so a short off time re-arms the full delay. The delay is set by the carrier. The edge kicks each bus about 0.4 V under ``vss``, the hold pulls it back with a time constant of about 13 ns, and the common mode keeps moving until the bias and the amplitude have settled. At ss the bus reaches its floor about 130 ns after the edge. The hold therefore lasts 141.6 ns at tt, 153.0 ns at ss, 114.0 ns at ff and 79.2 ns at ff, 1.26 V, 125 degC (Varactor bus hand checks), which releases the bus at its hold level at every locked corner and well before the carrier is judged at 250 ns. The release itself puts at most 0.1 mV on the bus at the locked corners (Design review, "Review of the longer hold and the smaller bus resistor"). The tune, tune_rf and band-trim runs start with ``en`` low, raise it at 1 ns and measure from 160 ns, after the release at every locked corner.

The hold level is ``vss``, and after the release each bus drifts with the bus's R C of 4.6 us to where the gate current settles it. With the core at rest that is 0.40 mV at tt and 0.75 mV at ff with ``vctrl`` at 0.6 V, and 2.7 to 10.2 mV at 1.2 V, where the varactors are fully inverted and the gain is under 0.1 GHz/V (Varactor bus hand checks). The ``startup`` bench's reference holds each bus at that level, so the row ``carrier_settle`` counts the drift.

Start-up margin
---------------

The pairs are sized for the small-signal margin (gm1 + gm3)/2 Rp at the low end of the band (``vctrl`` = 1.2 V), where Rp is lowest. Rp holds the spiral's series resistance at the corner's temperature, the 2 ohm of wiring at the same temperature and the varactors' loss. The varactor's capacitance comes from the quasi-static table and its Q from the RF card's table at the drawn grouping, both at the static node voltage, and its parallel conductance omega C/Q is scaled to the tank's frequency as omega squared, as a channel's loss goes. gm comes from the gm/ID tables at the static point, with each pair device at V_GS = V_DS. The sizing starts at 20 fingers and adds two until every locked corner reaches the specification's margin or the pairs reach ``core.fingers_max``.

With the varactor network the varactors sit behind their coupling capacitors, so the tank sees their capacitance in series with the coupling and their conductance reduced by the square of the divider, plus the filter resistor's conductance through the same divider (``core.coupled_mean``). The bus swings around 0 V, which the tables now cover down to -0.5 V.

=====================================  ======  ======  ======  =========================
low end, hand (``netlists/vco.json``)  tt      ss      ff      k = 62, gates on the tank
=====================================  ======  ======  ======  =========================
static core current (mA)               1.313   0.892   1.695   1.124 / 1.002 / 1.163
varactor Q at the tank, at f           26.4    24.4    28.4    9.1 / 10.9 / 6.8
Rp of the spiral and wiring (ohm)      375     290     472     320 / 243 / 426
Rp of the tank (ohm)                   307     246     374     241 / 201 / 278
margin (gm1 + gm3)/2 Rp                2.28    1.24    3.58    1.83 / 1.24 / 2.36
=====================================  ======  ======  ======  =========================

The network raised the varactors' Q at the tank about threefold, but it did not raise the margin at ss. The k search walks k up to the current row, and each pass sizes the pairs for the margin at the hand varactor of its k. At k = 99 the hand gives 150 um and pairs of 22 fingers, which meet 1.5 by hand at that width, while the band trim then takes the varactor to 226.3 um, because the two edges have 270 MHz of slack each and the trim balances them. The larger varactor loads the tank, and the margin at ss falls to 1.24. The ss static current is also low, 0.89 mA, because the tail sits in triode there. The case stays listed as ``misses:vco_margin_budget``. The hand varactor is 34 % under the trimmed one at this k, which ``tests/test_core.py`` holds as an expected failure (``misses:vco_hand_varactor``). Re-sizing the pairs after the trim, or using the band's excess range for a fixed capacitor instead of more varactor, would move the margin and has not been tried.

On the k = 62 core, the varactor's Q in the table was the RF card's at 7.3 GHz scaled to the hand's tank frequency f (6.4 to 6.5 GHz at the low end) as omega squared, so it is higher than the card's at 7.3 GHz (7.7, 9.4 and 5.9 at tt, ss and ff, with the gate at the static node voltage of 0.69, 0.63 and 0.78 V). The budget asks for 1.5 at every corner, and ss reached 1.24 on the k = 62 record (1.25 on the k = 61 record that the attempts below started from). The spiral's hot resistance is the larger part of the loss there, and the varactors take the tank's Rp from 243 to 201 ohm. Wider pairs raise the margin only slowly, because their capacitance lowers the frequency and with it the spiral's Rp, and they take the tuning range that the band needs, so ``core.fingers_max`` holds them at 32. More current raises it slowly too, and it pulls the top of the band down at ff (see "Tail" below). We made three attempts, each a run of ``python3 -m duibias.sizing`` on a copy of ``specs/vco.toml``:

=====================================  =============================================================
attempt                                figures
=====================================  =============================================================
1. k searched at pairs of 32 and 64    ss margin 1.25 at k = 61, where the band holds. k = 62, 63 and
   fingers (the shipped search)        64 miss the band's margin by 0.4, 2 and 3 MHz. The oscillating
                                       current is only 1.33 mA at ss.
2. pairs of 36 and 72 fingers, k = 62  ss margin 1.30 by hand, but no varactor meets the band: at
                                       131 um the top at ff is 7.436 GHz and the bottom 7.108 GHz,
                                       against 7.55 and 7.06 GHz with the edge margin.
3. spiral track 22 um instead of 14    stated Q 17.7 instead of 14.2. ss margin 1.40 at k = 62, where
   (same 1.06 nH)                      the band misses by about 10 MHz, and 1.32 at k = 52, where it
                                       holds. The run was stopped before k = 53 to 56 were tried.
=====================================  =============================================================

Attempts 2 and 3 ran before the band runs took the tune bench's noise (review finding R2), which moves the edges by 9 to 14 MHz, so their band figures are those of the earlier trim. None reaches 1.5 with every row met. The third gains 0.07 at the cost of a larger spiral whose own capacitance (41.5 against 23.3 fF per end) was taken out of the wiring allowance, which flatters it, so the shipped core keeps the 14 um track. The case stays listed as ``misses:vco_margin_budget`` with the shipped figure, 1.24 at ss. The sign-off row that the margin protects is ``rf_swing`` (see "Varactor loss"). The record carries the margin's target and shortfall (``margin_target``, ``margin_shortfall``), and ``tests/test_core.py`` holds the shortfall as an expected failure.

The hand margin is held to simulation in ``tests/test_core.py``. From the margin on the quasi-static card, the sizing derives the differential resistance that, placed across the tank, stops the core at ss (484 ohm). A transient with a resistor 20 % under it must die and one 20 % over it must oscillate.

Tail
----

The static hand current solves the stack at the symmetric point: each pair device at V_GS = V_DS for half the current, M_T below them with R_T and the footer in its source, and the M_T gate at the voltage that ``itail`` sets on M_R and R_R. ``itail`` comes from an ngspice operating point of the bias cell with M_R and R_R as its load at each corner, because review finding 12 showed that an output's current depends on its voltage. The gm/ID tables reach down to 0.05 V drain-source, since the hand stack puts M_T at 0.10 V drain-source at ss.

k is set at the locked corners. Each pass of the sizing sizes the pairs at one k, trims the varactor on transients on both varactor cards (see "Band on both cards") and reads the oscillating core current of every corner from the same runs. A k holds when both cards' bands meet their edges with the specification's margin, the RF card's swing at ss with ``vctrl`` at 1.2 V reaches ``core.rf_swing_min_vpp`` (0.8 Vpp, the ``rf_swing`` row) and the current stays 5 % under the 2.0 mA row. While some k holds, the passes step up from ``tail.k_start`` and then halve the step between the greatest k that held and the least above it. While none holds, they walk one step at a time from the least band shortfall, the lower k first, and stop where the shortfall grows on both sides or the RF swing at ss falls under its floor. On the k = 62 core, with its gates on the tank, the band and the RF swing at ss set k, not the current: a larger swing at ff held the varactors deeper in inversion for more of the cycle, so the top of the band at ff fell as k grew, while less current starved the RF swing at ss. With the varactor network the band holds at every k tried, so the current row sets k. The shipped specification steps k by 8 from 61: k = 61, 69, 77, 85 and 93 hold, k = 101 draws 1.923 mA at tt, over the 1.9 mA that the row less its 5 % margin allows, and the halving gives 97 and 99, which hold. Eight passes end the search at k = 99, which draws 1.891, 1.745 and 1.861 mA at tt, ss and ff while it oscillates. The k = 62 core drew 1.27 to 1.35 mA. The higher current follows from the sizing's rule that k is the greatest that holds, and it buys swing and RF swing at ss, not start-up margin (see "Start-up margin").

The ff, 1.26 V, 125 degC crossing is recorded and binds nothing. With the bias 5.5 % high its static hand current is 2.93 mA, and a transient of the sizing with the bias cell in the deck reads 3.05 mA oscillating, the higher of ``vctrl`` 0 and 1.2 V (``peak_static_ma`` and ``peak_oscillating_ma``). Both pass the 2.0 mA row by half again, against 2.21 and 2.12 mA on the k = 62 core, so the crossing is listed as ``misses:vco_peak_crossing_current``.

=========== ============== ============== ==================== =================
corner      ``itail``      static, hand   static, ngspice      oscillating
=========== ============== ============== ==================== =================
tt          22.46 uA       1.313 mA       1.292 mA             1.891 mA
ss          25.54 uA       0.892 mA       0.945 mA             1.745 mA
ff          21.02 uA       1.695 mA       1.673 mA             1.861 mA
=========== ============== ============== ==================== =================

At ss the hand stack puts M_T at 0.050 V drain-source, the floor of the gm/ID tables, where its solver stops, while ngspice puts it deeper in triode and draws 6.0 % more, over the 5 % of ``tail_current``. A linear extension of the tail device's current under the floor (its current goes with its drain voltage there) gives 0.953 mA by hand, within 0.8 % of ngspice, but it also raises the hand margin at ss, so the pairs come out at 20 fingers instead of 22 and the record would need a new search. We tried it on the committed record with ``--confirm``, which refused it for that reason, and left it out. The row is listed with the miss (``misses:vco_tail_hand_triode``).

The oscillating column is the mean supply current of the sizing's band transients, the higher of ``vctrl`` 0 and 1.2 V at ff and ``vctrl`` 1.2 V at tt and ss. The ngspice column is the operating point that the ``tune`` bench prints for ``tail_current``, in the sign-off run named under "Sign-off figures". The resistor tail for the tail study of the next release is sized to the same static current at tt: 58.5 ohm.

Tuning
------

The hand band takes the varactor averaged over the swing of its gate and the pairs' capacitance averaged over their own swing, from the gm/ID tables scaled to the drawn devices. The tables hold a single 2 um finger with its own diffusions, while the pairs are drawn as 22 and 44 fingers that share them. One AC run at 7.3 GHz of each drawn pair device against the same width in single fingers, at the static V_GS = V_DS (``core.finger_factors``), gives the ratio of cgg, cgd and cdd, 0.64 to 0.85 at tt. Before this, the hand band read 7 to 9 % low, which the notes put down to the pairs' capacitance at the balanced point. Averaging over the swing moved it by under 1 %, while the drawn-device ratio brought it within about 1 %: the k = 62 core's small-signal resonance by hand became 7.777 and 6.668 GHz at ``vctrl`` 0 and 1.2 V at tt against 7.675 and 6.579 GHz from an AC run of the whole ``vco_top`` (a one-off deck outside the tree), where it had been 7.149 and 6.259 GHz. On a trial record of the network (25 groups, 2.3 pF a side) the hand band came within 0.1 to 1.0 % of the band transients at the three corners. ``tests/test_core.py`` holds the record's hand band at tt to two transients within 3 %.

The band edges leave a few fF per node, so the sizing still trims the varactor on simulated band edges: transients from the enable edge, measured after the varactor bus is released, at ff with ``vctrl`` at 0 for the top and at every corner with ``vctrl`` at 1.2 V for the bottom, each on both varactor cards, with secant steps until the binding top and the binding bottom have the same slack within 5 MHz. The trim keeps whole groups of three fingers and moves the finger width (1.985 um here) to reach a width between whole groups. The runs take the noise source of the ``tune`` bench, because the same density sampled every 2 ps instead of 10 ps put the edges 9 to 14 MHz higher (review finding R2). After two steps the two edges' lines also tell whether any width can meet both. Where none can, the trim takes one step to the width of equal slack and keeps the least miss. Each pass of the k search now starts from the hand varactor of its own k and sizes its pairs there, so that the search and its confirmation in CI agree. The hand value at k = 99 is 150 um and the trim's 226.3 um (see "Start-up margin"). The k search ran with the band window of the short hold (from 66 ns). After the hold was lengthened, k = 99 was trimmed again at the 160 ns window with the sizing's own start, pairs, trim and completion, and the search over k was not run again, so the record's passes at other k carry their figures from the 66 ns window.

Band on both cards
------------------

The ``tune`` bench keeps the varactor card that goes with the drawn device, and ``tune_rf`` the kit's RF card, which adds the channel's loss (see "Varactor loss"). Silicon has the loss, so both bands count. At each corner the bottom of the band is the higher of the two cards' bottoms and the top the lower of the two tops, and the trim balances the binding edges. With the gates on the buses the RF card binds both edges at every corner. ``netlists/vco.json`` names the card, the frequency and the slack of each binding edge (``band_edges``) and the worst miss (``band_shortfall``). The figures below are the sizing's own band runs of the shipped record, from the enable edge and measured from 160 ns, with the slack against the specification's edges less the 30 MHz margin (7.55 and 7.06 GHz).

======  ================================  ================================
corner  bottom, ``vctrl`` 1.2 V           top, ``vctrl`` 0
======  ================================  ================================
tt      6.7337 GHz, RF card, +326.3       8.0006 GHz, RF card, +450.6
ss      6.7903 GHz, RF card, +269.7       8.1540 GHz, RF card, +604.0
ff      6.6308 GHz, RF card, +429.2       7.8222 GHz, RF card, +272.2
======  ================================  ================================

Slack is in MHz. In these runs the band holds on both cards with more than 269 MHz to spare at each edge, where the k = 62 core with its gates on the tank missed by 38.1 MHz at the ff top and by 33.5 MHz at the tt bottom. ``misses:vco_band_both_cards`` is gone. The spare range is more than the crossings and the layout are expected to take, and part of it could be given back as a fixed capacitor or a smaller coupling ratio for the start-up margin (see "Start-up margin").

Simulator step
--------------

The band benches and the sizing's runs use gear integration at 2 ps. At tt we ran the ``vctrl`` 0 and 1.2 V points of the ``tune`` deck that signoff composes (``signoff sim signoff/duibias.toml tune --schematic --corner tt`` on commit c0dbcda, the k = 61 record) alone at other steps, outside the tree, and measured them with the bench's own functions:

=========  ========  ============  ===============  ===========  ===============
``vctrl``  step      f (GHz)       against 1 ps     swing (Vpp)  against 1 ps
=========  ========  ============  ===============  ===========  ===============
0 V        2 ps      7.7406        -8.02 MHz        1.6851       -0.26 %
0 V        1.5 ps    7.7445        -4.07 MHz        1.6873       -0.13 %
0 V        1 ps      7.7486                         1.6894
1.2 V      2 ps      7.0593        -6.42 MHz        1.4953       -0.23 %
1.2 V      1.5 ps    7.0624        -3.35 MHz        1.4974       -0.09 %
1.2 V      1 ps      7.0658                         1.4988
1.2 V      0.5 ps    7.0676        +1.89 MHz        1.5002       +0.10 %
=========  ========  ============  ===============  ===========  ===============

The 2 ps step reads both edges low, the bottom by 6.4 MHz as review finding 36 found. That is more than 3 MHz, a tenth of the edge margin, while the swing moves by only 0.26 %. A low top is on the safe side, but a low bottom flatters ``tune_low``. The error falls about as the square of the step, and 1 ps itself still reads the bottom about 2 MHz low against 0.5 ps. A 1 ps point costs 1.5 times the CPU of a 2 ps one (36.6 against 24.1 s), and CI's budget has no room for that in ``tune``, ``tune_rf`` and ``startup``. We therefore keep 2 ps and carry the difference in the sizing's edge margin: of the 30 MHz that ``band.edge_margin_ghz`` holds beyond each edge, up to 8.5 MHz at the bottom is the step's, which leaves about 21 MHz for the layout and the models.

Sign-off figures
----------------

The figures below are from ``signoff run signoff/duibias.toml`` in ``.ci/run`` on a clean clone of commit f4d46e7 (``taskset -c 0-7``), on the ``vco_top`` schematic with the layout allowance, because the core has no layout yet. signoff keeps each row open in ``signoff/pending`` even where the schematic meets it. The column "short hold" is the same k = 99 core before the hold was lengthened and the bus resistor cut, from the clean-clone CI run of commit 5b9a6dc, whose band benches measured from 66 ns. ``make plots`` draws the tuning curves from the last run.

=================== ============================ ============================ ===================
figure              tt / ss / ff                 tt / ss / ff, short hold     row
=================== ============================ ============================ ===================
f_low_ghz           6.701 / 6.781 / 6.591        6.703 / 6.785 / 6.591        at most 7.09 GHz
f_high_ghz          8.063 / 8.238 / 7.863        8.058 / 8.239 / 7.854        at least 7.52 GHz
swing_vpp           1.839 / 1.447 / 1.990        1.859 / 1.446 / 2.013        at least 0.8 Vpp
idd_core_ma         1.870 / 1.751 / 1.832        1.891 / 1.744 / 1.862        at most 2.0 mA
itail_err_pct       1.61 / 6.01 / 1.28           1.61 / 6.01 / 1.28           at most 5 %
gate_stress_v       1.583 / 1.509 / 1.604        1.607 / 1.532 / 1.624        at most 1.65 V
t_settle_ns         30.29 / 40.96 / 23.28        29.95 / 40.95 / 23.29        at most 250 ns
f_settle_ns         83.76 / 92.89 / 76.00        300 / 300 / 300 (see text)   at most 250 ns
carrier_err_pct     0.015 / 0.019 / 0.012        0.512 / 0.708 / 0.326        at most 0.1 %
rf swing_vpp        1.603 / dead / 1.730         1.618 / 0.840 / 1.755        at least 0.8 Vpp
rf f_low_ghz        6.734 / dead / 6.631         6.735 / 6.795 / 6.631        at most 7.09 GHz
rf f_high_ghz       8.000 / dead / 7.822         7.997 / 8.156 / 7.815        at least 7.52 GHz
hand margin         2.28 / 1.24 / 3.57           2.28 / 1.24 / 3.58           1.5, the plan's
=================== ============================ ============================ ===================

The short hold's ``f_settle_ns`` and ``carrier_err_pct`` are those of the present ``startup`` bench run on that core (scratch runs of ``python3 -m duibias.startup`` outside the tree, named in the message of commit 31f9225): against its settled references the carrier never came within 0.1 % at ``vctrl`` 0.3 and 0.6 V, so each corner read the run's 300 ns. The bench of that time, which took the last 40 ns of the run as the final value, had read 111.52 / 79.62 / 143.06 ns.

On the signed-off card every band row is met at every corner. On the RF card the ss point at ``vctrl`` 0.6 V swings 0.793 Vpp from 160 ns, where the varactor's channel is lossiest, under the 0.8 Vpp of ``rf_swing``. The bench counts a point under the row as dead, so the ss sweep fails ``rf_swing``, ``rf_band_low`` and ``rf_band_high``, which are listed. The short hold read 0.840 Vpp there from 66 to 82 ns, while the bias was still settling. A scratch run of the same point on the netlist of commit 2b5c819 with the new window, outside the tree, read 0.7996 Vpp, so most of the loss is the later window and 6.6 mV is the bus's new level. The sizing checks the RF swing at ss only at ``vctrl`` 1.2 V (1.186 Vpp), and k is held by the core current at tt and ff. The core draws up to 1.87 mA. ``tail_current`` misses at ss, where the hand stack cannot follow M_T under the gm/ID tables' 0.05 V drain-source floor (see "Tail"). The gate stress, taken over each point's measured window, stays under 1.65 V.

.. image:: tuning_tt.png
.. image:: tuning_ss.png
.. image:: tuning_ff.png

The capacitance step now lies between 0.3 and 0.9 V. A PLL designer should take the gain of each segment from the table below (same run).

======================== ======== ======== ======== ===========================
segment of ``vctrl``     tt       ss       ff       short hold, tt / ss / ff
======================== ======== ======== ======== ===========================
0 to 0.3 V (GHz/V)       -1.084   -1.134   -1.085   -1.168 / -1.256 / -1.127
0.3 to 0.6 V             -2.070   -2.438   -1.923   -2.079 / -2.462 / -1.916
0.6 to 0.9 V             -1.291   -1.180   -1.171   -1.191 / -1.037 / -1.114
0.9 to 1.2 V             -0.095   -0.106   -0.059   -0.080 / -0.091 / -0.051
======================== ======== ======== ======== ===========================

Over 0.2 to 1.0 V the gain of the three segments that lie inside it runs from 1.08 to 2.44 GHz/V, a spread of 2.3 to 1 across corners, where the k = 62 core spread 0.11 to 2.16 GHz/V. The last segment is nearly flat, because the varactors are fully inverted above 0.9 V. The hand curve at tt (``hand_gain_ghz_per_v``) peaks at 2.20 GHz/V in 0.6 to 0.7 V, against 2.07 GHz/V over 0.3 to 0.6 V in the run, and the bus resistor's noise floor is taken from the hand peak.

The ``tune`` bench prints ``gate_stress_v``, the largest gate-to-channel voltage of the varactors over the measured window of every point, held by the project's row ``gate_stress`` to the 1.65 V that the SG13G2 process specification (section 2.2, PMOS) allows the thin-oxide PMOS at 125 degC. The template names the probed gate nodes, now ``busp`` and ``busn`` inside the core, and the deck writes each sample's largest ``abs(v(gate) - v(vctrl))``. A dead point reads 1000 V, which fails the row as every other figure of the sweep does. Over the whole run from the enable edge, and from the gate to the n-well on ``vdd``, the voltages are higher. The Varactor bus hand checks give both, and the gate to the well over the window reaches 1.765 V at ff with ``vctrl`` 0, which is listed as ``misses:varactor_gate_well_stress`` (review V2).

Varactor loss
-------------

The ``tune`` bench keeps the card that goes with the drawn varactor, whose Q is in the thousands. The ``tune_rf`` bench runs the same sweep with both varactors on the kit's RF card, at the drawn grouping, and the project's rows ``rf_swing``, ``rf_band_low`` and ``rf_band_high`` judge its swing and band as ``swing``, ``tune_low`` and ``tune_high`` judge those of ``tune``. signoff runs it as the command ``python3 -m duibias.tune_rf`` once for each corner, with its header and the netlist it simulates, so the bench follows the extracted netlist once the core is drawn. The command:

1. finds the varactors by their terminals: every sg13_lv_pmos whose drain and source are on ``vctrl``, whatever its name, with the side taken from its gate: a tank node itself, or a bus whose coupling capacitors all reach one tank node. On an extracted netlist the wire resistors cut a net into pieces, so the pieces of a subcircuit are joined through its plain resistors first, and drain and source may sit on two pieces of ``vctrl``. Each side must hold the record's count of groups (38) with the drawn finger width and length within 1 %. A device that LVS merged is split back into its drawn groups, and anything else ends the bench with an error that names the line;
2. scales m of each side so that the RF card's capacitance at 10 MHz, averaged over the gate swinging 0.35 V about 0 V (0.5 V about 0.6 V where the gates sit on the tank) with ``vctrl`` at 1.2 V, equals the drawn card's, in one ``.ac`` run with the corner's models. The RF card carries the kit's RF device's extra capacitance, which the drawn device does not have. m scales the capacitance and the loss together, so the group keeps its Q;
3. measures the match on the rewritten netlist itself: one rewritten group's lines against one drawn group at the same biases, printed as ``c_scale_err_pct``. Beyond 1 % the bench fails. A copy of the rewritten netlist with m 10 % high on one side reads about +10 % (``tests/test_rfcard.py``);
4. runs the five points of the sweep on the rewritten netlist, the top of ``vctrl`` first, and a reference point at ``vctrl`` 1.2 V on the unchanged netlist with one resistor ``rloss`` between ``outp`` and ``outn``. The resistor is 2/G, with G the mean over the reference's own swing of omega C / Q of one side's varactors, C from the signed-off card's table and Q from the RF card's, scaled to the reference's frequency as omega squared, as the sizing's margin takes it. Behind the coupling capacitors G is taken at the bus's swing and reduced by the square of the divider, and the filter resistor stays out of it, because the reference's netlist holds it. Its first run takes the swing, common mode and frequency of the RF sweep's top point, and it runs again, up to four times, until its resistor agrees with its own swing within 2 %. It has no DC path;
5. prints the figures of ``tune``, the reference's frequency, resistor and offset, and fails when the lowest frequency lies more than 1 % from the reference. A point that does not oscillate prints a swing of 0, which fails the rows. The reference gives a frequency and no row, so it counts as running from 0.2 V of differential amplitude, half the swing row's.

The figures are from the same run (``build/signoff/duibias/spec/tune_rf/<corner>/command.log``).

=========================  ==========  ==========  ==========  ===========================
figure                     tt          ss          ff          short hold, tt / ss / ff
=========================  ==========  ==========  ==========  ===========================
f at ``vctrl`` 0 (GHz)     8.000       8.154       7.822       7.997 / 8.156 / 7.815
f at ``vctrl`` 0.9         6.770       6.820       6.658       6.767 / 6.821 / 6.656
f at ``vctrl`` 1.2         6.734       6.790       6.631       6.735 / 6.795 / 6.631
reference at 1.2 V         6.732       6.786       6.632       6.734 / 6.790 / 6.632
low end against reference  +0.03 %     dead        -0.01 %     +0.03 / +0.06 / -0.02 %
reference's resistor       2077 ohm    2029 ohm    2179 ohm    2079 / 2031 / 2180 ohm
scale on m                 0.846       0.845       0.847       0.846 / 0.845 / 0.846
``c_scale_err_pct``        -0.0000     -0.0000     0.0000      -0.0001 / -0.0001 / 0.0001
smallest swing (Vpp)       1.603       0.793       1.730       1.618 / 0.840 / 1.755
largest current (mA)       1.888       dead        1.863       1.911 / 1.772 / 1.894
=========================  ==========  ==========  ==========  ===========================

Every reference stood after its first run, and the low end lies within 0.1 % of it where the sweep lives: behind the coupling capacitors the varactors' loss reaches the tank reduced, and the bus swings less than the tank, so the RF card's own large-signal dynamics move the low end little. At ss the point at ``vctrl`` 0.6 V swings 0.793 Vpp, under the row and the bench's floor, so the sweep counts as dead there and ``rf_swing``, ``rf_band_low`` and ``rf_band_high`` fail at ss (see "Sign-off figures"). Its frequency and swing are read from the waveform of that run, outside the bench.

The review's ss case with the shunt taken at the static bias (finding 32) is kept in ``tests/test_tune_rf_reference.py``, now with the network's loss. With the gates on the bus the static shunt (1.19 Vpp) no longer kills the reference, and the averaged one swings 1.17 Vpp. The case as the review wrote it, that the static shunt must die, therefore fails and stays listed (``misses:tune_rf_reference_ss_floor``). The bench is not affected.

Start-up and power-down
-----------------------

Start-up bench
~~~~~~~~~~~~~~

The ``startup`` bench is five decks, ``benches/startup0.sp`` to ``startup4.sp``, one for each of ``vctrl`` = 0, 0.3, 0.6, 0.9 and 1.2 V, and a reference deck for each, ``startup_ref0.sp`` to ``startup_ref4.sp``. Each point solves the operating point of ``vco_top`` with ``en`` low, raises ``en`` at 10 ns and runs for 300 ns after the edge, writing ``v(outp) - v(outn)``. A symmetric core never leaves its balanced point in a noiseless simulation, and a kick at the edge rings down in about 0.4 ns, long before the tail current arrives. The decks therefore drive the tank's own thermal current, 4kT/Rp with Rp from the sizing record, across ``outp`` and ``outn`` for the whole run as a trrandom source with a new value every 10 ps. Each deck sets ``.option seed=11``, because trrandom repeats only with a seed in the deck. Integration is gear with steps of at most 3 ps, where ``tune`` takes 2 ps (see below), and with reltol 1e-4. At the default reltol of 1e-3 a released bus drifted by about 26 uV/ns in our runs, an error of the solution that shrinks with the step (about 8.5 uV/ns at 1 ps) and would move the carrier by 0.05 % in 100 ns. At 1e-4 the drift is about 2 uV/ns for 1.2 times the CPU.

The reference of a point is the same core settled, so that the carrier can be judged against where it ends up and not against the end of a 300 ns run, while the buses still have their R C of microseconds to go. The command adds a 1 kOhm bypass and a voltage source beside each bus resistor to a copy of the netlist it is given (``RREFP`` and ``VREFP`` beside the resistor on ``holdp``, and the same on ``holdn``). It finds the resistors by their connections, as an rhigh from ``vss`` to the node that an rhigh filter joins to a bus of varactor gates, and it fails where a side holds no such resistor or more than one. The reference deck opens the bypasses, solves the operating point with ``en`` high, sets each source to its bus's level there, closes the bypasses and runs 200 ns from that point with ``en`` high. The bus then settles through 4 kOhm in tens of ns, and the mean frequency of the whole cycles in the last 40 ns is the point's settled frequency. The level is the bus's with the core at rest. Under the swing the mean gate current differs, and that difference is left out.

signoff runs the bench as a command, ``python3 -m duibias.startup``, once for each corner. It includes signoff's header (models, temperature, supply) and the netlist in each deck and runs the ten decks side by side, each in its own folder on one thread. A missing header, netlist or deck, a netlist without its bus resistors, or an ngspice error ends it with a non-zero exit. It then measures the waveforms. A cycle runs from one rising zero crossing of the difference to the next, and its amplitude is half its peak-to-peak value. The settled amplitude is the mean cycle amplitude over the last 40 ns. ``t_settle_ns`` of a point is the time from the edge to the start of the final stretch in which every cycle amplitude stays within 10 % of the settled amplitude. The entry into the band is interpolated between the last cycle outside it and the first inside. A point whose settled amplitude is under 0.4 V, or whose last 40 ns hold fewer than 100 cycles, has not started, and it reads the run length of 300 ns so that a dead core fails the row. A start at 250 ns is still followed by the 40 ns window of the settled amplitude. The command prints every point and the worst of them as ``t_settle_ns``. A missing or garbled waveform, or a reference that does not oscillate, makes it exit with an error. The crossings study renders the same decks and measures them with the same function.

The figures below are from ``signoff run signoff/duibias.toml -j 5`` on this tree before its commit, on the ``vco_top`` schematic, with the k = 62 core's worst for comparison. The core settles well inside the 250 ns row. Most of the time passes before the bias and the tail current are up. The growth from the noise floor to full amplitude then takes a few nanoseconds.

======  ==============================================  ========  ===============
corner  ``t_settle_ns`` at 0 / 0.3 / 0.6 / 0.9 / 1.2 V  worst ns  k = 62, worst
======  ==============================================  ========  ===============
tt      29.90 / 30.29 / 29.52 / 29.03 / 28.91           30.29     21.05
ss      36.13 / 38.49 / 40.45 / 40.94 / 40.96           40.96     29.96
ff      23.28 / 22.97 / 21.89 / 22.15 / 22.11           23.28     15.90
======  ==============================================  ========  ===============

The single deck that the bench was before this change ran the three points in turn and continued the trrandom sequence from one point to the next, so its second and third points saw other noise. Its ``signoff sim ... startup --schematic`` runs gave 18.70 and 20.42 ns at tt and 29.49 ns at ss for the last two points. The step was first tried by a one-off script outside the tree on the k = 55 record, which rendered the tt deck with ``vctrl`` at 1.2 V at other steps: 3 ps steps gave 20.40 ns against 20.42 ns, while 4 ps steps delayed the growth by almost 10 ns (29.89 ns). For the CI repair the whole bench ran at 3 ps on a copy of commit 1e17706 (``signoff sim signoff/duibias.toml startup --schematic``, outside the tree): ``t_settle_ns`` moved from 20.985 to 21.046 ns at tt, from 29.833 to 29.959 ns at ss and from 15.889 to 15.898 ns at ff, at most 0.13 ns, and the CPU of a corner fell from about 400 s to 260 to 300 s. The start-up-leg fault read 257.49 ns at tt against 257.44 ns at 2 ps, so it is still caught there. The cycle amplitude that the measure reads needs no finer step, so the bench runs at 3 ps. ``tune`` keeps 2 ps, because its band edges move by more than 3 MHz even then (see "Simulator step").

Frequency settling
~~~~~~~~~~~~~~~~~~

A duty-cycled radio needs the carrier on frequency after the enable edge, not only at full amplitude, so the ``startup`` command also prints two frequency figures against each point's settled frequency from its reference. ``f_settle_ns``, held by the project's row ``freq_settle`` to 250 ns, is the time from the edge until the frequency, averaged over a sliding window of 20 whole cycles between rising zero crossings, stays within 0.1 % of the settled frequency to the end of the run. Each average is dated at its later crossing, when a counter would read it. A point that never starts, by the rule of ``t_settle_ns``, or whose last average lies outside the band, reads the run length of 300 ns. ``carrier_err_pct``, held by the project's row ``carrier_settle`` to 0.1 %, is the largest distance of those averages from the settled frequency among the ones dated from 250 ns after the edge to the end of the run. A point that never starts reads 100 %. The worst of the five points is each figure.

The figures below are from the same sign-off run. The k = 62 core's, with its gates on the tank, were measured by ``signoff sim signoff/duibias.toml startup --schematic`` on a clone of commit dd9d8cb against the mean of the last 40 ns of each run.

======  ===============================================  ==============================================  ========================
corner  ``f_settle_ns`` at 0 / 0.3 / 0.6 / 0.9 / 1.2 V   ``carrier_err_pct`` at the same points          k = 62, ``f_settle_ns``
======  ===============================================  ==============================================  ========================
tt      60.95 / 82.64 / 83.76 / 65.61 / 38.34            0.0024 / 0.0101 / 0.0147 / 0.0081 / 0.0009      62.42 / 61.44 / 65.16
ss      37.87 / 86.38 / 92.89 / 54.50 / 42.00            0.0019 / 0.0167 / 0.0193 / 0.0050 / 0.0020      35.80 / 35.19 / 32.81
ff      73.01 / 76.00 / 70.38 / 66.61 / 64.38            0.0063 / 0.0059 / 0.0124 / 0.0102 / 0.0046      68.96 / 68.34 / 72.66
======  ===============================================  ==============================================  ========================

Every point comes within 0.1 % of its settled frequency by 93 ns, while the bus is still held, and the carrier from 250 ns stays within 0.02 % of it at every locked corner. The middle of the control range settles last, because its gain is the steepest (about 2 GHz/V). The settled frequencies of the references at 0.6 V are 7.1152, 7.1598 and 6.9615 GHz at tt, ss and ff. Both rows hold with the bus held until the bias has settled and released at its hold level, and with the bus resistor small enough that the gate current's drift after the release stays inside the row. After ``en`` was low for 2 ns or 20 ns following 250 ns on, the carrier at 0.6 V stays within 0.020 % of the settled frequency from 250 ns at every locked corner (Varactor bus hand checks).

Growth time constant
~~~~~~~~~~~~~~~~~~~~

Once the pairs' negative conductance exceeds the tank's, the amplitude grows as exp(t G / 2 C_diff), with G = (gm1 + gm3)/2 - 1/Rp, so the amplitude's growth time constant is 2 C_diff/G. Halving the seed current therefore delays the settling by 2 C_diff/G ln 2. ``tests/test_core.py`` checks this at tt with ``vctrl`` at 1.2 V, with two 100 ns runs that differ only in the noise current. ``core.growth_constant`` takes C_diff, Rp and the margin of the small-signal tank from the sizing record (quasi-static varactors, at the static point). The figures are from ``python3 -m pytest -s tests/test_core.py -k noise`` on commit d7b3342.

==============================================  =====================
quantity                                        value
==============================================  =====================
C_diff, Rp and margin from the sizing record    599 fF, 326 ohm, 2.44
C_diff/G                                        135 ps
t_settle, full and half noise current           20.716 and 20.915 ns
delay                                           199 ps
2 C_diff/G ln 2                                 188 ps
C_diff/G ln 2                                   94 ps
==============================================  =====================

The first version of the test took tau as C_diff/G, which is the time constant of the stored energy, and missed by a factor of two. It stays in the test file as an expected failure and is listed in ``signoff/pending``. On the k = 99 record with the varactor network, half the noise moved ``t_settle`` by -126 ps against 2 C_diff/G ln 2 = 156 ps, so the second test fails too and is listed (``misses:startup_noise_delay``). There the settling is set by the tail current's arrival and the hold rather than by the growth from the noise floor, and the hand check no longer isolates the growth.

Crossings
~~~~~~~~~

``python3 -m duibias.studies.vco_crossings`` runs ``tune``, ``tune_rf`` and the ``startup`` decks with their references at every crossing of the plan, on the schematic, and writes the table of the crossing notes. It was not run again after the hold was lengthened and the bus resistor cut to 1.04 MOhm, so its figures below are those of the short hold. On the k = 99 record with the varactor network (the tree of commit abf5c5a with the changes that became df9e90f), the band of ``tune`` holds at every crossing, from 6.564 to 6.833 GHz at the bottom and 7.767 to 8.250 GHz at the top, where the k = 64 record missed it at three crossings by up to 85 MHz. The core starts at every crossing within 52.4 ns (ss, 1.14 V, -40 degC). ``tune_rf`` does not oscillate at ss, 1.14 V, -40 degC with ``vctrl`` at 0.6 V, where the varactor's channel is lossiest in the middle of its step, and at ff and 125 degC the core draws 2.653 mA (1.14 V) and 3.051 mA (1.26 V) while it oscillates, over the 2.0 mA row, because k is now the greatest under the row at the locked corners. Each is listed in ``signoff/pending``.

Power-down
~~~~~~~~~~

``benches/pd.sp`` holds ``en`` low and prints the current of ``vdd`` and ``vdda`` together at each of the three ``vctrl`` points, and each value is judged by the stretch row of 10 nA. The figures are from the same signoff run.

======  =========  ===========  ===========  ========================
corner  vctrl 0 V  vctrl 0.6 V  vctrl 1.2 V  k = 62, 0 / 0.6 / 1.2 V
======  =========  ===========  ===========  ========================
tt      3.86 nA    3.85 nA      3.84 nA      4.04 / 3.53 / 3.36
ss      128.93 nA  79.62 nA     20.28 nA     105.09 / 67.24 / 22.11
ff      2.88 nA    2.88 nA      2.88 nA      2.95 / 2.03 / 1.69
======  =========  ===========  ===========  ========================

While ``en`` is low the hold switch keeps both buses and their hold nodes at ``vss``. In review (V-round, "Review of the varactor bias network" in ``doc/design_review.rst``) the network added no measurable current with ``en`` low, the bus and the hold node sitting within 60 uV of ``vss``. The ss figure at ``vctrl`` 0 V grew with the varactor, from 171.8 to 226.3 um, whose n-wells on ``vdd`` leak into ``vctrl``.

On the earlier sizing (k = 55, varactors of 180 um as one device, 108.41 nA at ss and ``vctrl`` 0 V), a one-off script outside the tree ran the ``pd`` deck with each source and the tail nodes printed on their own, which splits the ss figure at ``vctrl`` 0 V. Of the 98.3 nA from ``vdd``, 77.6 nA leaves through ``vctrl``: the varactors' p+ drains and sources sit on ``vctrl`` and their n-well on ``vdd``, so each well junction is reverse biased by the whole supply at 125 degC. The other 20.6 nA passes the tail stack. With M_T and the footer both off, the node between them rises to 0.13 V, and the 200 um footer at 0.13 um passes that current with its gate at ``vss``. The bias draws 10.2 nA from ``vdda``. The stretch row is missed at ss and listed. Even with ``vctrl`` at 1.2 V the tail and the bias alone exceed it. A switched well for the varactors and a longer footer would change the plan's core, so they are left for a design review. The k = 62 core reads 105.09 nA there, with 171.8 um of varactor and a 248 um M_T, and was not split again.

Planted faults
~~~~~~~~~~~~~~

Two faults of the plan are held against the VCO rows, each by two ``[[fault]]`` entries. ``tests/faults/tail_resistor_doubled.patch`` lengthens every R_T segment in ``netlists/vco.json`` until its resistance doubles with the heads counted (``tests/test_core.py`` checks the ratio at all three resistor corners), and leaves the sizing record's static current as it was. ``tests/faults/startup_leg_removed.patch`` takes the injector out of the bias, as for ``bias_settle``. The figures are from the fault runs of the sign-off run named under "Sign-off figures", on patched copies of the tree and the ``vco_top`` schematic.

=======================  ========================  ==============  ==============  ==============
fault                    row                       tt              ss              ff
=======================  ========================  ==============  ==============  ==============
none                     ``swing``                 1.839 Vpp       1.447 Vpp       1.990 Vpp
R_T doubled              ``swing``                 1.597 Vpp       1.218 Vpp       1.768 Vpp
none                     ``tail_current``          1.61 %          6.01 %          1.28 %
R_T doubled              ``tail_current``          13.58 %         3.36 %          20.74 %
none                     ``startup``               30.29 ns        40.96 ns        23.28 ns
start-up leg removed     ``startup``               260.96 ns       175.46 ns       300 ns
=======================  ========================  ==============  ==============  ==============

The doubled R_T lowers the ss swing by 16 %, which leaves it 418 mV over the 0.8 Vpp row, so the swing entry survives at every corner and is listed. ``tail_current`` catches the fault at tt and ff. At ss the unfaulted core already reads 6.01 % against the hand value, over the row, so signoff counts the entry as catching nothing, and with the fault ss reads 3.36 %, because the fault moves the static current towards the low hand value; both are listed (``duibias:faults:tail_resistor_doubled_current``, ``misses:tail_resistor_doubled_current_ss``). On the k = 62 core the entry caught the fault at every corner (15.41, 11.58 and 17.82 %). Without its start-up leg the bias still starts from leakage, fastest at ss where it is hot, so ``startup`` catches that fault at tt and ff but not at ss. ``bias_settle`` catches it at every corner.

Studies outside CI
------------------

The pre-layout and spiral-Q studies below ran on the record before the band runs of the sizing took the ``tune`` bench's noise (review finding R2), with the varactor gates on the tank. That record held k = 64 and 163.2 um of varactor, against the k = 61 record of commit d7b3342 with 164.0 um, and ``tune`` put its band edges 12 to 15 MHz lower (the top at ff 7.538 against 7.553 GHz, the bottom at tt 7.047 against 7.059 GHz). The studies were not run again on the k = 61, k = 62 or k = 99 record. Each section names the commit it ran on.

Pre-layout capacitance
----------------------

The kit's MOS cards carry a ``pre_layout`` switch, 1 by default, which stands in for the layout's capacitance. On the quasi-static cards that the benches use it lengthens the gate's capacitance length (``dlq``) and its overlap (``lov``) in ``sg13g2_moslv_parm.lib``. The schematic keeps it at 1. An extracted netlist sets it to 0 with the drawn ``as``, ``ad``, ``ps`` and ``pd``, and takes that capacitance from the extraction instead. We switch it off on the pairs (``XM1`` to ``XM4``) and the varactors (``XVP``, ``XVN``) of ``vco`` for a first guess of the band that the extracted core will show.

The figures were made by ``python3 -m duibias.studies.prelayout`` (``make prelayout``) on commit 224029c. It renders ``tune`` from ``netlists/vco.json`` and runs it on the ``vco_top`` schematic at the locked corners, with models, temperature and supply put in front as in the crossings study. The two runs of a corner differ only in the six ``pre_layout=0`` words. The last column judges the four figures against the locked rows (``f_low_ghz`` at most 7.09 GHz, ``f_high_ghz`` at least 7.52 GHz, ``swing_vpp`` at least 0.8 Vpp, ``idd_core_ma`` at most 2 mA).

======  ==========  =======  =======  =====  ======  =====
corner  pre_layout  f low    f high   swing  I core  rows
                    GHz      GHz      Vpp    mA
======  ==========  =======  =======  =====  ======  =====
tt      1           7.047    7.728    1.53   1.309   meets
tt      0           8.047    8.899    1.73   1.294   miss
ss      1           6.977    7.852    1.30   1.403   meets
ss      0           8.014    9.046    1.59   1.391   miss
ff      1           6.972    7.538    1.64   1.291   meets
ff      0           7.961    8.681    1.79   1.275   miss
======  ==========  =======  =======  =====  ======  =====

The change from pre_layout 1 to 0 is given below, together with the change of capacitance from each tank node to ground that the same frequency step takes with the spiral's 1.06 nH. Both runs keep the layout allowance of 96.68 fF on each node, so the extracted band should sit near the pre_layout 0 run, moved by what the extraction adds beyond that allowance.

======  ======  ======  =====  ======  =============  ==============
corner  f low   f high  swing  I core  node C, f low  node C, f high
        MHz     MHz     mVpp   uA      fF             fF
======  ======  ======  =====  ======  =============  ==============
tt      +1000   +1171   +203   -15     -224.3         -196.7
ss      +1037   +1194   +295   -12     -237.7         -191.2
ff      +989    +1143   +152   -16     -229.1         -206.9
======  ======  ======  =====  ======  =============  ==============

Tolerance to the spiral's Q
---------------------------

The spiral's stated Q of 14.18 rests on a substrate allowance of Q 50 that is not derived (see "Stated Q"). We look for the lowest stated Q at which ``tune`` and ``tune_rf`` still meet their rows at every locked corner. The gap down to it is what the field solver's figure for the drawn spiral may take away.

The figures were made by ``python3 -m duibias.studies.spiral_q`` (``make spiral-q``) on the tree of commit f95023d with changes not yet committed. Each step writes a copy of ``netlists/inductor2.spice`` with ``qstated`` held at the step's Q, so that the series resistance is 2 pi f L / Q at 7.3 GHz and 27 degC, with L and the tc1 of the model unchanged. The copy takes the place of the rendered model in the ``vco_top`` cells, and ``tune`` and ``tune_rf`` run at tt, ss and ff as in the crossings study. The rows are those of sign-off (``f_low_ghz`` at most 7.09 GHz, ``f_high_ghz`` at least 7.52 GHz, ``swing_vpp`` at least 0.8 Vpp, ``idd_core_ma`` at most 2 mA, ``rf_swing_vpp`` at least 0.8 Vpp). The band check of ``tune_rf`` is shown in the last column but not judged, because it already fails at tt and ff at the shipped Q (see "Varactor loss"). The search tries the shipped Q and 6 first, then bisects between them on a grid of 0.25, on the assumption that a lower Q never helps a row.

====  ========  ==========  =====
step  stated Q  R, 27 degC  rows
                ohm
====  ========  ==========  =====
1     14.18     3.429       meets
2     6.00      8.103       miss
3     10.00     4.862       miss
4     12.00     4.052       miss
5     13.00     3.740       meets
6     12.50     3.890       miss
7     12.75     3.813       miss
====  ========  ==========  =====

The rows hold down to a stated Q of 13.00 (3.74 ohm at 27 degC). The first failing Q is 12.75 (3.81 ohm), with the misses listed below.

- ss: the core does not oscillate at ``vctrl`` 1.2 V in ``tune_rf``.

The figures at the lowest passing and the first failing Q are given below.

========  ======  ======  ======  =====  ======  ========  =======  =====
stated Q  corner  f low   f high  swing  I core  RF swing  RF band  rows
                  GHz     GHz     Vpp    mA      Vpp
========  ======  ======  ======  =====  ======  ========  =======  =====
13.00     tt      7.058   7.743   1.49   1.311   1.22      fails    meets
13.00     ss      6.960   7.860   1.23   1.403   0.81      fails    meets
13.00     ff      6.991   7.555   1.61   1.294   1.41      fails    meets
12.75     tt      7.061   7.746   1.48   1.311   1.21      fails    meets
12.75     ss      6.954   7.861   1.21   1.403   dead      dead     miss
12.75     ff      6.995   7.559   1.60   1.294   1.41      fails    meets
========  ======  ======  ======  =====  ======  ========  =======  =====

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

Core
----

The NMOS pair M1, M2 and the PMOS pair M3, M4 run at minimum length in 2 um fingers, with the PMOS twice as wide. Both pairs carry the core current, so the tank sees a negative resistance of -2/(gm1 + gm3). The NMOS sources meet at node ``s``, which the tail holds. The two varactors (XVP, XVN) have their gate on a tank node, drain and source on ``vctrl`` and the n-well on ``vdd``. Each is drawn as devices of three fingers, each device with its own diffusion and its gate contacted at both ends (see the varactor notes, "Grouping"). No MIM capacitor is placed, because the pairs, the varactors and the 120 fF per node of spiral and wiring take the whole capacitance budget.

====================== ==============================================================
quantity               shipped value (``netlists/vco.json``)
====================== ==============================================================
inductance             1.060 nH, Q 14.2 at 7.3 GHz and 27 degC
NMOS pair              64 um each, 32 fingers of 2 um, L = 0.13 um
PMOS pair              128 um each, 64 fingers of 2 um, L = 0.13 um
varactor, each side    164.0 um, 27 devices of three 2.025 um fingers, L = 0.25 um
tail                   k = 61, M_T 244 um and M_R 4 um at L = 0.5 um
R_T                    16.0 ohm, four rppd pieces of 10 by 2.195 um in parallel
R_R                    977 ohm, one rppd piece of 0.5 by 1.63 um
footer M_E             200 um in 5 um fingers, L = 0.13 um
====================== ==============================================================

Every kit MOS line of the rendered netlists carries ``pre_layout=1`` explicitly, the kit's default for a schematic. Until the core is drawn, the schematic ``vco`` carries the layout allowance of the budget: 1 ohm of wiring in series with each end of the spiral (2 ohm in all, with the aluminium's 3.5e-3/K) and 96.7 fF from each tank node to ground, which with the spiral's own 23.3 fF makes 120 fF per node. These ideal elements must go when the extracted netlist takes over.

Start-up margin
---------------

The pairs are sized for the small-signal margin (gm1 + gm3)/2 Rp at the low end of the band (``vctrl`` = 1.2 V), where Rp is lowest. Rp holds the spiral's series resistance at the corner's temperature, the 2 ohm of wiring at the same temperature and the varactors' loss. The varactor's capacitance comes from the quasi-static table and its Q from the RF card's table at the drawn grouping, both at the static node voltage, and its parallel conductance omega C/Q is scaled to the tank's frequency as omega squared, as a channel's loss goes. gm comes from the gm/ID tables at the static point, with each pair device at V_GS = V_DS. The sizing starts at 20 fingers and adds two until every locked corner reaches the specification's margin or the pairs reach ``core.fingers_max``.

=====================================  ======  ======  ======
low end, hand (``netlists/vco.json``)  tt      ss      ff
=====================================  ======  ======  ======
static core current                    1.109   0.995   1.146 mA
varactor Q, RF card, at f              8.9     10.8    6.7
Rp of the spiral and wiring            326     247     434 ohm
Rp of the tank                         246     205     284 ohm
margin (gm1 + gm3)/2 Rp                1.85    1.25    2.39
=====================================  ======  ======  ======

The varactor's Q in the table is the RF card's at 7.3 GHz scaled to the hand's tank frequency f (6.4 to 6.5 GHz at the low end) as omega squared, so it is higher than the card's at 7.3 GHz (7.7, 9.4 and 5.9 at tt, ss and ff, with the gate at the static node voltage of 0.69, 0.63 and 0.78 V). The budget asks for 1.5 at every corner, and ss reaches 1.25. The spiral's hot resistance is the larger part of the loss there, and the varactors take the tank's Rp from 247 to 205 ohm. Wider pairs raise the margin only slowly, because their capacitance lowers the frequency and with it the spiral's Rp, and they take the tuning range that the band needs, so ``core.fingers_max`` holds them at 32. More current raises it slowly too, and it pulls the top of the band down at ff (see "Tail" below). We made three attempts, each a run of ``python3 -m duibias.sizing`` on a copy of ``specs/vco.toml``:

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

Attempts 2 and 3 ran before the band runs took the tune bench's noise (review finding R2), which moves the edges by 9 to 14 MHz, so their band figures are those of the earlier trim. None reaches 1.5 with every row met. The third gains 0.07 at the cost of a larger spiral whose own capacitance (41.5 against 23.3 fF per end) was taken out of the wiring allowance, which flatters it, so the shipped core keeps the 14 um track. The case stays listed as ``misses:vco_margin_budget`` with the shipped figure, 1.25 at ss. The sign-off row that the margin protects is ``rf_swing`` (see "Varactor loss"), and it is met. The record carries the margin's target and shortfall (``margin_target``, ``margin_shortfall``), and ``tests/test_core.py`` holds the shortfall as an expected failure.

The hand margin is held to simulation in ``tests/test_core.py``. From the margin on the quasi-static card, the sizing derives the differential resistance that, placed across the tank, stops the core at ss (484 ohm). A transient with a resistor 20 % under it must die and one 20 % over it must oscillate.

Tail
----

The static hand current solves the stack at the symmetric point: each pair device at V_GS = V_DS for half the current, M_T below them with R_T and the footer in its source, and the M_T gate at the voltage that ``itail`` sets on M_R and R_R. ``itail`` comes from an ngspice operating point of the bias cell with M_R and R_R as its load at each corner, because review finding 12 showed that an output's current depends on its voltage. The gm/ID tables reach down to 0.05 V drain-source, since the hand stack puts M_T at 0.10 V drain-source at ss.

k is set at the locked corners. Each pass of the sizing sizes the pairs at one k, trims the varactor on transients (below) and reads the oscillating core current of every corner from the same runs. A k holds when some varactor meets both band edges with the specification's margin and the current stays 5 % under the 2.0 mA row. The passes step k from ``tail.k_start`` by ``tail.k_step`` and then halve the step between the greatest k that held and the least that did not. The band, not the current, sets k. A larger swing at ff holds the varactors deeper in inversion for more of the cycle, so the top of the band at ff falls as k grows, while the current at the locked corners is only 1.24 to 1.33 mA at k = 61. From 64 in steps of 1 the search took four passes (64, 63, 62 and 61). The shipped specification starts at 61, which reproduces the record in two passes (61 holds and 62 does not).

The ff, 1.26 V, 125 degC crossing is recorded and binds nothing. With the bias 5.5 % high its static hand current is 2.17 mA, and a transient of the sizing with the bias cell in the deck reads 2.09 mA oscillating, the higher of ``vctrl`` 0 and 1.2 V (``peak_static_ma`` and ``peak_oscillating_ma``). Both pass the 2.0 mA row, so the crossing is listed as ``misses:vco_peak_crossing_current``.

=========== ============== ============== ==================== =================
corner      ``itail``      static, hand   static, ngspice      oscillating
=========== ============== ============== ==================== =================
tt          22.47 uA       1.109 mA       1.103 mA             1.256 mA
ss          25.56 uA       0.995 mA       0.982 mA             1.333 mA
ff          21.03 uA       1.146 mA       1.129 mA             1.241 mA
=========== ============== ============== ==================== =================

The oscillating column is the mean supply current of the sizing's band transients, the higher of ``vctrl`` 0 and 1.2 V at ff and ``vctrl`` 1.2 V at tt and ss. The ngspice column is the operating point that the ``tune`` bench prints for ``tail_current``, in the sign-off run on commit d7b3342. The resistor tail for the tail study of the next release is sized to the same static current at tt: 144 ohm.

Tuning
------

The hand band uses the pairs' capacitance at the static point and the varactor averaged over the swing. It comes out about 10 % low against the transients, because the pairs' capacitance while switching is less than at the balanced point. The band edges leave a few fF per node, so the sizing trims the varactor on simulated band edges: a 40 ns transient at ff with ``vctrl`` at 0 for the top and one at every corner with ``vctrl`` at 1.2 V for the bottom, with secant steps until both edges have the same slack within 5 MHz. One group of three fingers moves the edges by about 25 and 55 MHz, more than their 30 MHz margin, so the trim keeps whole groups and moves the finger width (2.025 um here). The runs take the noise source of the ``tune`` bench, because the same density sampled every 2 ps instead of 10 ps put the edges 9 to 14 MHz higher (review finding R2). After two steps the two edges' lines also tell whether any width can meet both, and a band that cannot be met stops the pass. The hand value of 78 um became 164.0 um. ``tests/test_core.py`` holds the hand band at tt to two such transients within 10 %. On commit d7b3342 the hand gave 6.420 to 7.181 GHz against 7.059 to 7.740 GHz, 9.1 % and 7.2 % low, which is close to that tolerance.

Sign-off figures
----------------

The figures below are from ``signoff run signoff/duibias.toml`` on commit d7b3342, on the ``vco_top`` schematic with the layout allowance, because the core has no layout yet. signoff therefore reports each row as met on the schematic and keeps it open in ``signoff/pending``. ``make plots`` draws the tuning curves from the same run.

=================== ========= ========= ========= ===================
figure              tt        ss        ff        row
=================== ========= ========= ========= ===================
f_low_ghz           7.059     6.975     6.989     at most 7.09 GHz
f_high_ghz          7.741     7.861     7.553     at least 7.52 GHz
swing_vpp           1.495     1.250     1.607     at least 0.8 Vpp
idd_core_ma         1.255     1.346     1.239     at most 2.0 mA
itail_err_pct       0.49      1.31      1.45      at most 5 %
=================== ========= ========= ========= ===================

The thinnest margins are the band edges: the top at ff has 33 MHz to spare and the bottom at tt 31 MHz, about 4 fF per node either way. The tuning range at tt is 7.059 to 7.741 GHz. The swing at ss is 1.25 Vpp against the row's 0.8 Vpp, up from 1.10 Vpp with k = 55. The core draws at most 1.35 mA, well under the 1.9 mA that the row's 5 % margin leaves, because the band holds k down. The sizing's trim put both edges 30 MHz beyond the rows, and ``tune`` reads them within 3 MHz of that.

.. image:: tuning_tt.png
.. image:: tuning_ss.png
.. image:: tuning_ff.png

The tuning is flat below 0.6 V and steep between 0.9 and 1.2 V, where the varactors invert. A PLL designer should take the gain of each segment from the table below.

======================== ======== ======== ========
segment of ``vctrl``     tt       ss       ff
======================== ======== ======== ========
0 to 0.3 V (GHz/V)       -0.122   -0.113   -0.126
0.3 to 0.6 V             -0.122   -0.111   -0.132
0.6 to 0.9 V             -0.369   -0.632   -0.266
0.9 to 1.2 V             -1.658   -2.100   -1.354
======================== ======== ======== ========

Varactor loss
-------------

The ``tune`` bench keeps the card that goes with the drawn varactor, whose Q is in the thousands. The ``tune_rf`` bench runs the same sweep with both varactors on the kit's RF card, at the drawn grouping, and the project's row ``rf_swing`` holds its smallest swing to 0.8 Vpp. signoff runs it as the command ``python3 -m duibias.tune_rf`` once for each corner, with its header and the netlist it simulates, so the bench follows the extracted netlist once the core is drawn. The command:

1. finds XVP and XVN by instance name and refuses a netlist without exactly one of each, a varactor whose drain and source are on different nets, and a line without a plain ``m=``;
2. scales m of both varactors so that the RF card's capacitance at 10 MHz, averaged over the gate swinging 0.5 V about 0.6 V with ``vctrl`` at 1.2 V, equals the drawn card's, in one ``.ac`` run with the corner's models. The RF card carries the kit's RF device's extra capacitance (17 to 28 % at three 2 um fingers), which the drawn device does not have. m scales the capacitance and the loss together, so the group keeps its Q;
3. runs the five points of the sweep on the rewritten netlist (``benches/tune_rf0.sp`` to ``tune_rf4.sp``) and a reference point at ``vctrl`` 1.2 V on the unchanged netlist (``benches/tune_rf_ref.sp``), three ngspice processes at a time on one thread each, with the transient, noise, seed and integration of ``tune``;
4. prints the figures of ``tune`` and the reference frequency, and fails when the lowest frequency lies more than 1 % from the reference. The check was meant to show that the scaling holds the capacitance, but the loss itself raises the low end too (see below). A point that does not oscillate prints a swing of 0, which fails the row.

The figures are from the same signoff run (``build/signoff/duibias/spec/tune_rf/<corner>/command.log``).

=========================  ==========  ==========  ==========
figure                     tt          ss          ff
=========================  ==========  ==========  ==========
f at ``vctrl`` 0 (GHz)     7.737       7.838       7.565
f at ``vctrl`` 0.9         7.606       7.655       7.442
f at ``vctrl`` 1.2         7.158       6.908       7.136
reference at 1.2 V         7.059       6.974       6.989
low end against reference  +1.40 %     -0.96 %     +2.10 %
scale on m                 0.835       0.835       0.836
smallest swing (Vpp)       1.220       0.831       1.408
largest current (mA)       1.259       1.346       1.252
=========================  ==========  ==========  ==========

The core now oscillates on the RF card at every corner, at ss with 0.83 Vpp at the low end, where k = 55 gave none. That is only 31 mV over the row, and the spiral-Q study below shows how little room it leaves. The bench's own check fails at tt and ff, though, so signoff takes no ``rf_swing`` there, and the row stays open. The offset is not the scaling's. The scaled varactor holds the drawn card's capacitance at 10 MHz within 1 % (``tests/test_tune_rf.py``), and small-signal at 7 GHz the RF card holds only 1 to 5 % less than at 10 MHz, the most just above the threshold (a one-off run outside the tree of one group at each corner). Most of it is the loss itself. The lossy tank swings less (1.41 against 1.61 Vpp at ff), so the varactors spend less of the cycle in full inversion and the low end rises. The review of the repair loaded the signed-off card with a resistor of the varactors' large-signal conductance instead, and that alone moved the low end by +1.89 % at ff and +0.96 % at tt on the previous record (k = 64), against +2.10 % and +1.51 % on the RF card. The channel's own dynamics add the remaining 0.2 to 0.5 %. Three one-off runs outside the tree of the ff point at ``vctrl`` 1.2 V, also on the previous record, show how the offset moves with m:

=========================================================  ==========  =========
varactor on the RF card at ff, ``vctrl`` 1.2 V              f (GHz)     against
=========================================================  ==========  =========
scaled as shipped, m = 22.55 (0.835 of 27)                 7.119       +2.10 %
m = 24.3, 7.8 % more than the drawn card's capacitance     7.041       +0.98 %
unscaled, m = 27                                           6.924       -0.69 %
drawn card (the reference)                                 6.972
=========================================================  ==========  =========

A scaling that met the 1 % check would put capacitance back that the drawn device does not have, and any correctly scaled lossy bench lies above a lossless reference, so the check as written cannot pass at tt and ff. We keep the bench as the issue specified it and list the case (``misses:vco_rf_varactor``). A reference point that carries the loss, or a large-signal check of one scaled group, would test the scaling alone, and is left to a change of the plan. The check was also tried with the capacitance matched at a gate voltage of 0.6 V alone, on the earlier sizing with two-finger groups, which gave +0.85 % at tt and +2.57 % at ff. The finding matters for the band. On silicon the low end may sit 1.5 to 2 % above what ``tune`` shows, more than the 43 MHz (0.6 %) that ``tune_low`` leaves at tt, and the band's re-centring on the extracted netlist must allow for it.

Start-up and power-down
-----------------------

Start-up bench
~~~~~~~~~~~~~~

The ``startup`` bench is three decks, ``benches/startup0.sp`` to ``startup2.sp``, one for each of ``vctrl`` = 0, 0.6 and 1.2 V. Each solves the operating point of ``vco_top`` with ``en`` low, raises ``en`` at 10 ns and runs for 400 ns after the edge, writing ``v(outp) - v(outn)``. A symmetric core never leaves its balanced point in a noiseless simulation, and a kick at the edge rings down in about 0.4 ns, long before the tail current arrives. The decks therefore drive the tank's own thermal current, 4kT/Rp with Rp from the sizing record, across ``outp`` and ``outn`` for the whole run as a trrandom source with a new value every 10 ps. Each deck sets ``.option seed=11``, because trrandom repeats only with a seed in the deck. Integration is gear with steps of at most 2 ps, as in ``tune``.

signoff runs the bench as a command, ``python3 -m duibias.startup``, once for each corner. It includes signoff's header (models, temperature, supply) and netlist in each deck and runs the three decks side by side, each in its own folder on one thread, so a corner takes about a third as long as one deck holding the three points in turn (``signoff sim signoff/duibias.toml startup --schematic --corner tt``: 3 min 14 s with the three decks, 10 min 35 s with the single deck before this change). A missing header, netlist or deck, or an ngspice error, ends it with a non-zero exit. It then measures the three waveforms. A cycle runs from one rising zero crossing of the difference to the next, and its amplitude is half its peak-to-peak value. The settled amplitude is the mean cycle amplitude over the last 40 ns. ``t_settle_ns`` of a point is the time from the edge to the start of the final stretch in which every cycle amplitude stays within 10 % of the settled amplitude. The entry into the band is interpolated between the last cycle outside it and the first inside. A point whose settled amplitude is under 0.4 V, or whose last 40 ns hold fewer than 100 cycles, has not started, and it reads the run length of 400 ns so that a dead core fails the row. The command prints every point and the worst of them as ``t_settle_ns``. A missing or garbled waveform makes it exit with an error. The crossings study renders the same three decks and measures them with the same function.

The figures below are from ``signoff run signoff/duibias.toml`` on commit d7b3342, on the ``vco_top`` schematic. The core settles well inside the 250 ns row. Most of the time passes before the bias and the tail current are up. The growth from the noise floor to full amplitude then takes a few nanoseconds, and at tt and ff the amplitude overshoots by up to 11 % while the bias settles, which sets ``t_settle_ns`` there.

======  =========  ===========  ===========  ========  ==================
corner  vctrl 0 V  vctrl 0.6 V  vctrl 1.2 V  worst ns  amplitude at 1.2 V
======  =========  ===========  ===========  ========  ==================
tt      19.44      19.49        20.63        20.63     0.75 V
ss      26.43      26.35        29.09        29.09     0.62 V
ff      15.22      23.56        15.74        23.56     0.80 V
======  =========  ===========  ===========  ========  ==================

The single deck that the bench was before this change ran the three points in turn and continued the trrandom sequence from one point to the next, so its second and third points saw other noise. Its ``signoff sim ... startup --schematic`` runs gave 18.70 and 20.42 ns at tt and 29.49 ns at ss for the last two points. The step was tried by a one-off script outside the tree, which rendered the tt deck with ``vctrl`` at 1.2 V at other steps: 3 ps steps gave 20.40 ns against 20.42 ns and ran in 168 s (a 2 ps point takes about 210 s), while 4 ps steps ran in 68 s but delayed the growth by almost 10 ns (29.89 ns), so the 2 ps steps stay.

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

The first version of the test took tau as C_diff/G, which is the time constant of the stored energy, and missed by a factor of two. It stays in the test file as an expected failure and is listed in ``signoff/pending``.

Crossings
~~~~~~~~~

``python3 -m duibias.vco_crossings`` runs ``tune``, ``tune_rf`` and the three ``startup`` decks at every crossing of the plan, on the schematic, and writes the table of the crossing notes. On commit f3c7359, which holds the record before the band runs took the tune bench's noise (k = 64 and 163.2 um of varactor against the shipped k = 61 and 164.0 um), the core starts at every crossing and every ``vctrl`` point, within 39.6 ns at worst (ss, 1.14 V, -40 degC), and oscillates on the RF card everywhere with at least 0.84 Vpp. The band does not hold at three crossings. At ss, 1.14 V and -40 degC the bottom edge is 7.175 GHz, 85 MHz over the row, and at ff and 125 degC the top edge is 7.473 GHz at 1.14 V and 7.453 GHz at 1.26 V, 47 and 67 MHz under it. Cooling ss moves its bottom edge up by 198 MHz (from 6.977 GHz) and heating ff moves its top edge down by 85 MHz (from 7.538 GHz), while the locked corners leave 18 to 43 MHz at the edges. Covering the crossings would need more tuning range, which the capacitance budget does not have, so the misses are listed rather than mended. At ff and 125 degC the core also draws 2.179 mA (1.26 V) and 2.010 mA (1.14 V) while it oscillates, over the 2.0 mA row, and ``tune_rf``'s low end lies outside its 1 % check at four of the five crossings, as at tt and ff. Each is listed in ``signoff/pending``.

Power-down
~~~~~~~~~~

``benches/pd.sp`` holds ``en`` low and prints the current of ``vdd`` and ``vdda`` together at each of the three ``vctrl`` points, and each value is judged by the stretch row of 10 nA. The figures are from the same signoff run.

======  =========  ===========  ===========
corner  vctrl 0 V  vctrl 0.6 V  vctrl 1.2 V
======  =========  ===========  ===========
tt      4.00 nA    3.51 nA      3.36 nA
ss      101.73 nA  65.58 nA     22.49 nA
ff      2.89 nA    2.00 nA      1.68 nA
======  =========  ===========  ===========

On the earlier sizing (k = 55, varactors of 180 um as one device, 108.41 nA at ss and ``vctrl`` 0 V), a one-off script outside the tree ran the ``pd`` deck with each source and the tail nodes printed on their own, which splits the ss figure at ``vctrl`` 0 V. Of the 98.3 nA from ``vdd``, 77.6 nA leaves through ``vctrl``: the varactors' p+ drains and sources sit on ``vctrl`` and their n-well on ``vdd``, so each well junction is reverse biased by the whole supply at 125 degC. The other 20.6 nA passes the tail stack. With M_T and the footer both off, the node between them rises to 0.13 V, and the 200 um footer at 0.13 um passes that current with its gate at ``vss``. The bias draws 10.2 nA from ``vdda``. The stretch row is missed at ss and listed. Even with ``vctrl`` at 1.2 V the tail and the bias alone exceed it. A switched well for the varactors and a longer footer would change the plan's core, so they are left for a design review. The resized core reads 101.73 nA there, with 164 um of varactor and a 244 um M_T, and was not split again.

Planted faults
~~~~~~~~~~~~~~

Two faults of the plan are held against the VCO rows, each by two ``[[fault]]`` entries. ``tests/faults/tail_resistor_doubled.patch`` lengthens every R_T segment in ``netlists/vco.json`` until its resistance doubles with the heads counted (``tests/test_core.py`` checks the ratio at all three resistor corners), and leaves the sizing record's static current as it was. ``tests/faults/startup_leg_removed.patch`` takes the injector out of the bias, as for ``bias_settle``. The figures are from the fault runs of the same signoff run, on patched copies of the tree and the ``vco_top`` schematic.

=======================  ========================  ==============  ==============  ==============
fault                    row                       tt              ss              ff
=======================  ========================  ==============  ==============  ==============
none                     ``swing``                 1.495 Vpp       1.250 Vpp       1.607 Vpp
R_T doubled              ``swing``                 1.352 Vpp       1.048 Vpp       1.486 Vpp
none                     ``tail_current``          0.49 %          1.31 %          1.45 %
R_T doubled              ``tail_current``          15.30 %         11.68 %         17.66 %
none                     ``startup``               20.63 ns        29.09 ns        23.56 ns
start-up leg removed     ``startup``               264.12 ns       179.87 ns       358.02 ns
=======================  ========================  ==============  ==============  ==============

The doubled R_T lowers the ss swing by 16 %, not the third the plan expected, which leaves it 248 mV over the 0.8 Vpp row. The swing entry therefore survives at every corner and is listed, while ``tail_current`` catches the fault everywhere. Without its start-up leg the bias still starts from leakage, fastest at ss where it is hot, so ``startup`` catches that fault at tt and ff but not at ss. ``bias_settle`` catches it at every corner.

Studies outside CI
------------------

The pre-layout and spiral-Q studies below, like the crossings, ran on the record before the band runs of the sizing took the ``tune`` bench's noise (review finding R2). That record held k = 64 and 163.2 um of varactor, against the shipped k = 61 and 164.0 um, and ``tune`` put its band edges 12 to 15 MHz lower (the top at ff 7.538 against 7.553 GHz, the bottom at tt 7.047 against 7.059 GHz). The studies were not run again on the shipped record. Each section names the commit it ran on.

Pre-layout capacitance
----------------------

The kit's MOS cards carry a ``pre_layout`` switch, 1 by default, which stands in for the layout's capacitance. On the quasi-static cards that the benches use it lengthens the gate's capacitance length (``dlq``) and its overlap (``lov``) in ``sg13g2_moslv_parm.lib``. The schematic keeps it at 1. An extracted netlist sets it to 0 with the drawn ``as``, ``ad``, ``ps`` and ``pd``, and takes that capacitance from the extraction instead. We switch it off on the pairs (``XM1`` to ``XM4``) and the varactors (``XVP``, ``XVN``) of ``vco`` for a first guess of the band that the extracted core will show.

The figures were made by ``python3 -m duibias.prelayout`` (``make prelayout``) on commit 224029c. It renders ``tune`` from ``netlists/vco.json`` and runs it on the ``vco_top`` schematic at the locked corners, with models, temperature and supply put in front as in the crossings study. The two runs of a corner differ only in the six ``pre_layout=0`` words. The last column judges the four figures against the locked rows (``f_low_ghz`` at most 7.09 GHz, ``f_high_ghz`` at least 7.52 GHz, ``swing_vpp`` at least 0.8 Vpp, ``idd_core_ma`` at most 2 mA).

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

The figures were made by ``python3 -m duibias.spiral_q`` (``make spiral-q``) on the tree of commit f95023d with changes not yet committed. Each step writes a copy of ``netlists/inductor2.spice`` with ``qstated`` held at the step's Q, so that the series resistance is 2 pi f L / Q at 7.3 GHz and 27 degC, with L and the tc1 of the model unchanged. The copy takes the place of the rendered model in the ``vco_top`` cells, and ``tune`` and ``tune_rf`` run at tt, ss and ff as in the crossings study. The rows are those of sign-off (``f_low_ghz`` at most 7.09 GHz, ``f_high_ghz`` at least 7.52 GHz, ``swing_vpp`` at least 0.8 Vpp, ``idd_core_ma`` at most 2 mA, ``rf_swing_vpp`` at least 0.8 Vpp). The band check of ``tune_rf`` is shown in the last column but not judged, because it already fails at tt and ff at the shipped Q (see "Varactor loss"). The search tries the shipped Q and 6 first, then bisects between them on a grid of 0.25, on the assumption that a lower Q never helps a row.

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

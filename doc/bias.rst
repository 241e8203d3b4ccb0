Bias generator
==============

The ``bias`` cell makes a 20 uA current that stays within 15 % of its typical value from -40 to 125 degC at every locked corner, and hands it to four equal output branches and a separate tail output. The current is the sum of a PTAT part and a CTAT part, and both go as 1/R of the same rppd resistor type. A self-biased beta multiplier gives the PTAT part. A second branch on the same PMOS gate line forces the gate-source voltage of an NMOS across a second rppd resistor and gives the CTAT part. Each output adds the two in a fixed mix chosen for zero slope at 27 degC. The cell is switched off between bursts by ``en`` and must be back within 100 ns of the rising edge, the bias share of the VCO's 250 ns start-up budget.

Ports
-----

====== ========= ===================================================================
port   direction description
====== ========= ===================================================================
vdda   supply    1.2 V supply of the bias generator
vss    ground    ground and substrate
en     input     enable, active high, 1.2 V CMOS level
ib0    output    I_B, sourced from ``vdda``, the PTAT plus CTAT sum
ib1    output    as ``ib0``, spare branch
ib2    output    as ``ib0``, spare branch
ib3    output    as ``ib0``, spare branch
itail  output    the PTAT loop alone, for the VCO tail reference M_R
====== ========= ===================================================================

The benches hold every output 0.5 V below ``vdda``. At 0.3 V below ``vdda`` an output loses 2.0 % to 2.3 % at tt and ff and 3.8 % at ss (125 degC), which is over the 3 % the plan states (see "Compliance" below).

Operation
---------

The PTAT loop is NMOS M1 (MN1) as the diode, M2 (MN2) K = 16 times wider with R_B in its source, and the PMOS gate line ``pg``. The PMOS diode MP2 carries twice the M1 leg, so the loop settles where V_GS1(I) = V_GS2(2 I) + 2 I R_B. The diode must stay on the undegenerated M1, because the loop is unstable the other way round. M1 runs in moderate inversion (gm/ID 17.5 at tt), where the loop's current rises with temperature and falls as 1/R_B.

The CTAT branch hangs on the same ``pg`` line. MP5 feeds M5 (MN5), whose gate-source voltage appears across R2 through the follower M6 (MN6). M6's drain current, V_GS5/R2, runs into the PMOS diode MP7 and makes the second gate line ``pc``. V_GS5 falls with temperature, so this part falls.

Every output ``ib0`` to ``ib3`` is one unit on ``pg`` and two units on ``pc`` in parallel. ``itail`` is three units on ``pg`` alone. It therefore rises steeply with temperature, which is what the VCO tail needs, because the ss corner is hot and short of headroom while the ff corner is cold and has plenty.

A PMOS header MH (20/0.13 um, gate ``enb``) feeds the sources of the whole mirror array from ``vdda`` through node ``vp``. With ``en`` low it is off, ME1 and ME3 pull ``pg`` and ``pc`` to ``vdda``, ME2 and ME4 pull ``n1`` and ``na`` to ``vss``, and the switches MF and MF6 open the drains of M2 and M6. Every leakage path therefore has two off devices in series.

Start-up
--------

Both loops have a state at zero current, and the CTAT branch cannot start without the PTAT loop, because MP5 feeds M5 from ``pg``. The start-up leg only has to start the PTAT loop. While ``en`` is low, MS3 holds node ``x`` low. The injector's gate ``xb`` is a NOR of ``x`` and ``enb`` (MS4, MS7 in series, MS5, MS8 in parallel), so ``xb`` goes high one gate delay after ``en`` rises and the injector MS6, below the enable switch MS9, pulls current from ``vdda`` into ``n1``. The sense unit MS1 on ``pg`` mirrors the PTAT unit current into ``x`` against the long pull-down MS2 (0.3 by 40 um, gate on ``en``). Once the loop has grown, MS1 outweighs MS2, ``x`` rises and the injector lets go. The sizing checks that the pull-down current stays under the sense current at every corner (1.68 uA at most against 7.4 uA).

An injector that never lets go does not leave the bias stuck at zero. It leaves it at the wrong current, and the settling figure alone can miss that. The settle measurement therefore also prints ``final_err_pct``, the final current against the DC operating point without the leg, and the project's row ``bias_final`` holds it to 2 %. The deliberate test bug ``injector_stuck`` (a short, wide MS2) settles in 45 ns at tt on the schematic but ends 72 % high, and only ``bias_final`` catches it.

Stable states
~~~~~~~~~~~~~

``python3 -m duibias.studies.states`` searches for other stable states. Each deck holds 100 instances of the cell with ``en`` held high, each released from its own initial voltages: ``pg`` and ``pc`` on a five-point grid from 0 to ``vdda`` and ``n1`` and ``na`` at 0 or 0.6 V. After 2 us the end state of each is classified against the DC operating point without the leg (on within 2 %, off under 5 %, one loop only, partial, high, oscillating or still moving). A start that is not on is run again for 20 us, to tell a slow start from a stable state. The search ran at tt, ss and ff and at two crossings (ss at 1.14 V and -40 degC, ff at 1.26 V and 125 degC), with and without the start-up leg.

.. include:: states.rst

With the leg every start at every corner ends on. Without it, besides the expected zero-current state, the search found a state where the CTAT branch runs at 3.3 to 4.7 uA with the PTAT loop off (counted as partial where it is under a quarter of the CTAT part of the operating point). The charge on ``na`` holds M6 on, and only subthreshold leakage removes it, so it outlasts a burst. The leg clears it, because the sense unit sees no PTAT current and the injector fires. At ff without the leg some starts were still coming on from leakage after 20 us (one run crossed from off to on at 19 us), which the search lists as moving.

Sizing
------

``python3 -m duibias.sizing specs/bias.toml`` sizes the cell from the gm/ID tables and writes ``netlists/bias.json``. The hand model has two terms. The PTAT unit current solves the loop equation V_GS1(I) = V_GS2(2 I) + 2 I R_B from the tables, and the CTAT current is V_GS5/R2 with M5 at the feed current. Both resistors carry rppd's temperature coefficient. The mix (the PTAT share of an output) and R_B and R2 are solved together for I_B = 20 uA and zero dI/dT at 27 degC. The tables hold no body effect, which M2 and M6 both feel, so the hand values are then trimmed by Newton steps on ngspice operating points (three runs a step) until I_B is within 0.2 % and the slope under 20 ppm/K.

``tests/test_sizing.py`` holds the hand model to ngspice at tt, 27 degC: the hand sum gives 22.05 uA for the shipped resistors where ngspice gives 20.00 uA. An infeasible specification stops with the equation and the amount, for example a loop without room for R_B or a mirror that cannot reach its sigma at the longest tabled L.

The mirror units are two 2 um fingers at L = 2 um. Their length is the shortest tabled L (from 2 um up) at which the ratio sigma of two outputs, sqrt(2) times the root sum of squares of both groups' Pelgrom terms, each weighted by its share, stays under 0.75 % at ff and -40 degC, where gm/ID is highest. The kit constants are A_VT = 2.2 mV um and A_beta = 0.33 % um for sg13_lv_pmos.

==================== ====================================================================
quantity             shipped value
==================== ====================================================================
M1, M2               6 um and 96 um, L = 1 um, 2 um fingers
R_B                  5998 ohm, one rppd segment of 0.5 by 11.535 um
M5, M6               8/0.5 um and 8/1 um
R2                   22766 ohm, two rppd segments of 0.5 by 21.89 um
mirror unit          2 fingers of 2 um, L = 2 um
output               1 unit on ``pg`` and 2 on ``pc``, PTAT share 37 % (hand)
itail                3 units on ``pg``
diodes               MP2 2 units, MP7 2 units, the M1 leg and the M5 feed 1 unit each
ratio sigma          0.51 % for one ratio at ff, -40 degC (hand)
start-up             sense 1 unit, pull-down 0.3/40 um, injector 4/0.5 um
header, switches     MH 20/0.13 um, MF 8/0.13 um, MF6 4/0.13 um, ME1 to ME4 1/0.13 um
typical I_B          20.00 uA at tt, 27 degC, 1.2 V, slope 0 ppm/K
==================== ====================================================================

Tail output
~~~~~~~~~~~

``itail`` is not judged by the drift or branch-ratio rows. The sizing record exports it per corner and temperature for the VCO sizing, from ngspice operating points with every output held 0.5 V below ``vdda``. The ss row is held to a fresh simulation in ``tests/test_sizing.py``.

====== =========== ========= ========= =========
corner passives    -40 degC  27 degC   125 degC
====== =========== ========= ========= =========
tt     typ, 1.2 V  17.38 uA  22.22 uA  30.02 uA
ss     wcs, 1.14 V 14.51 uA  18.65 uA  25.34 uA
ff     bcs, 1.26 V 20.72 uA  26.39 uA  35.54 uA
====== =========== ========= ========= =========

Relative to tt at 27 degC that is 0.78 at tt and -40 degC, 1.35 at tt and 125 degC, 1.14 at ss (125 degC), 0.93 at ff (-40 degC) and 1.60 at ff, 125 degC.

Compliance
~~~~~~~~~~

The sizing keeps 2/(gm/ID) of the output units under 0.35 V at tt. Operating points with ``ib0`` at 0.3 V below ``vdda`` against 0.5 V give -2.3 % at tt, -2.0 % at ff (-40 degC), -2.1 % at ss and -40 degC, -3.8 % at ss (125 degC) and -5.1 % at ff, 1.26 V, 125 degC. Units of 3 um fingers meet 3 % everywhere (-2.4 % at ss) but put 1.5 times the capacitance on both gate lines, which slowed ``bias_settle`` at ss from 62 to 81 ns on the schematic and raised the off current at ss to 11.2 nA, so we kept the 2 um fingers. The case is a listed miss (``misses:bias_output_compliance``), and the VCO tail takes ``itail`` with its real load.

Layout
------

``python3 -m duibias.layout.bias`` draws the cell from ``netlists/bias.json`` into ``build/gds/bias.gds`` with klayout.db. It is 153.7 by 34.3 um. The two rppd strings stand on the left, R_B first and then R2, whose segments are joined at the top through ``rc1``. The bottom row holds the PTAT loop and the CTAT branch: M2 (with dummies on its source net, so they are off and shorted), its drain switch MF, M1 (dummies only where its finger count is even, since an odd count ends on the drain), ME2, the injector MS6 with its switch MS9, then M5, ME4, M6 and the drain switch MF6. The second row holds the start-up logic and the inverter, followed by the PMOS switches ME1, ME3, MS7, MS4, MI1 and the header MH. The PMOS are flipped, so that their sources and well ties face the ``vdda`` rail above, and each has its own n-well on ``vdda``. The mirror array fills the top row. Its n-well, sources and well tie are on ``vp``, the header's drain.

Every PMOS on ``pg`` or ``pc`` is built of array units of two 2 um fingers at L = 2 um, and LVS merges the units of one device into the netlist's single instance. The ``pg`` line takes the gate bar above the row and ``pc`` the bar below it, while the dummies are tied to ``vp`` in short poly pieces. The letters are:

======= ============ ================== ========= ======
letter  device       drain              gate line units
======= ============ ================== ========= ======
C E F H MO0P to MO3P ``ib0`` to ``ib3`` ``pg``    1 each
c e f h MO0C to MO3C ``ib0`` to ``ib3`` ``pc``    2 each
A       MP1          ``n1``             ``pg``    1
N       MP5          ``na``             ``pg``    1
B       MP2          ``pg``             ``pg``    2
k       MP7          ``pc``             ``pc``    2
T       MT           ``itail``          ``pg``    3
S       MS1          ``x``              ``pg``    1
D       dummy        ``vp``             ``vp``    2
======= ============ ================== ========= ======

The shipped row reads

``D T k B h T f A e F c C E c H e N f S h B k T D``

The row is filled from the centre outwards in mirrored pairs of places, so every device with an even unit count (both diodes and every ``pc`` part) has its centroid exactly in the middle. The single units left over are paired across the centre in order of priority: the ``pg`` parts of the outputs sit 0.5 and 2.5 unit pitches (4.76 um each) from the centre, MP1 and MP5 4.5 pitches, and the odd unit of MT and the sense unit 6.5 pitches. Places alternate between the two gate lines, apart from the two middle units. Every drain runs up to its own Metal3 track above the row, and the router joins each diode's track to its gate bar. Supply rails on Metal3 run under each row, and the track router joins the rest on Metal1 to Metal4. Each MOS has its own tie strip, so every N+ area lies within a few um of a substrate tie.

``python3 -m duibias.checks build/gds/bias.gds --cell bias`` runs our own LU.b and wide-metal checks on it, and ``make layout`` runs both after drawing.

Sign-off figures
----------------

The figures below are from ``signoff run signoff/duibias.toml`` on the extracted netlist (Magic, 548 fF of wiring capacitance), run on this tree before it was committed. I_B is the ``bias`` bench's current at 27 degC with each corner's process, supply and resistors.

============== ======== ======== ======== =================
row            tt       ss       ff       limit
============== ======== ======== ======== =================
bias_drift     0.62 %   4.53 %   7.43 %   15 %
bias_settle    50.85 ns 67.29 ns 40.55 ns 100 ns
bias_final     0.003 %  0.030 %  0.003 %  2 %
bias_retrigger 34.65 ns 46.04 ns 49.75 ns 100 ns
branch_ratio   0.74 %                     1 % (40 samples)
bias_powerdown 0.96 nA  9.67 nA  0.76 nA  10 nA, stretch
I_B            20.00 uA 19.27 uA 20.98 uA
itail          22.22 uA 18.65 uA 26.39 uA at 27 degC
============== ======== ======== ======== =================

On the schematic (``signoff sim ... --schematic``) the same benches gave 44.05, 60.93 and 34.33 ns of settling, 36.65, 58.85 and 25.84 ns after the short pulse, and 0.98, 9.68 and 0.82 nA off, so the wiring adds about 6 ns to the settling at ss. Both settling benches integrate with Gear (see "Crossings"). The settling is the loop's own approach, with both gate lines loaded by the array's gates. We kept the units at 2 um fingers for that reason (see "Compliance").

The branch ratio is the sigma over mean of the worst of the three ratios in each sample. ``bias_final`` and ``bias_retrigger`` are the project's own rows, and ``bias_powerdown`` is its own stretch row, the bias cell's share of the locked powerdown row of ``vco_top``. ``bias_retrigger`` takes ``settle_ns`` from an enable edge that comes 1 ns after ``en`` has fallen, while ``pg`` is still on its way up and part of the loop is still on.

Two deliberate test bugs are held by ``[[fault]]`` entries and both were caught in the run. Without the injector MS6 (``startup_leg_removed``) the bias does not start within the 300 ns run, and the bench prints the run length on ``bias_settle``. With a short, wide pull-down MS2 (``injector_stuck``) the injector never lets go, and ``bias_final`` fails.

Monte Carlo
~~~~~~~~~~~

The ``mirror`` bench judges the worst of the three ratios ``ib1``, ``ib2`` and ``ib3`` to ``ib0`` in each sample, which spreads wider than one ratio. A 300-sample run on the schematic (``signoff sim signoff/duibias.toml mirror --schematic --samples 300``, outside CI) gave:

====== ================================ ===============
corner one ratio, sigma/mean             worst of three
====== ================================ ===============
ff     0.48 % to 0.51 %                 0.71 %
ss     0.38 % to 0.40 %                 0.55 %
====== ================================ ===============

One ratio at ff agrees with the sizing's hand estimate of 0.51 %.

Bias drift
----------

The drift row is met at every locked corner. ``python3 -m duibias.studies.drift_study`` sizes the shipped design afresh, trims it to 20 uA and sweeps it from -40 to 125 degC with the ``bias`` bench on the schematic. The three plain beta multipliers that came before it are kept as recorded. Each of them missed because the bcs and wcs resistor corners alone move a beta multiplier's current by more than 15 %, while the MOS corners move it by only 1 % to 2 %. In the sum, the CTAT part's threshold moves against the resistor at the locked pairings (a slow corner has both a higher threshold and, with wcs, a higher R), so much of the resistor corner cancels.

.. include:: drift_study.rst

Crossings
---------

``python3 -m duibias.studies.crossings --extracted`` runs the ``bias``, ``bias_settle`` and ``bias_retrigger`` benches at the crossings of the plan on the extracted netlist and writes ``doc/crossings.rst``. The final current is held to the schematic's DC point without the leg at the same crossing. The bias starts at every crossing, and within 62 ns from the edge and 59 ns after the short pulse.

The drift misses at the two crossings where MOS and resistor move together: 20.6 % at ss with bcs resistors and 17.0 % at ff with wcs resistors. There the CTAT part's threshold moves with the resistor instead of against it, so nothing cancels the resistor corner. The plan's study saw the same (22.5 % and 17.8 %), and the cases are recorded and listed as misses in ``signoff/pending`` but not binding. The drift figures of the other three crossings repeat the locked corners' (ss_cold 4.53 % against ss 4.53 %, ff_hot_high 7.43 % against ff 7.43 %), because the drift sweep covers every temperature anyway, so they are a second simulation of the sign-off figures.

A first run of the crossings read 300 ns of settling at ss, 1.14 V and -40 degC, although the final current was right. The source current of the held output alternated from one time point to the next between 19.0 and 20.0 uA under trapezoidal integration. On the schematic, the same deck without Gear alternates by only 0.14 uA (19.41 to 19.55 uA) and settles in 45.7 ns (a one-off run of the crossings' deck outside the tree), so the extracted netlist brings the chatter. We take the wiring capacitance on the extracted output to be the cause, but did not find which extracted element it is. The settling benches now integrate with Gear, and the same crossing settles in 57 ns.

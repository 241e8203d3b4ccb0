Varactor and MIM capacitor tables
=================================

The VCO tank is tuned by PMOS varactors in inversion mode. Each is an sg13_lv_pmos with drain and
source on ``vctrl``, the gate on a tank node and the n-well on ``vdd``. When ``vctrl`` rises above the
gate by more than about the threshold (V_tp), a hole channel forms under the gate, the capacitance roughly triples and
the frequency falls. The sizing reads the varactor's gate capacitance and Q from tables instead of
simulating it, in the same way as it reads the gm/ID tables. A second, smaller table holds the
per-area and per-perimeter capacitance of cap_cmim.

There are two varactor tables for each corner. ``varactor_<corner>.py`` holds the card that goes with a plain
sg13_lv_pmos, which the signed-off benches use and which describes the capacitance of the drawn device.
``varactor_rf_<corner>.py`` holds the kit's RF card (``rfmode=1``), which also describes the loss of the
channel, the gate and the well. The sizing takes the capacitance from the first and the Q from the second.

All of them are written by ``python3 -m duibias.varactor build --out duibias/tables`` (about 3 s on four
cores) and committed beside the generator. ``make tables`` writes fresh copies into ``build/tables``
and signoff holds them equal to the committed ones.

Varactor sweep
--------------

Every point of the grid is its own device in one deck, so one small-signal ``.ac`` run at 7.3 GHz per
corner and card gives the whole table. The gate carries the AC source, while ``vctrl`` and the well are
ideal DC sources and therefore AC ground, as they are in the tank. The capacitance is the parallel value
Im(Y)/w of the gate admittance and Q is Im(Y)/Re(Y).

=================  ==============================================================
device             sg13_lv_pmos, L = 0.25 um, ``pre_layout=1``
cards              quasi-static (rfmode=0) and RF (rfmode=1)
drawn as           96 fingers of 2 um in devices of three fingers (``w=6u ng=3 m=32``), stored per um
gate voltage       -0.5 to 1.2 V in 0.1 V steps, because the gates sit on a bus biased at ``vss``
``vctrl``          0 to 1.2 V in 0.1 V steps
frequency          7.3 GHz
=================  ==============================================================

======  ====  =========  ======
corner  MOS   well       temp
======  ====  =========  ======
tt      tt    1.20 V     27
ss      ss    1.14 V     125
ff      ff    1.26 V     -40
======  ====  =========  ======

The kit's minimum length for lv devices is 0.13 um, so 0.25 um is a choice of the design (see the
comparison below), not a rule. The grouping matters, because the kit's fringe term is divided by the
number of fingers of a device. Three-finger devices hold 2.3 % more capacitance in full inversion than
one 95-finger device (2.919 against 2.854 fF/um at tt, gate 0.6 V, ``vctrl`` 1.2 V) and about 6 % more
at ``vctrl`` 0, so the tuning ratio C(1.2 V)/C(0) at that gate voltage falls from 2.80 to 2.70. The
tables are taken at the grouping the layout draws.

The values below are taken at a gate voltage of 0.6 V, about the tank's common mode, and give C in
fF per um of width on the quasi-static card, the same on the RF card, and the RF card's Q.

======  ===================  ===================  ===================  ===================  =================
corner  vctrl 0              vctrl 0.6            vctrl 0.9            vctrl 1.2            180 um, 0 / 1.2 V
======  ===================  ===================  ===================  ===================  =================
tt      1.083, 1.386, 18.4   1.185, 1.513, 19.4   1.271, 1.592, 16.1   2.919, 3.406, 10.6   0.195 / 0.525 pF
ss      1.067, 1.366, 17.7   1.152, 1.470, 18.6   1.354, 1.628, 10.7   2.764, 3.227, 10.4   0.192 / 0.498 pF
ff      1.104, 1.413, 18.6   1.226, 1.564, 19.7   1.296, 1.635, 18.0   3.101, 3.621, 11.5   0.199 / 0.558 pF
======  ===================  ===================  ===================  ===================  =================

The quasi-static card gives a Q of 2,300 to 6,600 over the whole grid, so its Q is no loss budget. The
RF card's capacitance is 17 % (full inversion) to 28 % (``vctrl`` 0) above it at every corner, because
the RF card also carries the capacitance geometry of the kit's RF device (0.476 um more width per
finger for capacitance). The drawn device does not have that extra capacitance, so the sizing and the
``tune_rf`` bench take only the Q from the RF card.

With ``vctrl`` at 1.2 V the RF card's Q is lowest where the gate sits 0.4 to 0.5 V below ``vctrl``,
just above the threshold, where the channel has formed but carries little charge:

======  =====  =====  =====  =====  =====  =====  =====  =====
corner  0.0 V  0.4 V  0.5 V  0.6 V  0.7 V  0.8 V  1.0 V  1.2 V
======  =====  =====  =====  =====  =====  =====  =====  =====
tt      20.4   15.4   13.2   10.6   7.6    5.6    15.8   14.6
ss      19.3   14.5   12.6   10.4   7.9    6.0    12.3   13.0
ff      21.4   16.6   14.4   11.5   8.1    5.4    16.9   15.3
======  =====  =====  =====  =====  =====  =====  =====  =====

The columns are the gate voltage. Above 0.8 V the channel is gone and the loss is that of the
depletion capacitance's well path.

Grouping
~~~~~~~~

The layout draws the varactor of each side as devices of three 2 um fingers, each device on its own
diffusion with its gate contacted at both ends, the devices of ``outp`` and ``outn`` interleaved.
The kit's cards assume gate contacts at both ends (``ngcon=2``). The grouping sets both the loss and
the tuning range, as a one-off run outside the tree of 96 fingers at tt shows (gate 0.6 V, RF card's Q at
7.3 GHz):

=========================  =====  =====  =====  =====  =====  =====  =====
fingers a device           1      2      3      4      5      6      8
=========================  =====  =====  =====  =====  =====  =====  =====
Q at ``vctrl`` 1.2 V       10.7   9.4    10.6   9.8    9.1    8.5    7.6
Q at ``vctrl`` 0           44.4   21.5   18.4   13.9   11.2   9.5    7.4
C(1.2 V) / C(0), QS card   2.51   2.65   2.70   2.72   2.74   2.75   2.77
=========================  =====  =====  =====  =====  =====  =====  =====

Large devices lose Q, because the RF card lumps a gate resistance (``rgo`` 22 ohm) and a well
resistance into every device. Small devices lose tuning range, because the card's fringe term is
divided among fewer fingers. We chose three fingers. It keeps the Q at the low end of the band, where
the swing is smallest and the start-up margin is taken, within 1 % of a single finger, and the tuning
ratio within 1 % of four fingers. Two fingers would cost both, because the RF card adds 34 nm of
capacitance length below three fingers, and the band has no capacitance to spare (the VCO core notes,
"Tuning").

Channel loss by hand
~~~~~~~~~~~~~~~~~~~~

A varactor whose source and drain are both on ``vctrl`` feeds its inverted channel from both ends.
The channel is a distributed RC line, and seen from its two ends its series resistance is a twelfth
of the end-to-end resistance L/(W mu C'ox V_ov). With the gate capacitance W L C'ox this gives::

    Q = 12 mu V_ov / (omega L^2)

For L = 0.25 um at 7.3 GHz the denominator is 2.87e-3 m2/s. We take V_ov = V_SG - V_tp, with V_tp the magnitude of the
card's own threshold at the point, and the effective mobility from the channel's conductance at zero
drain voltage G = W mu C'ox V_ov / L and its gate capacitance C = W L C'ox, so mu = G L^2 / (C V_ov).

=====================================================  ================
tt, gate 0.6 V, ``vctrl`` 1.2 V, one 3-finger device   value
=====================================================  ================
V_tp from the card                                     0.386 V
V_ov                                                   0.214 V
G at 10 mV drain-source, quasi-static card             0.419 mS
C_gg, quasi-static card                                12.06 fF
mu                                                     101 cm2/Vs
Q by hand                                              9.08
RF card at 7.3 GHz                                     10.57
=====================================================  ================

The hand value is 14 % under the RF card's. ``tests/test_varactor.py`` holds the two within 30 %
(``python3 -m pytest -s tests/test_varactor.py -k channel`` printed the figures above). Note that C_gg
is the channel's own capacitance. The whole device holds 0.53 pF for 180 um where the channel holds
0.36 pF, and the rest (overlap and fringe) is fed directly from source and drain without loss, which
would raise the device's Q by that ratio. The RF card's gate and well resistance take most of that
back, so the channel formula alone comes close to the card's Q at this point. At ss the mobility is
lower and the Q falls only to 10.4, because the threshold falls too.

Reading the tables
------------------

``varactor.load(corner)`` returns the quasi-static table of ``tt``, ``ss`` or ``ff``, and
``varactor.load(corner, card="rf")`` the RF card's. Its ``capacitance(v_gate,
v_ctrl, width_um)`` gives the gate capacitance in F and ``quality(v_gate, v_ctrl)`` gives Q. Both
interpolate bilinearly between grid points, Q as 1/Q. Scalars give a float and
arrays give an array. A gate voltage outside -0.5 to 1.2 V or a ``vctrl`` outside 0 to 1.2 V raises ``ValueError``, and a missing or garbled
table file raises ``FileNotFoundError`` or ``ValueError`` with the file named.

.. code-block:: python

   from duibias import varactor

   table = varactor.load("tt")
   table.capacitance(0.6, 1.2, 180)   # 5.32e-13 F
   table.quality(0.6, 1.2)            # 2463
   varactor.load("tt", card="rf").quality(0.6, 1.2)   # 10.57
   mim = varactor.cmim("ss")          # or "wcs"
   mim.per_area, mim.per_perimeter    # 1.651e-15 F/um2, 4.001e-17 F/um
   mim.capacitance(20, 20)            # w and l in um, 6.64e-13 F

MIM capacitor
-------------

Three cap_cmim sizes (10 by 10, 20 by 20 and 40 by 10 um) are simulated at each capacitor corner and
the corner's temperature, and a least-squares fit of C = area x per-area + perimeter x per-perimeter
gives the two values. The capacitance is read as the series value, because the kit's 55 mOhm plate
resistor would otherwise bend the larger sizes by about as much as the perimeter term the fit has to
resolve. The build refuses a fit that leaves more than 1e-4 of any size unexplained.

======  ==========  ======  ==============  ==================
corner  cap corner  temp    per area        per perimeter
======  ==========  ======  ==============  ==================
tt      typ         27      1.500 fF/um2    0.04000 fF/um
ss      wcs         125     1.651 fF/um2    0.04001 fF/um
ff      bcs         -40     1.350 fF/um2    0.03999 fF/um
======  ==========  ======  ==============  ==================

These are the kit's own figures (``cap_carea`` of 1.5 fF/um2 in section ``cap_typ`` of
``cornerCAP.lib``, scaled by 1.1 at wcs and 0.9 at bcs, and ``CJSW`` of 40 aF/um in
``capacitors_mod.lib``), with the card's small temperature coefficient on top.

Non-quasi-static check
----------------------

The kit switches a MOS device to its RF card with the instance parameter ``rfmode=1``. For
sg13_lv_pmos the subcircuit in ``sg13g2_moslv_mod.lib`` then uses the model
``sg13g2_lv_pmos_psp_rf`` of type ``pspnqs103va``, which ``psp103_nqs.osdi`` provides (the kit's
``.spiceinit`` loads it), and its card sets ``swnqs = rfmode * 5``, that is five collocation points.
The same switch also turns on a gate resistance (``rshg`` 20 ohm/sq and ``rgo`` 22 ohm), a well and
junction resistance network, its own capacitance geometry (``dlq``, ``dwq``) and a larger fringe
term. The RF card therefore describes the kit's RF device as a whole and not just the quasi-static
card with NQS switched on.

The check was run once, outside CI, with

.. code-block:: sh

   python3 -m duibias.varactor nqs

which takes under a second. It places 190 um of varactor in 2 um fingers at tt and 27 degC, with the
gate at 0.6 V and the well at 1.2 V, and reads the parallel C at 10 MHz and at 7.3 GHz. The RF card
lumps ``rgo`` and the well resistance into every device, so it was run with the fingers grouped 1,
5, 19 and 95 to a device (``ng`` with ``m`` copies). Capacitances are in pF for the whole 190 um.

======  =====  ======  ==========  ===========  ===========  ===========  ===========
L um    vctrl  QS C    rf C 10MHz  ng=1 C, Q    ng=5 C, Q    ng=19 C, Q   ng=95 C, Q
======  =====  ======  ==========  ===========  ===========  ===========  ===========
0.25    0      0.193   0.252       0.351, 44    0.246, 11.2  0.196, 4.7   0.155, 3.8
0.25    0.6    0.213   0.276       0.375, 46    0.270, 11.9  0.219, 5.0   0.176, 3.6
0.25    1.2    0.542   0.642       0.800, 10.7  0.631, 9.1   0.596, 4.8   0.411, 1.4
1       0      0.461   0.583       0.645, 5.3   0.302, 1.6   0.175, 2.3   0.152, 3.7
1       0.6    0.481   0.608       0.669, 5.5   0.326, 1.7   0.199, 2.6   0.173, 3.5
1       1.2    2.190   2.682       1.362, 2.1   1.061, 1.4   0.769, 1.0   0.257, 0.46
======  =====  ======  ==========  ===========  ===========  ===========  ===========

The 10 MHz column is the RF card at ``ng=5`` (with one finger per device the card's ``dlq`` changes
and it gives 0.814 pF at 0.25 um and 1.2 V). With all 95 fingers in one device the quasi-static card
gives the same C at 10 MHz and 7.3 GHz.

We read three things from this:

* At 0.25 um the channel follows 7.3 GHz. With one finger per device, where the lumped resistances
  are smallest, the RF card's C at 7.3 GHz is within 2 % of its own 10 MHz value at every ``vctrl``.
  At 1 um and 1.2 V it keeps only 48 % (1.362 against 2.858 pF at 10 MHz) at Q 2.1, which is the
  effect the architecture quotes (0.35 pF at Q 2.2 against 0.74 pF). We could not tie those quoted
  figures to a width and gate voltage, so only the ratio and the Q are comparable.
* The RF card's low-frequency capacitance is 15 % (95 fingers per device) to 82 % (one finger)
  above the quasi-static card at 0.25 um, because of its own geometry and fringe terms. The architecture's statement that 0.25 um agrees
  with the quasi-static card within 1 % at ``vctrl`` 1.2 V is not borne out in this run. The closest
  grouping, 19 fingers per device, gives 0.596 pF against 0.542 pF.
* Q depends mostly on how the fingers are grouped, not on the channel. At 0.25 um and 1.2 V it is
  10.7, 9.1, 4.8 and 1.4 for 1, 5, 19 and 95 fingers per device. The budget's Q of about 10 holds
  only with about five fingers or fewer per device.

``varactor.instance`` renders a varactor line at the drawn grouping, and with ``nqs=True`` on the
RF card. ``devices`` replaces the whole count by a multiplier, which need not be whole, for a device
scaled to another card's capacitance:

.. code-block:: python

   varactor.instance("XVP", "outp", "vctrl", "vdd", 180)
   # XVP vctrl outp vctrl vdd sg13_lv_pmos w=6u l=0.25u ng=3 m=30 pre_layout=1
   varactor.instance("XVP", "outp", "vctrl", "vdd", 180, nqs=True, devices=25.75)
   # XVP vctrl outp vctrl vdd sg13_lv_pmos w=6u l=0.25u ng=3 m=25.75 pre_layout=1 rfmode=1

Non-quasi-static varactors
--------------------------

The signed-off ``tune`` bench uses the quasi-static card. The ``tune_rf`` bench runs the same sweep
with both varactors on the RF card at every corner, with m scaled so that the RF group holds the drawn
group's capacitance at 10 MHz, and the ``rf_swing`` row holds its smallest swing to 0.8 Vpp. Its
steps and figures are in the VCO core notes, "Varactor loss".

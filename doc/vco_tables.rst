Varactor and MIM capacitor tables
=================================

The VCO tank is tuned by PMOS varactors in inversion mode. Each is an sg13_lv_pmos with drain and
source on ``vctrl``, the gate on a tank node and the n-well on ``vdd``. When ``vctrl`` rises above the
gate by more than about the threshold (V_tp), a hole channel forms under the gate, the capacitance roughly triples and
the frequency falls. The sizing reads the varactor's gate capacitance and Q from tables instead of
simulating it, in the same way as it reads the gm/ID tables. A second, smaller table holds the
per-area and per-perimeter capacitance of cap_cmim.

Both are written by ``python3 -m duibias.varactor build --out duibias/tables`` (about 2 s on two
cores) and committed beside the generator. ``make tables`` writes fresh copies into ``build/tables``
and signoff holds them equal to the committed ones.

Varactor sweep
--------------

Every point of the grid is its own device in one deck, so one small-signal ``.ac`` run at 7.3 GHz per
corner gives the whole table. The gate carries the AC source, while ``vctrl`` and the well are ideal
DC sources and therefore AC ground, as they are in the tank. The capacitance is the parallel value
Im(Y)/w of the gate admittance and Q is Im(Y)/Re(Y).

=================  ==============================================================
device             sg13_lv_pmos, kit quasi-static card (rfmode=0), L = 0.25 um
drawn as           95 fingers of 2 um (190 um, the budget's size), stored per um
gate voltage       0 to 1.2 V in 0.1 V steps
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
comparison below), not a rule. The finger count matters a little, because the kit's fringe term is
divided by the number of fingers. One 2 um finger gives 3.2 fF/um where ten give 3.0 fF/um in full
inversion, while 60 and 95 fingers agree within 0.2 %. A varactor of only a few fingers should
therefore be checked against a direct run.

The values below are taken at a gate voltage of 0.6 V, about the tank's common mode, and give C in
fF per um of width and Q.

======  ===========  ===========  ===========  ===========  =================
corner  vctrl 0      vctrl 0.6    vctrl 0.9    vctrl 1.2    190 um, 0 / 1.2 V
======  ===========  ===========  ===========  ===========  =================
tt      1.018, 7146  1.120, 6494  1.206, 6030  2.854, 2548  0.193 / 0.542 pF
ss      1.002, 7256  1.087, 6690  1.288, 5645  2.699, 2694  0.190 / 0.513 pF
ff      1.039, 6995  1.161, 6262  1.231, 5907  3.036, 2394  0.197 / 0.577 pF
======  ===========  ===========  ===========  ===========  =================

Note that the quasi-static card gives a Q of 2,300 to 7,300 over the whole grid, so the table's Q
is not a loss budget. The budget takes the varactor's loss from the comparison with the kit's RF
card below.

Reading the tables
------------------

``varactor.load(corner)`` returns the table of ``tt``, ``ss`` or ``ff``. Its ``capacitance(v_gate,
v_ctrl, width_um)`` gives the gate capacitance in F and ``quality(v_gate, v_ctrl)`` gives Q. Both
interpolate bilinearly between grid points, Q as 1/Q. Scalars give a float and
arrays give an array. A voltage outside 0 to 1.2 V raises ``ValueError``, and a missing or garbled
table file raises ``FileNotFoundError`` or ``ValueError`` with the file named.

.. code-block:: python

   from duibias import varactor

   table = varactor.load("tt")
   table.capacitance(0.6, 1.2, 190)   # 5.42e-13 F
   table.quality(0.6, 1.2)            # 2548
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

The tune bench is run once with the RF card on the varactors. ``varactor.instance`` renders the
line, and with ``nqs=True`` it needs the grouping, because the result depends on it:

.. code-block:: python

   varactor.instance("XVP", "outp", "vctrl", "vdd", 190)
   # XVP vctrl outp vctrl vdd sg13_lv_pmos w=190u l=0.25u ng=95 m=1
   varactor.instance("XVP", "outp", "vctrl", "vdd", 190, nqs=True, fingers_per_device=5)
   # XVP vctrl outp vctrl vdd sg13_lv_pmos w=10u l=0.25u ng=5 m=19 rfmode=1

We suggest grouping the fingers as LVS extracts them from the drawn varactor. Until the layout exists,
5 fingers per device is the grouping that matches the budget's Q, and a single 95-finger device is
the pessimistic bound.

Non-quasi-static varactors
--------------------------

The signed-off ``tune`` bench uses the quasi-static card. We run it once more at tt, outside CI,
with both varactors on the RF card and 5 fingers per device, the grouping that matches the budget's
Q. The command is

.. code-block:: sh

   make nqs-tune

It renders the netlists and calls ``python3 -m duibias.varactor rf-tune``, which rewrites the two
varactor lines of ``netlists/vco.spice`` with ``varactor.instance(..., nqs=True,
fingers_per_device=5)`` into ``build/nqs/vco.spice`` (``w=10u l=0.25u ng=5 m=19 rfmode=1``) and
writes ``build/nqs/tune.toml``, a signoff file that points the ``vco`` cell at that netlist. It then
runs

.. code-block:: sh

   signoff sim build/nqs/tune.toml tune --schematic --corner tt --out build/sim_tune_nqs_tt

The deck, the post script and the seed are those of ``signoff sim signoff/duibias.toml tune
--schematic``, and each run takes about 190 s on one core. The figures below are from the shipped
sizing record (pairs of 64 and 128 um, varactors of 180 by 0.25 um, k = 55), with the same command
run once at each corner (``--corner ss`` and ``--corner ff`` in place of tt), beside the signed-off
quasi-static figures of the same record.

=====  ======================  ======================  ======================
vctrl  tt, QS / RF (GHz)       ss, QS / RF (GHz)       ff, QS / RF (GHz)
=====  ======================  ======================  ======================
0      7.750 / 7.611           7.863 / 7.669           7.568 / 7.474
0.3    7.710 / 7.562           7.825 / 7.623           7.527 / 7.423
0.6    7.669 / 7.512           7.788 / 7.578           7.483 / 7.369
0.9    7.571 / 7.455           7.610 / 7.450           7.412 / 7.317
1.2    7.023 / 6.740           6.870 / no oscillation  6.974 / 6.944
=====  ======================  ======================  ======================

==============================  ==========  ==========  ==========
smallest swing (Vpp)            tt          ss          ff
==============================  ==========  ==========  ==========
quasi-static card               1.399       1.096       1.529
RF card                         0.829       none        1.165
==============================  ==========  ==========  ==========

The band moves down by 0.1 to 0.2 GHz on the RF card, because at 5 fingers per device it holds more
capacitance than the quasi-static card (0.631 against 0.542 pF at ``vctrl`` 1.2 V in the table
above). That is far from the 1 um case of the design review, where the low end moved up from 6.69
to 7.54 GHz, so the 0.25 um channel does follow the tank.

The loss is what matters. On the RF card the core does not oscillate at ss with ``vctrl`` at 1.2 V,
the smallest swing at tt falls to 0.83 Vpp against the 0.8 Vpp row, and the top of the band at ff
falls to 7.474 GHz, under the 7.52 GHz row. The signed-off benches use the quasi-static card and
cannot see any of this. The sizing budgets a varactor Q of 10 and gives a margin of 1.17 at ss by
hand, which the RF card's gate and well resistance evidently undercut at the full swing. The
levers are the ss current (k is held down by the peak core current at ff, 1.26 V, 125 degC) and
the varactor's grouping into short devices. The case is listed as ``misses:vco_rf_varactor``.

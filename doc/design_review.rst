Design review
=============

The plan records four review rounds, the first before any design work. The first review is the plan's own design review. By its account, three reviewers each hunted one kind of failure (typical operation, limits and mode changes, budgets) with hand numbers and short ngspice runs on ideal tanks. We have not rerun those cases. The second review arrived as a list of cases after the bias had been sized. It was a reading of the plan and the specification, and nothing in it was simulated. The tables below keep each case in our words, what we did about it, and the test or run that covers it. Where that test does not exist yet, the row says so.

First review
------------

== ======================================================= ============ ================================================= ==========================================================
#  failing case                                            severity     fix, or reason for none                           test or run that covers it
== ======================================================= ============ ================================================= ==========================================================
1  Pairs sized for current add 0.37 pF, so a 1.5 nH tank   blocks the   The pairs are sized for start-up margin and L     ``tune`` on the ``vco_top`` schematic at tt, ss and ff
   resonates at 6.8 GHz, below the band.                   tuning rows  comes from the capacitance budget (0.75 nH).      (VCO core notes, "Sign-off figures"): the band is 6.903 to
                                                                                                                          7.817 GHz with 1.06 nH. ``tests/test_core.py`` holds the
                                                                                                                          hand margin to a transient.
2  R_T in the drain of M_T gives it 60 mV more drive than  blocks       R_T moves into the source of M_T.                 The project's ``tail_current`` row: the static core
   M_R, so the core draws up to 2.9 mA.                    core_current                                                   current is within 0.52 / 1.17 / 1.47 % of the hand value
                                                                                                                          at tt / ss / ff on the schematic, and ``idd_core_ma`` is
                                                                                                                          at most 1.365 mA.
3  Doubling R_T only takes the ss swing from 1.44 to 1.15  blocks the   The swing fault stays as an expected miss, and a  Both ``[[fault]]`` entries of
   Vpp, far above 0.8 Vpp.                                 faults check second entry holds it against ``tail_current``.   ``tail_resistor_doubled.patch`` in ``signoff run``, on the
                                                                                                                          schematic. The patch leaves 1.347 / 1.034 / 1.484 Vpp at
                                                                                                                          tt / ss / ff (1.493 / 1.240 / 1.606 Vpp without it), so
                                                                                                                          the swing entry survives and is listed
                                                                                                                          (``misses:tail_resistor_doubled_swing``). ``tail_current``
                                                                                                                          catches it at 15.4 / 11.6 / 17.8 %.
4  A kick at the enable edge dies in 0.4 ns, long before   minor        A trrandom current of 4kT/Rp across the tank for  The ``startup`` and ``tune`` benches.
   the tail current arrives.                                            the whole run.                                    ``tests/test_core.py`` halves the noise current at tt with
                                                                                                                          ``vctrl`` at 1.2 V, which delays ``t_settle_ns`` by 199 ps
                                                                                                                          against 188 ps for tau ln 2 with the amplitude's growth
                                                                                                                          constant tau = 2 C_diff/G. A first version with tau =
                                                                                                                          C_diff/G (94 ps) is kept as an expected failure and
                                                                                                                          listed (``misses:startup_hand_tau``).
5  ``t_settle_ns`` had no amplitude floor, so a dead core  blocks the   A dead or too short run prints the run length.    ``tests/test_measure.py`` and ``tests/test_startup.py``
   could pass.                                             faults check                                                   hold the start-up measure to dead, late and normal runs,
                                                                                                                          to the 10 % band from either side, to the 0.4 V floor and
                                                                                                                          the 100-cycle count, and to missing or garbled waveforms.
                                                                                                                          The fault entry ``startup_leg_removed_vco`` reads 264 /
                                                                                                                          180 / 358 ns at tt / ss / ff on the schematic, so
                                                                                                                          ``spec:startup`` catches it at tt and ff.
6  With ``en`` low, a 150 um M_T leaks 30 nA at ss and 125 costs the    A wide enable footer M_E in series.               ``pd`` of ``vco_top`` on the schematic, worst over
   degC.                                                   powerdown                                                      ``vctrl``: 4.0 / 105.1 / 3.0 nA at tt / ss / ff. At ss
                                                           row                                                            on an earlier sizing 77.6 of 108.4 nA left ``vdd``
                                                                                                                          through the varactor wells and 20.6 nA the tail, so the
                                                                                                                          stretch row is missed and listed
                                                                                                                          (``misses:vco_powerdown_ss``).
7  The kit's LVS deck writes M cards and an L card that    blocks vco   Our own klayout.db writer with X calls.           None yet. Applies to ``vco`` and ``vco_top`` only.
   ngspice rejects.                                        sign-off                                                       ``bias`` is extracted by signoff's own route.
8  A single 60 um finger carries a quarter of the current  blocks every The tables and the generators use one finger      ``tests/test_gmid.py`` holds a table point to a drawn
   of the same width in 5 um fingers.                      row          width. For the bias that is 2 um.                 4-finger device within 5 % and shows a single 8 um finger
                                                                                                                          outside it.
9  At ss, 1.14 V and -40 degC the core is not expected to  a crossing   Run it, record it and list it if it fails.        ``doc/crossings.rst`` holds the bias and, from ``python3
   start.                                                                                                                 -m duibias.studies.vco_crossings``, ``tune`` and ``startup`` of
                                                                                                                          ``vco_top`` on the schematic, on the previous record
                                                                                                                          (k = 64). The core starts everywhere (39.6 ns at worst,
                                                                                                                          at ss, 1.14 V, -40 degC) and draws up to 2.179 mA at ff,
                                                                                                                          1.26 V, 125 degC, listed. The band misses by 85 MHz at
                                                                                                                          the bottom at ss, 1.14 V, -40 degC and by 47 and 67 MHz
                                                                                                                          at the top at ff, 125 degC; these are listed
                                                                                                                          (``misses:vco_crossing_band``).
== ======================================================= ============ ================================================= ==========================================================

Second review
-------------

== ======================================================= ================================================================ =================================================
#  failing case                                            what we did                                                      status
== ======================================================= ================================================================ =================================================
1  The crossings would run only DC benches, so a bias      ``python3 -m duibias.studies.crossings`` runs ``bias`` and               fixed for the bias. At every crossing the bias
   that never starts hot-fast or cold-slow could ship.     ``bias_settle`` at every crossing, and the settling figure is    settles within 51 ns on the extracted netlist
                                                           judged on its own. ``tune`` and ``startup`` join for             (``doc/crossings.rst``). The VCO part is not built
                                                           ``vco_top``.                                                     yet and is listed (``study:crossings``).
2  The extracted VCO has no wire resistance, though 1.7    Rule for the VCO extraction: the tank and core supply nets carry not built yet, listed as
   ohm in the tank cuts the start-up margin from 1.5 to    their wire and via resistance, taken from klayout-pex or from    ``misses:vco_tank_wire_resistance``
   1.0.                                                    the drawn shapes, and the benches run on that netlist.
3  The spiral's capacitance would be counted both in       Rule for the VCO extraction: the ``inductor2`` model owns the    not built yet, listed as
   ``inductor2`` and in the klayout-pex capacitors.        spiral's capacitance, and klayout-pex capacitors on the spiral   ``misses:vco_spiral_capacitance_once``
                                                           metal are left out. A lone spiral must show it counted once.
4  The phase noise bench leaves out the bias noise and     Rule for ``pnoise``: add the low-frequency part, ``.noise``      not built yet, listed as
   flicker noise at 1 MHz.                                 densities at 1 MHz with flicker and the bias devices, each times ``misses:pnoise_bias_and_flicker``
                                                           the simulated frequency sensitivity to it, squared and summed.
== ======================================================= ================================================================ =================================================

Found while sizing the first bias
---------------------------------

This was true of the plain beta multiplier that the PTAT plus CTAT sum replaced. The resistor corners alone move I_B by more than the bias drift row allows. rsil spreads from 6.02 to 7.98 ohm/sq (-14 % to +14 %) and rppd from 234 to 286 ohm/sq (-10 % to +10 %). A beta multiplier's current goes as 1/R_B^a, with a between 1 in weak inversion and 2 in strong inversion, so the bcs resistors raise I_B by at least 11 % (rppd alone, a = 1) before temperature is counted. Zero dI_B/dT at 27 degC needs R_B to rise by about 1/T, which takes a string of mostly rsil, and then the bcs corner alone gives at least 16 %. The MOS corners move I_B by only 1 to 2 %, far too little to cancel that. The three designs we simulated and their worst drift over the locked corners are kept in the drift study of ``doc/bias.rst``. The plan then changed the bias to a PTAT plus CTAT sum on rppd, which meets the row.

Found while drawing the bias
----------------------------

Two faults showed only on the extracted netlist, and both were fixed in the circuit. The start-up leg used to hold ``x`` high while disabled, so after the enable edge the weak pull-down needed 40 ns at ss and 125 degC before the injector fired, and ``bias_settle`` read 104 ns against its 100 ns row. The injector is now driven by a NOR of ``x`` and ``enb`` that fires at the edge, which gave 86 ns at ss. The rest was the loop's own slow approach, with a time constant of about 29 ns from the 1.5 pF on ``pg``, so the diode leg now runs at twice I_B, which brought every corner under 46 ns. The mirror was first sized at the design gm/ID of 6.7, but whole units made it wider and it ran at 7.8, so its V_T term was larger than estimated. With the ``mirror`` bench judging the worst of three ratios, the 40-sample figure came to 0.97 % against 1 %. The sizing now takes the working gm/ID and a margin of 2, which gave L = 2 um and 0.56 %.

Review of the bias changes
--------------------------

The 1:2 diode leg and the NOR-driven injector depart from the plan, so they were reviewed by a helper that had no part in them. It read the plan and the specification and worked the cases below on the schematic and the extracted netlist of the cell as it then stood, before the switches MF and MS9 were added and MS3 was widened. Two faults held. The short-pulse fault is fixed, and the ``bias_retrigger`` row now holds it at every corner. The off current was cut from 427 nA to 11.9 nA at ss, but it still misses the 10 nA stretch row. Cases 3 and 4 were not rerun after the fixes.

== ======================================================= ============ ================================================= ==========================================================
#  failing case                                            severity     fix, or reason for none                           test or run that covers it
== ======================================================= ============ ================================================= ==========================================================
1  With ``en`` low the off 96 um M2 leaks from ``pg`` at   misses the   The switch MF (8/0.13 um, gate ``en``) in the     The project's stretch row ``bias_powerdown`` on the
   ``vdda`` to ``vss``: 427 nA at ss and 125 degC, 3.3 uA  powerdown    diode leg and MS9 above the injector, so each     ``bias_pd`` bench: 11.9 nA at ss, still over 10 nA, of
   at ff and 125 degC. The change had doubled it.          row          leaks through two off devices.                    which about 4 nA leaks out of the four outputs.
2  A 2 ns low pulse on ``en`` at ss leaves ``x`` half way  minor        MS3 widened to 2 um and the injector made         The project's row ``bias_retrigger`` (1 ns low pulse,
   up, so the injector does not fire and I_B creeps back                stronger, so ``x`` is reset in the pulse and the  at most 100 ns): 73.6 ns at ss on the schematic, and at
   from 1.8 uA. It settled in 107 ns on the schematic.                  injector fires on the next edge.                  most 37.8 ns on the extracted netlist.
3  A second operating point, or an injector that stays on  none found   None needed. With the loop broken at ``n1``,      The helper's runs only.
   at 1.00 to 1.14 V.                                                   every corner and crossing has one stable point,
                                                                        with ``xb`` at 0 V there.
4  Re-enable 50 ns after disable, and output compliance at none found   None needed. 44 ns and 49 ns at ss and ss -40     The helper's runs only.
   0.3 V below ``vdda``.                                                degC; the output loses 2.3 % at ss.
== ======================================================= ============ ================================================= ==========================================================

The review also found that our notes claimed a fourfold speed-up, where the extracted figures show about two (86 ns to 46 ns). The notes now say so.

The bias as a PTAT plus CTAT sum
--------------------------------

The plan's second round of review (findings 10 to 13) came with the change of the bias to a PTAT plus CTAT sum, and was made on the study cell of the plan. The fourth round's finding 20 is on the tail output. We built the cell from the findings, and the table gives what covers each one in this tree.

== ======================================================= ================================================================ ==========================================================
#  failing case                                            what we did                                                      test or run that covers it
== ======================================================= ================================================================ ==========================================================
10 With ``en`` low the study cell leaks 286 nA at ss and   A PMOS header MH between ``vdda`` and the mirror sources, and    ``bias_pd`` at tt, ss and ff in ``signoff run``
   125 degC through M2 and M6 from the gate line.          the switches MF and MF6 in the drains of M2 and M6, so every     (0.96, 9.67 and 0.76 nA on the extracted netlist). ``pd`` of ``vco_top``: first review, row 6.
                                                           leakage path has two off devices in series.
11 Output units of 12 + 24 um2 at L = 1 um give a ratio    Units sized for 0.75 % at ff and -40 degC with both groups of    ``mirror`` at 40 samples in ``signoff run``
   sigma of 0.87 % at ff.                                  each output counted: L = 2 um, hand estimate 0.51 %.             (0.74 % at tt on the extracted netlist), and the 300-sample runs at ss and ff in
                                                                                                                            ``doc/bias.rst`` (0.51 % for one ratio at ff).
12 An output loses 2.9 % at 0.3 V below ``vdda`` at ss     Measured on the shipped cell: -3.8 % at ss and 125 degC, -2.1 %  ``tests/test_sizing.py``, the compliance case per locked
   and -40 degC.                                           at ss and -40 degC. Wider units meet 3 % but slow the settling,  corner, with ss a listed miss
                                                           so the case is listed, and the VCO tail hand value must take     (``misses:bias_output_compliance``). The VCO part,
                                                           ``itail`` with its real load.                                    ``tune.itail_err_pct``, comes with the VCO.
13 Under trapezoidal integration the current into a        Every bias settling bench holds its outputs at a fixed voltage   ``bias_settle`` and ``bias_retrigger``. The ``startup``
   capacitive output chatters by 1.7 %.                    (0.5 V below ``vdda``) and reads the current in the source.      bench of ``vco_top`` reads the tank voltage under gear.
20 The PTAT loop moves with the resistor corner, so a      ``itail`` mirrors the PTAT loop alone. Relative to tt at 27      ``tests/test_sizing.py`` holds the sizing record's
   half-PTAT ``itail`` is flat across the locked corners   degC it is 0.78 and 1.35 at tt (-40 and 125 degC), 1.14 at ss,   ``itail`` table to a fresh simulation. ``tune`` on
   and the VCO misses ``tune_high`` at ff.                 0.93 at ff and 1.60 at ff, 1.26 V, 125 degC, as the review       ``vco_top`` with the real bias comes with the VCO.
                                                           found.
== ======================================================= ================================================================ ==========================================================

The review also reported that it found no extra stable state because the CTAT branch cannot run without the PTAT loop. Our search (``python3 -m duibias.studies.states``, see ``doc/bias.rst``) found one without the start-up leg. From a start with ``na`` charged and ``pg`` off, the CTAT branch runs at 3.3 to 4.7 uA for more than 20 us at ss, -40 degC and at ff, held by the charge on ``na``. With the leg in place every start at every searched corner ends at the operating point.

The VCO operating point budget
------------------------------

The plan's third round (findings 14 to 19) reviewed the VCO's operating point budget, and the fourth round (findings 20 to 22) the tail output ``itail`` and the closing sizing. Finding 20 is in the table of the bias above. The VCO is sized and simulated on the schematic only, so the rows whose run needs the layout say so.

== ======================================================= ================================================================ ==========================================================
#  failing case                                            what we did                                                      test or run that covers it
== ======================================================= ================================================================ ==========================================================
14 A 1 um varactor cannot follow at 7 GHz, and the         Varactors of L = 0.25 um, drawn as devices of three fingers, the tune_rf in signoff run at every corner: on the k = 62
   signed-off benches use the quasi-static card.           grouping with the RF card's best Q at the low end of the band    record the core oscillates with 1.210 / 0.808 / 1.403 Vpp
                                                           among those that keep the tuning range (see the varactor notes,  at tt / ss / ff, and both of the bench's checks pass (VCO
                                                           "Grouping"). The sizing takes the varactor's Q from the RF       core notes, "Varactor loss").
                                                           card's table.
15 The core current at the crossing ff, 1.26 V, 125 degC   No replica footer. k is now set at the locked corners (finding   tune.idd_core_ma at ff in signoff run;
   outgrows the budget once the bias drifts high.          24), and the crossing is recorded: 2.17 mA static by hand with   misses:vco_peak_crossing_current; the crossing in
                                                           the bias 5.5 % high and 2.09 mA oscillating in a transient (2.21 doc/crossings.rst.
                                                           and 2.12 mA on the k = 62 record).
16 The low-end swing at ss does not survive the tank       The sizing takes the margin at the low end of the band with 2    The sizing record's margin per corner (netlists/vco.json,
   wiring and the varactor loss.                           ohm of wiring and the spiral's resistance at the corner's        1.24 at ss, misses:vco_margin_budget); tune_rf in signoff
                                                           temperature, and the varactor's Q from the RF card at the drawn  run; tune on the extracted netlist comes with the layout.
                                                           grouping.
17 The spiral and wiring capacitance was 15 fF in the      The schematic carries 120 fF from each tank node to ground: the  ``tune`` at ss and ff in ``signoff run``; the hand check of
   study against 60 fF in the budget.                      spiral model's own 23.3 fF and a wiring allowance for the rest.  f0 from L and C in ``tests/test_core.py``.
18 ``tail_current`` compared the oscillating mean with a   The row compares the static operating point with the static hand ``tune.itail_err_pct`` at tt, ss and ff in ``signoff run``,
   static hand value.                                      value and is set at 5 %.                                         and the static hand current against ngspice in
                                                                                                                            ``tests/test_core.py``.
19 The spiral and wiring resistance rises by a third at    ``inductor2`` and the wiring allowance carry the aluminium's     ``tests/test_tank.py`` (resistance at 125 degC against 27
   125 degC and stopped the closing sizing at ss.          3.5e-3/K, and the sizing uses the hot resistance at ss.          degC); ``tune`` at ss in ``signoff run``.
21 The band edges leave about 5 fF per node beyond the     The sizing trims the varactor on simulated band edges. The       ``tune`` on the extracted netlist comes with the layout.
   budget.                                                 re-centring on the extracted tank comes with the layout.
22 The doubled-R_T figures of the plan were stale.         The fault's two entries follow their run.                        The ``[[fault]]`` entries of the doubled R_T come with the
                                                                                                                            startup bench.
== ======================================================= ================================================================ ==========================================================

The fifth and sixth rounds
--------------------------

The plan's fifth round (findings 23 to 27) checked the shipped core against the kit's RF card and probed the route to its layout, and the sixth (findings 28 to 31) read the plan that followed. The core was resized for them at schematic level. Rows 26, 27, 29 and 31 concern the drawn and extracted core and name the issue that will cover them.

== ======================================================= ================================================================ ==========================================================
#  failing case                                            what we did                                                      test or run that covers it
== ======================================================= ================================================================ ==========================================================
23 The signed-off benches use the card that goes with a    The start-up margin takes the varactor's Q from the RF card's    rf_swing on tune_rf in signoff run at tt, ss and ff (VCO
   plain sg13_lv_pmos, whose varactor Q is in the          table at the drawn grouping (three fingers a device), at every   core notes, "Varactor loss"): the core oscillates at every
   thousands. On the kit's RF card the core with k = 55    corner (1.24 at ss by hand). The tune_rf bench runs the sweep    corner. tests/test_varactor.py holds the channel formula
   did not oscillate at ss with vctrl at 1.2 V.            with both varactors on the RF card, and the project's row        to the RF card within 30 % and each RF table to a direct
                                                           rf_swing holds its smallest swing to 0.8 Vpp. The channel        run. The sizing record's margin per corner.
                                                           formula Q = 12 mu V_ov / (omega L^2) gives 9.1 against the RF
                                                           card's 10.6 at tt.
24 k was held by the ff, 1.26 V, 125 degC crossing, which  k is searched at the locked corners. It is held by the top of    tune.idd_core_ma in signoff run; k_passes, peak_static_ma
   no row binds, and the locked corners drew at most 1.23  the band at ff, which falls as the ff swing grows, not by the    and peak_oscillating_ma in netlists/vco.json;
   mA.                                                     current (1.24 to 1.33 mA oscillating at k = 61). The crossing is tests/test_core.py on the k search;
                                                           recorded: 2.17 mA static by hand with the bias 5.5 % high, 2.09  misses:vco_peak_crossing_current; the crossing in
                                                           mA oscillating in a transient.                                   doc/crossings.rst.
25 The kit's MOS cards default to pre_layout=1, and the    Every rendered netlist writes pre_layout on each kit MOS (1 on   python3 -m duibias.studies.prelayout in doc/vco.rst, "Pre-layout
   switch alone moves the band by about twenty times its   the schematic), and LVS of bias and primitives passes with it. A capacitance": the band moves up by about 1.0 GHz at the
   margin.                                                 study outside CI switches it off on the pairs and varactors.     bottom and 1.2 GHz at the top. tune on the extracted
                                                                                                                            netlist comes with the issue "VCO and vco_top layout".
26 LVS hands the drawn w, s, d and nr_r to the same Mohan  Not built yet. The inductor model already holds R and L from the The Greenhouse sum over the drawn spiral comes with the
   expression, so no run sees an error in L, and the leads drawn parameters.                                                issue "VCO layout generators"; the leads' inductance in
   and crossing are left out.                                                                                               the extracted netlist with the issue "VCO and vco_top
                                                                                                                            layout".
27 The schematic's 2 ohm of tank wiring goes when the      The schematic keeps the allowance, and the margin and the band   The extracted wire resistance of the tank and core supply
   extracted netlist takes over, which would raise the     trim carry it at the corner's temperature.                       comes with the issue "VCO and vco_top layout".
   spiral branch's Rp by 58 % at ss.
28 The RF card also carries the RF device's extra          tune_rf scales m of each varactor until its capacitance at 10    tune_rf in signoff run; tests/test_tune_rf.py holds the
   capacitance, so tune_rf as first planned would fail a   MHz, averaged over a 0.5 V swing of the gate around 0.6 V with   shipped varactor, scaled, to a direct capacitance run
   design that holds on silicon.                           vctrl at 1.2 V, equals the signed-off card's, and fails unless   within 1 %, and tests/test_rfcard.py measures the match on
                                                           its lowest frequency lies within 1 % of a reference point on the the rewritten lines (c_scale_err_pct). The 1 % check passes
                                                           signed-off card.                                                 since the reference carries the loss (finding 32).
29 The kit's LVS deck takes the IND area out of the top    Not built yet. Until the core is drawn the schematic carries the The lone-spiral extraction test comes with the issue "VCO
   metals, so klayout-pex never sees the winding, and the  winding's capacitance inside its 120 fF per node.                layout generators", the winding's capacitance in the
   model holds no capacitance.                                                                                              extracted netlist with the issue "VCO and vco_top layout";
                                                                                                                            misses:vco_spiral_capacitance_once.
30 The CI budget's rows summed past the whole, and tune_rf tune_rf writes each varactor as one line with m= per group and   The CPU time of .ci/run and of each VCO bench per corner
   as separate devices costs eight times the CPU.          runs its points side by side, three at a time.                   in the closing note.
31 klayout-pex writes plain resistors, so the extracted    Not built yet. The schematic's allowance carries tc1 = 3.5e-3/K. The writer's wire resistor at 125 against 27 degC comes
   wiring would stay at its 27 degC value at 125 degC.                                                                      with the issue "VCO and vco_top layout".
== ======================================================= ================================================================ ==========================================================

Review of the repair
--------------------

A helper that had no part in the repair was given the plan and its fifth and sixth rounds and the diff since the core of the previous issue, before findings R2 and R3 were mended. By its report it worked the hand margin at ss from the tables and the record, probed the sizing with faked band runs, and ran its own decks at tt and ff. It reported four faults, each shown with its run or probe.

== ======================================================= ================================================================ ==========================================================
#  failing case                                            what we did                                                      test or run that covers it
== ======================================================= ================================================================ ==========================================================
R1 The tune_rf check cannot pass at tt and ff with a       The plan was changed in its seventh round: the reference carries tune_rf in signoff run: the low end lies +0.56 / +0.94 /
   correct scaling. The loss itself lowers the swing and   the loss as one resistor of 2/G across the tank, with G averaged +0.28 % from the reference at tt / ss / ff on the k = 62
   raises the low end: the signed-off card with a resistor over its own swing (finding 32), and the check passes at every   record (VCO core notes, "Varactor loss").
   of the varactors' large-signal conductance (2/G, G      corner.
   measured at the reference's own swing) moves the low
   end by +1.89 % at ff and +0.96 % at tt, against +2.10 %
   and +1.51 % on the RF card. The channel's own dynamics
   add only 0.2 to 0.5 %. Our notes had put the whole
   offset on the RF card's large-signal behaviour.
R2 The sizing's band runs sampled the noise every 2 ps     The band runs take the tune bench's noise. The record was sized  The sizing record's band_trim against tune in signoff run
   where tune samples it every 10 ps, and read the band    again, and k fell from 64 to 61, because the edges do not        (VCO core notes, "Sign-off figures").
   edges 9 to 14 MHz above tune, so the trim centred the   move by the same amount.
   band off by that much.
R3 A band run in which the core does not oscillate ended   A dead core is a k that does not hold, and the sizing says when  tests/test_core.py, a dead core at k above 60 and a search
   the k search instead of marking that k as not holding,  the pass limit ends the search.                                  cut by the pass limit, both on faked trims.
   and the pass limit ended the search without a word.
R4 Two placeholders stood in the review table, the scaling The placeholders are filled, the scaling test takes the shipped  tests/test_tune_rf.py.
   test used a two-finger fixture, and the notes gave the  varactor lines, and the notes say that the margin's Q is the
   varactor's Q without its frequency.                     table's, scaled as omega squared to the hand's tank frequency.
== ======================================================= ================================================================ ==========================================================

Cases that held: the hand margin at ss from the tables and the record (1.0152 mA, gm 12.40 mS, Rp 205.6 ohm, margin 1.275, as recorded), the pairing of the quasi-static capacitance with the RF card's Q, the differential forms 2/G and C/2, the trim never keeping a negative slack, and the figures of the notes against the runs they name. The omega squared scaling is conservative, because the hand's frequency lies 8.6 % under the simulated one, and the margin at ss would read 1.42 at the simulated frequency.

The seventh round
-----------------

The plan's seventh round (findings 32 to 41) read the ``tune_rf`` bench, the band on both varactor cards, the CI budget and, in a second part, the varactor bias that will widen the band. Rows 32 to 34 and 36 are covered by the repair "the VCO band judged on the varactor's RF card", row 35 by the repair "CI within the specification's 60 minutes", and rows 37 to 41 by the issue "VCO tuning centred in the control range", which builds the AC-coupled gates.

== ======================================================= ================================================================ ==========================================================
#  failing case                                            what we did                                                      test or run that covers it
== ======================================================= ================================================================ ==========================================================
32 A reference point whose shunt takes the varactors' Q    The reference is the signed-off card with one resistor of 2/G    tests/test_tune_rf_reference.py holds the resistor to the
   at the static bias swings under the amplitude floor at  between outp and outn, G the mean of omega C / Q over the        tables by hand and the iteration to its own swing. The ss
   ss, so a correct RF sweep would fail the 1 % check.     reference's own swing and common mode, scaled to its frequency   case is kept as written and fails on the k = 62 record:
                                                           as omega squared. The first run takes the swing of the RF        the averaged reference swings 0.788 Vpp at ss, under the
                                                           sweep's top point, and the reference runs again until its        floor too, so it is a strict expected failure
                                                           resistor agrees with its own swing within 2 %. Its frequency is  (misses:tune_rf_reference_ss_floor). tune_rf in signoff
                                                           read from 0.2 V of differential amplitude, half the swing row's. run at tt, ss and ff (VCO core notes, "Varactor loss").
33 On an extracted netlist the varactors' terminals sit on tune_rf finds every sg13_lv_pmos with drain and source on vctrl,  tests/test_rfcard.py: 27 split groups a side (found), one
   net pieces, so a search by instance name finds nothing  joining net pieces through the wire resistors of its subcircuit,  merged device a side (split), 26 and 28 groups, gate and
   and a merged device lumps one gate resistance.          takes the side from the gate, requires the record's count and    vctrl swapped, a gate elsewhere, no varactor (each fails).
                                                           geometry within 1 %, and splits a merged device back into its    The match, c_scale_err_pct, is measured on the rewritten
                                                           drawn groups.                                                    lines and a copy with m 10 % high fails.
34 At k = 61 no re-centring holds both cards' edges, and   The trim takes at each corner the higher bottom and the lower    tests/test_core.py on the edge choice (both orders, 0.1
   the trim read the bottom from the wrong card at ss.     top of the two cards. k is the greatest that holds both bands,   MHz either side, a missing corner or card) and on the k
                                                           the RF swing at ss and the current; where none does, the least   search with faked runs; netlists/vco.json ``band_edges``
                                                           shortfall is shipped and recorded. The record is k = 62, 38.1    and ``band_shortfall``; misses:vco_band_both_cards until the
                                                           MHz short at the ff top on the signed-off card and 33.5 MHz at   missing range came from the issue "VCO tuning centred in
                                                           the tt bottom on the RF card.                                    the control range".
35 pytest runs in one process before signoff, so CI's      pytest runs one worker a core (pytest-xdist), with the tests     The two-core clean-clone runs in the README, "CI time".
   serial part takes about 19 of the 60 minutes on two     that share an expensive fixture grouped; KLU, startup at 300 ns
   cores.                                                  and 3 ps, and a sizing rebuild that confirms the committed trim;
                                                           .ci/run prints each step's wall and CPU time.
36 The 2 ps step reads the tt bottom 6.4 MHz under a 1 ps  Measured at tt: 2 ps reads the bottom 6.42 MHz and the top 8.02   A one-off run outside the tree, recorded in the VCO core
   run, a fifth of the bottom's margin.                    MHz under 1 ps, with the swing within 0.26 %. The bench keeps    notes, "Simulator step". The sizing's 30 MHz edge margin
                                                           2 ps and the sizing's edge margin carries the difference.        names the step's share.
37 The AC-coupled gates' bus decays with R C for           A switch holds each bus at vss behind a filter while en is low   startup and tune in signoff run on the vco_top schematic
   microseconds after the enable edge, and the gate stress and for 114 to 153 ns after the edge. startup prints f_settle_ns  at tt, ss and ff; the gate to the well is listed (review
   approaches 1.65 V.                                      against a settled reference (row freq_settle, 250 ns) and tune   V2).
                                                           prints the gate-to-vctrl stress (row gate_stress, 1.65 V).
38 Holding the tank at its common mode while off draws mA  Dropped. Only the gates are held, and the tank sits at vdd while pd in signoff run at tt, ss and ff with the network.
   through the PMOS pair.                                  en is low.
39 A band bench that starts with the bus at its bias and   tune, tune_rf and the sizing's band runs start with en low,      render.TUNE; the hold times in doc/varactor_bus.rst.
   measures within 50 ns reads a bias that has not         raise it at 1 ns and measure from 160 ns, after the release at
   settled.                                                every locked corner.
40 An NMOS hold switch to vss conducts on the bus's        The switch sits on the hold node behind a 3 kOhm rhigh, with a   The switch's current and the hold node's ripple at ff,
   negative swing and pulls the bias.                      cap_cmim that divides the bus swing by about 26 there, and has   1.26 V, 125 degC in doc/varactor_bus.rst.
                                                           no diffusion on the bus.
41 One resistor per varactor group costs the phase noise   One bus a side with one rhigh serpentine, sized for the hand     The bus noise at 1 MHz against .noise in
   and area rows; the noise goes as K^2 / R.               estimate 10 dB under the phase-noise row at the hand peak gain   doc/varactor_bus.rst.
                                                           at tt, and at least 1 MOhm (K / 1 GHz/V)^2, where the gate
                                                           current allows; it caps the resistor at 1.04 MOhm (row H1).
== ======================================================= ================================================================ ==========================================================

Review of the varactor bias network
-----------------------------------

The network of the issue "VCO tuning centred in the control range" has parts that the plan left to us: the filter between the bus and the hold switch, the switch itself, the hold level and the delay. Before their results were taken, a helper that had no part in them read the specification, the plan and a page of the choices with the first prototype's figures (the k = 62 core with 21 groups and 2.0 pF of coupling a side, Ra 5 kOhm, Rb 3.4 MOhm, Ch 100 fF, a 1 um switch, the bus held at ``vss``). It rebuilt the network in its own decks on kit devices, with a delay of its own choosing (190 kOhm and 1 pF, a 1 um discharge device), and ran single-thread transients at tt, ss, ff and at ff and tt at 125 degC. It reported six faults, each with its run.

== ======================================================= ================================================================ ==========================================================
#  failing case                                            what we did                                                      test or run that covers it
== ======================================================= ================================================================ ==========================================================
V1 After a long on time, a 2 to 3 ns off pulse left no     The shipped delay is 1.2 MOhm into 43 fF, emptied by a 1 um      ``python3 -m duibias.studies.varactor_bus``: the hold after
   hold at all at ss, because the 1 um discharge device    device on ``enb`` in well under a nanosecond, so the RC of the   the first edge and after a 2 ns off time at tt, ss, ff and
   could not empty a 1 pF delay capacitor. The frequency   review's case does not arise. The startup bench still never      ff at 1.26 V and 125 degC (``doc/varactor_bus.rst``). The
   was 0.16 to 0.32 % low 250 ns after the re-enable.      pulses ``en``.                                                   ``startup`` bench does not run a short off time.
V2 The gate to the n-well on ``vdd`` reaches 1.653 V at    Not mended. The row ``gate_stress`` holds the gate to the        The study prints both voltages over the whole tune point
   ff, 125 degC and 1.676 V at ff, -40 degC with ``vctrl`` channel, as the issue asks, and reads only the settled window.    and over its window at every corner; listed as
   0, and at the enable edge, while the bus is still       A bias about 0.1 V above ``vss`` would lower both by 0.1 V, but  ``misses:varactor_gate_well_stress``.
   kicked below ``vss``, gate to ``vctrl`` and gate to     it needs a reference that is on while ``en`` is high and a
   well peak at 1.63 to 1.88 V for a few ns.               hold to it, which we have not built.
V3 21 groups miss ``tune_low`` at tt and ss.               The varactor is the sizing's trim on both cards from the hand    ``netlists/vco.json`` ``band_trim`` and ``band_edges``;
                                                           width, not the prototype's count.                                ``tune`` and ``tune_rf`` in signoff run.
V4 The prototype's resistor lengths left out the kit's     The sizing draws rhigh from a fit to kit runs of the drawn       ``tests/test_network.py`` holds the fit to kit operating
   narrower effective width and its heads, so its values   widths at each corner, heads and bends included; the bus         points of three drawn resistors, a 13-body serpentine
   were 19 % high.                                         resistor is one serpentine of ``b`` bends.                       among them, within 1 %.
V5 The plan's rule of 1 MOhm (K / 1 GHz/V)^2 assumes       The sizing takes the larger of the rule and the hand estimate    The study's noise on the bus at 1 MHz against
   about 3.2 pF on the bus; at 2.4 pF the hand estimate    with the bus's own capacitance, 4kT / (R (2 pi f C)^2) times     ``.noise`` (``doc/varactor_bus.rst``); ``pnoise`` is not
   needs 1.8 MOhm (K / 1 GHz/V)^2.                         K^2 / (4 f^2) for two sides.                                     built.
V6 The filter branch loads each bus with 0.20 mS, which    The hand tank counts the filter's conductance through the        ``netlists/vco.json`` margins at every corner.
   lowers the ss margin by about 1.5 %.                    coupling divider in the start-up margin.
== ======================================================= ================================================================ ==========================================================

Cases that held in the review: the settled gate to ``vctrl`` stays between 1.49 and 1.54 V at every corner, the frequency is within 0.1 % after 32 to 74 ns with the bus held and the release moves it by at most 0.03 %, off pulses that arrive while the delay is still charging leave at most 0.033 % at 250 ns, the mean gate current lifts the settled bus by 6 to 33 mV at ``vctrl`` 1.2 V where the gain is about 0.01 GHz/V (at worst +0.057 % at ff, 125 degC and 0.6 V), the hold node sees 35 to 39 mV peak to peak at ff and 125 degC and the switch rectifies about 0.1 nA, and with ``en`` low the bus and the hold node sit within 60 uV of ``vss``, so the network adds no measurable power-down current. Not run in the review: ``tune_rf`` with the network, an extracted bus, the phase-noise bench, ss at -40 degC with ``vctrl`` at 1.2 V, and mismatch in the delay.

Review of the longer hold and the smaller bus resistor
-------------------------------------------------------

The issue "the carrier is not back on frequency after the enable edge" found the buses released 14 to 28 mV off their level about 50 to 60 ns after the edge, so the carrier sat 0.3 to 0.7 % from its settled frequency for the bus's 21 us. We proposed a hold of about 150 ns, a bus resistor of about 1 MOhm instead of 4.82 MOhm because the varactors' gate current settles each bus I R above the hold level, and a sign-off row that judges the carrier from 250 ns after the edge against a reference run with the buses at their DC level. Before the design work a helper that had no part in the proposal read the specification, the plan and a page of the proposal with our runs, and ran 16 transients and 4 operating points of the proposed ``vco_top`` schematic (delay rhigh doubled, bus rhigh 102.4 um with two bends, gear at 3 ps and reltol 1e-4). It reported three faults.

== ======================================================= ================================================================ ==========================================================
#  failing case                                            what we did                                                      test or run that covers it
== ======================================================= ================================================================ ==========================================================
H1 At 1.02 MOhm the buses' resistor noise is 4.2 dB over   Kept. The gate current and the carrier row set the resistor      ``tests/test_network.py`` holds the record's noise figure
   the -110 dBc/Hz that the plan's rule of 1 MOhm          (``network.gate_offset_pct``), 1.04 MOhm, whose noise lies 4 dB  against its limit as a listed miss
   (K / 1 GHz/V)^2 protects, and no bench sees it.         over the sizing's limit by hand, so the plan's noise rule is     (``misses:vco_bus_noise_rule``).
                                                           broken on purpose. The phase-noise bench is not built.
H2 tune, tune_rf and the sizing's band runs still measure  The window moved to 160 to 180 ns after the 1 ns edge, after     render.TUNE and the sizing's BAND_RUN; the hold times in
   65 to 85 ns after the edge, inside the new hold, where  the release at every locked corner (153 ns at ss). It costs      doc/varactor_bus.rst.
   the bus still moves by about 0.27 % of carrier at ss.   about twice the CPU of those runs.
H3 Five startup points and five references take about      Not mended. The five points stay, so the row covers the control  The README's "CI time".
   45 min of CPU a corner, which puts CI far past its      range, and the CI time is written down as it is.
   budget.
== ======================================================= ================================================================ ==========================================================

Cases that held in the review: the hold ended 147.8 ns after the edge at tt, 123.5 at ff and 154.5 at ss, after the bus had reached its floor at every locked corner, and re-armed fully after 2 ns and 20 ns off times. The switch's release put at most 0.1 mV on the bus at the locked corners and 0.75 mV at ff, 1.26 V, 125 degC. The carrier from 250 ns lay within -0.024 % (ff, 0.75 V), -0.016 % (ss, 0.6 V) and -0.012 % (tt, 0.6 V after a 2 ns off time) of the reference, and a reference started with ``en`` high agreed with one started from the edge to 2 ppm. With reltol 1e-4 the released bus drifted about 2 uV/ns. The switch's leakage at ff, 1.26 V, 125 degC now settles the bus at about -13.6 mV instead of -64 mV, still about 0.3 % of carrier, but only microseconds after the release. Not run in the review: the 1 kOhm bypass of the committed reference (the review ran 2 kOhm), ``tune_rf`` and the sizing with the new window, and an extracted bus.


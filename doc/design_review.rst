Design review
=============

The architecture was reviewed before design work began, a second review of
the plan added five cases, a third review of the built ladder added two and
a fourth review of the built DAC and comparator added four.
Each finding is kept here with the case that fails, the fix now in the
design, and the test or run that covers it. A test that is not built yet is
named as such and has a row in ``signoff/pending``.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With nine conversion bits the INL floor of the thesis's metric is
       -0.92 to -1.005 LSB with perfect weights, so calibrated samples fail
       the 1 LSB row.
     - high
     - Every conversion uses all eleven bits; b2 to b10 are still scaled to
       255 and the code is clipped to 0 to 255.
     - ``tests/metrics.test``: the eleven-bit loop with perfect weights
       gives 0.649, 0.629 and 0.600 LSB at r_min, r_nom and r_max (limit
       0.7), and nine bits with a truncated sum give -0.949 and +0.908 LSB
       against the thesis's -0.99 and +0.93 (within 0.05). The ``calib``
       rows of INL over 30 samples run in CI.
   * - DR2
     - Successive-approximation sums stop below their targets, so every
       measured sum is low by w0/2 and the solved ratio falls below r_min.
     - high
     - The engine adds w0/2 to each measured sum before solving.
     - Not built yet: engine cases from known ladders at r_min and r_max
       (r within 0.2 %), and r against the mean extracted ratio of b0 to b4
       in ``calib``.
   * - DR3
     - The reset pedestal, kickback and input offset at ``top`` exceed the
       measurement range of b4, and the engine returns wrong weights without
       an error.
     - high
     - ``rep`` copies the capacitance and reset device of ``top`` and is
       reset with it; a five-bit trim on ``rep`` is searched first; the
       comparator is clocked during reset; the engine stops on a saturated
       direction.
     - ``cxc_ladder`` holds ``rep`` (11 units and three small units in the trim bank, its own lvt reset device), and
       its LVS runs in every sign-off. Not built yet: ``cmp``, the trim, and
       the engine cases at plus and minus 4 w0.
   * - DR4
     - The MIM corners move the unit by about 15 % while the extracted
       wiring stays fixed, so the link ratios spread over the corners and can
       leave the window.
     - high
     - 4 um units over a met1 shield, a = 5 and b = 14 chosen from the
       extracted ladder. The termination is three whole units, and the
       fine units of the retuned rows (DR19) are MIMs of their own that
       follow the units over the corners.
     - The ``weights`` rows at tt, ss, ff and over 30 samples in
       ``signoff run signoff/cxdac.toml``; ``make ratio``; the
       ``weights_agree`` check in ``make test`` (0.5 % per ratio, 1 % per
       weight, at every corner). ``make check-layout`` (``check/layout.py``)
       requires ``vss`` metal under every shape of the floating nodes, dummy
       units on every array edge and guard rings around every transistor,
       on ``cxc_ladder`` and ``cxdac``; the ``shield_gone`` fault must fail
       it.
   * - DR5
     - With small units the settling row sets no drive, and halving a
       minimum switch gives a device with no model, so the fault cannot be
       caught.
     - high
     - 4 um units make the MSB load large enough that settling sets the
       drive; switches are 0.84 um fingers and the fault halves the finger.
     - The sweep of ``doc/switch_sizing.md`` at ss: two pfet fingers and one
       nfet finger settle the slower edge in 3.19 ns, and 6.49 ns with the
       b10 fingers halved. In the CI run of commit c98cd76 the ``settle``
       bench, with the comparator on ``top``, gives 3.47 ns at ss and
       3.59 ns at most over 30 samples, and the ``msb_switch_half`` fault is
       caught. ``settle_estimate`` in ``make test`` holds the bench within a
       factor of 1.5 of R_on times the MSB load (1.24 at ss).
   * - DR6
     - A standard nfet cannot reset the nodes to vdd/2 at the slow corner in
       time.
     - high
     - Every floating node, ``top``, ``rep`` and the trim node have an
       ``nfet_01v8_lvt`` reset device of 2/0.35 um, chosen by the reset
       study (``doc/reset_study.md``), whose capacitance the ratio
       calculation counts.
     - The ``reset_residue`` row of the ``reset`` bench at tt, ss and ff in
       CI (at most 1.8e-4 LSB, at ss, in the CI run of commit c98cd76),
       and the same bench at ss, -40 C outside CI (6.2e-4 LSB,
       ``signoff sim signoff/cxdac.toml reset --corner ss --at temp=-40``
       on the same cells).
   * - DR7
     - A solve of the netlist's explicit capacitors misses the reset
       devices' capacitance and differs from ngspice by about 1 %.
     - medium
     - The numpy solve adds the devices' operating-point capacitances from
       ``.op`` in the same run; ``design/ratio.tcl`` adds the drain
       capacitance of each reset device per corner.
     - ``design/device.tcl`` reads the drain capacitance of the reset device
       at tt, ss and ff from an ngspice ac run (a 10 fF reference in the same
       deck must read within 0.1 %); ``weights_agree`` in ``make test``
       compares the hand calculation with the bench; ``numpy_weights`` in
       ``make test`` compares ``xcheck/weights.py`` on the extracted
       ``cxdac`` with the bench at tt within 1 % per weight, and its drawn
       case with 0.4 fF of device capacitance agrees within 0.1 % and
       misses the 1 % check without it.
   * - DR8
     - Repeated BWE series do not fit the CI time.
     - medium
     - One pass per direction, and a behavioural comparator above 60 s per
       ``calib`` run.
     - ``.ci/run`` prints each stage's time. One tt ``calib`` run of the
       content of commit 3cb5630 took 55.4 s of ngspice and 3.7 s of post
       script with the loop on one core.
   * - DR9
     - With nine conversion bits code 255 appears only at exact full scale.
     - low
     - Resolved by DR1.
     - ``tests/metrics.test``: code 255 comes from the clipped sum at
       the top of the eleven-bit ramp, and the nine-bit ramp never reaches
       it and counts one missing code.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Item
     - Failing case
     - Rule now in the design
     - Covered by
   * - DR10
     - ``calib`` never measures the analog weights, so a loop that uses the
       engine's weights for both sets passes INL with a wrong calibration.
     - Each ``calib`` run also measures the settled step of every bit at
       ``top`` on the same netlist and mismatch draw; these are the loop's
       analog weights and the engine's file gives only the digital ones.
     - Each ``calib`` run measures the analog weights as the mean of a
       rising and a falling step after a short reset, and the loop takes
       them as its search weights. ``tests/metrics.test`` case 2.4: a
       digital b10 weight 3 LSB high with the analog weights right fails
       the INL row. ``iwacx:bench:calib`` stays open for the behavioural
       decisions.
   * - DR11
     - Trim plates that do not move after reset leave ``rep`` untrimmed, so
       every reset erases the offset trim, and a code from 0 trims one sign
       only.
     - In ``cxdac`` the trim plates are gated by ``rst``: NORs with ``rst``
       for ``trim[3:0]`` and NANDs with ``rstb`` for ``trim[6:4]`` hold them
       at code 15 while ``rst`` is high, and they move to ``trim[6:0]`` once
       the reset devices have opened (DR17 gives the held code).
     - The ``trim`` bench starts every code from the reset state with the
       code held and reads ``rep`` after the release, against code 64.
       Figures are in the README's results.
       ``trim_residue_mv`` comes with ``calib`` (``iwacx:bench:calib``).
   * - DR12
     - An address change while ``clk`` is high opens a second wordline and
       the ROM returns a mix of two words.
     - A[3:0] pass latches that are transparent while ``clk`` is low; the
       ``read`` bench changes the address just after each rising edge.
     - The ``read`` bench on the extracted ``rom16x12`` reads all sixteen
       words at tt, ss and ff with each address changed 0.2 ns after a
       rising edge. ``tests/rom_logic.test`` runs the latches and the decoder
       with the address changed 0.1 ns after each rising edge; with the
       latch made always transparent (a throwaway edit, not committed) the
       next address's wordline rose in the high phase.
   * - DR13
     - Reset leakage in the lowest-node calibration state, with node 7 below
       ``vss``, droops ``top`` during a conversion.
     - The 2/0.35 um reset device of the reset study. In the state of the
       case (b10 up, b9 to b7 kept low, b6 on trial) n7 reaches -0.14 V at
       ff, 125 C, not -0.18 V.
     - The ``droop`` row of the ``reset`` bench at ss and ff, both at
       125 C: 0.046 LSB at ff and 0.014 LSB at ss, against 0.1 LSB, in the
       CI run of commit c98cd76.
       ``bench/reset_leak.sp`` gives 30.3 nA from a fixed -0.18 V, which the
       bench does not reach.
   * - DR14
     - ``settle`` times one b10 edge, while the pfet and nfet of a switch
       differ two to three times in resistance.
     - ``settle`` times both b10 edges and reports the slower;
       ``bp_switch`` has separate pfet and nfet finger counts (two and one).
     - The ``settle`` bench prints ``rise_ns`` and ``fall_ns``; the rising
       edge is the slower at every corner (3.47 ns against 2.45 ns at ss).
       ``msb_switch_half`` halves both devices of the b10 pair. The
       ``bit_settle`` row times both edges of every bit; a bit 3 driver
       with its pfet at half width survives it (``signoff/pending``).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Item
     - Failing case
     - Rule now in the design
     - Covered by
   * - DR15
     - The nodes are coupled by xC, so the slowest reset mode carries
       C + 4xC per node, and a short window leaves residues that saturate
       the b4 measurement.
     - The reset study compared wider, longer, stacked and bridged devices;
       2/0.35 um without bridges closes the calibration transitions in 22
       cycles in its record. That record's rail case forced only ``top`` and
       ``rep`` (``doc/reset_study.md``); forced on every node, as in the
       ``reset`` bench, the rails need 61 cycles (304 ns) at ss, -40 C, so
       the window is 80 cycles (400 ns), with the comparator clocked in its
       last two.
     - ``doc/reset_study.md``; the ``reset_residue`` row at every corner in
       CI, and the crossing run at ss, -40 C above.
   * - DR16
     - At ff the b4 measurement range is smaller than a trim residue of
       w0/2.
     - Seven trim bits (DR17) with a step of at most w0/4 on a divider
       node (``trim_bank``), and the b4 headroom row of ``calib``.
     - The ``trim_step``, ``trim_range_pos`` and ``trim_range_neg`` rows,
       and the ``b4_headroom`` rows of ``calib`` at tt, ss, ff and over 30
       samples, which fail (README, Calibration).

Fourth review
-------------

The fourth review found DR17 to DR20. DR19 is closed by the retuned ladder
and DR17 by the seven-bit trim below. DR18 and DR20 are built into the
``calib`` bench and the ``reset`` bench, and their rows fail as
``signoff/pending`` lists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Item
     - Failing case
     - Rule now in the design
     - Covered by
   * - DR19
     - The kT/C noise that ``top`` and ``rep`` keep at release is shared by
       every strobe of a conversion, so no majority removes it, and on the
       first ladder three sigma of it nearly filled the b4 measurement range
       (w0 + w1 + w2 + w3 - w4, 0.40 w0 at ff with links 1 to 4 at 1.894
       to 1.900).
     - Links 1 to 4 are retuned to about 1.851 at tt. Rows 0 to 2 carry 9,
       11 and 12 whole series units and two fine units each (2.84, 3.05 and
       3.28 um square), row 3 keeps 14 units, and the termination is three
       units. The fine units sit centred in unit slots, and dummies fill
       the rest of each row.
     - The ``b4_range`` rows of the ``weights`` bench (at least 0.70 w0 at
       tt, ss, ff and over 30 samples), with the drawn comparator on
       ``top`` and ``rep``: 0.875, 0.975 and 0.749 w0 at tt, ss and ff and
       at least 0.863 w0 over 30 samples in the CI run of commit c98cd76.
       ``make ratio`` prints the range at each corner.
       The ``calib`` bench injects the frozen noise from its own ``.noise``
       of ``top`` minus ``rep`` in reset (164, 185 and 145 uV at tt, ss and
       ff) as one ``trrandom`` value a reset, and its ``b4_headroom_w0``
       counts three sigma of it with the strobe noise that the majority
       leaves. ``tests/calib_post.test`` checks that sum by hand.
   * - DR17
     - Six trim bits cannot reach plus and minus 8 w0 at a step of w0/4, and
       the offset that the trim cancels is one-sided: ``top`` sits above
       ``rep`` after a reset, and the comparator's threshold on the DAC
       adds to it.
     - ``trim[6:0]``: the ground group of ``t`` became the seventh binary
       group of 64 units, with five ground units left on ``t``. The plates
       sit at code 15 while ``rst`` is high, so the rise to the code at
       release lifts ``rep`` by a fixed charge, and the comparator on the
       DAC, clocked in every reset cycle, flips near code 51 to 62 instead
       of 102 to 111. The trim switches have six pfet and two nfet fingers,
       so that ``rep`` settles before the first clock edge after the
       release.
     - The ``trim_step``, ``trim_range_pos`` and ``trim_range_neg`` rows at
       tt, ss and ff, and the ``trim_centre`` rows of the ``dac_offset``
       bench (the flip code at least 6 mV at ``rep`` from both ends of the
       range, at tt, ss, ff and over 30 samples, each sample's code
       printed as ``trim_code``).
   * - DR18
     - The strobe noise of the comparator alone (about 0.2 w0 rms) exceeds
       the b4 range at three sigma, and a search over whole trim codes ends
       anywhere within one step.
     - Every calibration decision is the majority of K = 9 strobes, the
       strobe noise is a ``trrandom`` source with one value a strobe and the
       size of the run's own ``.noise`` on the input pair, and the trim
       search ends with 31 strobes at each of three codes around the flip.
     - ``tests/majority.test`` (the inputs 3.0, 2.03, 1.62, 1.23 and 0.96
       sigma for K = 1 to 15), ``tests/numpy_majority.py`` (a Monte Carlo
       at K = 9 within 5 %), the noisy engine case of ``tests/bwe.test``,
       and the ``b4_headroom`` rows.
   * - DR20
     - K strobes a decision hold the lowest-node state K times longer, so
       the droop over a calibration conversion grows K times.
     - The ``reset`` bench holds the n7 state of the b10 up measurement and
       the n1 state of the b4 up measurement for K x 55 ns and prints
       ``droop_calib_lsb``. No order of the up direction keeps every node
       above ``vss``, because the nodes float after the reset and depend
       only on the plate changes since it (``doc/reset_study.md``).
     - The ``calib_droop`` row at ss and ff, 125 C, which fails with 0.118
       and 0.371 LSB (``signoff/pending``).

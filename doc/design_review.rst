Design review
=============

The architecture was reviewed before design work began, and a second review
of the plan added five cases. Each finding is kept here with the case that
fails, its severity, the fix now in the design, and the test or run that
covers it. A test that is not built yet is named as such and has a row in
``signoff/pending``.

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
     - Not built yet: loop tests at r_min, r_nom and r_max, the nine-bit
       floor case, and the ``calib`` rows over 30 samples.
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
     - ``cxc_ladder`` holds ``rep`` (13 units, its own lvt reset device), and
       its LVS runs in every sign-off. Not built yet: ``cmp``, the trim, and
       the engine cases at plus and minus 4 w0.
   * - DR4
     - The MIM corners move the unit by about 15 % while the extracted
       wiring stays fixed, so the link ratios spread over the corners and can
       leave the window.
     - high
     - 4 um units over a met1 shield, a = 5 and b = 14 chosen from the
       extracted ladder, and a termination of seven whole units.
     - The ``weights`` rows at tt, ss, ff and over 30 samples in
       ``signoff run signoff/cxdac.toml``; ``make ratio``; the
       ``weights_agree`` check in ``make test`` (0.5 % per ratio, 1 % per
       weight, at every corner).
   * - DR5
     - With small units the settling row sets no drive, and halving a
       minimum switch gives a device with no model, so the fault cannot be
       caught.
     - high
     - 4 um units make the MSB load large enough that settling sets the
       drive; switches are 0.84 um fingers and the fault halves the finger.
     - Not built yet: the drive sweep at ss, ``settle`` and the
       ``msb_switch_half`` fault.
   * - DR6
     - A standard nfet cannot reset the nodes to vdd/2 at the slow corner in
       time.
     - high
     - Every node, ``top`` and ``rep`` have an ``nfet_01v8_lvt`` reset
       device (w 1 um, l 0.15 um in ``cxc_ladder``), whose capacitance the
       ratio calculation counts.
     - Not built yet: ``reset`` at ss 125 C in CI and at ss -40 C outside
       CI.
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
       ``make test`` compares ``xcheck/weights.py`` with the bench at tt
       within 1 % per weight, and its drawn case with 0.4 fF of device
       capacitance agrees within 0.1 % and misses the 1 % check without it.
   * - DR8
     - Repeated BWE series do not fit the CI time.
     - medium
     - One pass per direction, and a behavioural comparator above 60 s per
       ``calib`` run.
     - ``.ci/run`` prints each stage's time. Not built yet: the timed
       ``calib`` run.
   * - DR9
     - With nine conversion bits code 255 appears only at exact full scale.
     - low
     - Resolved by DR1.
     - Not built yet: a metrics case at the top of the ramp.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule now in the design
     - Covered by
   * - 1
     - ``calib`` never measures the analog weights, so a loop that uses the
       engine's weights for both sets passes INL with a wrong calibration.
     - Each ``calib`` run also measures the settled step of every bit at
       ``top`` on the same netlist and mismatch draw; these are the loop's
       analog weights and the engine's file gives only the digital ones.
     - Not built yet (``iwacx:bench:calib``).
   * - 2
     - Trim plates that do not move after reset leave ``rep`` untrimmed, so
       every reset erases the offset trim, and a code from 0 trims one sign
       only.
     - ``cxdac`` drives the trim plates to mid-code while ``rst`` is high and
       to ``trim[4:0]`` after release; ``trim_residue_mv`` is measured after
       a fresh reset with the code held.
     - Not built yet (``iwacx:bench:trim``).
   * - 3
     - An address change while ``clk`` is high opens a second wordline and
       the ROM returns a mix of two words.
     - A[3:0] pass latches that are transparent while ``clk`` is low; the
       ``read`` bench changes the address just after each rising edge.
     - Not built yet (``iwacx:cell:rom16x12``, ``iwacx:bench:read``).
   * - 4
     - No bench measures the droop of a floating node through its reset
       device at 125 C, which is worst when calibration drives a node below
       ``vss``.
     - ``reset`` gets a droop row at ss and ff, 125 C, over a whole conversion
       and the lowest-node calibration state; ``calib`` runs once at ff,
       125 C.
     - Still open. ``bench/reset_leak.sp`` (ngspice, the drawn reset device
       alone at ff, 125 C) gives 32.7 nA from a node at -0.18 V and 0.55 nA
       from a node at 0 V, against the 4 nA budget, so the case holds. The
       fix and the droop row come with ``cxdac`` (``iwacx:bench:reset``).
   * - 5
     - ``settle`` times one b10 edge, while the pfet and nfet of a switch
       differ two to three times in resistance.
     - ``settle`` times both b10 edges and reports the slower; ``bp_switch``
       has separate pfet and nfet finger counts.
     - Not built yet (``iwacx:cell:bp_switch``, ``iwacx:bench:settle``).

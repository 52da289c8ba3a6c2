Design review
=============

One review of the plan came before any design work. Each row below is one of its findings, with the fix the plan took and the run or test that now covers it. Where the covering part is not built yet, the row says "planned" and names the issue that builds it. The device figures in the failing cases are the review's own runs with ideal 10 pF capacitors, before extraction.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every PMOS pass switch leaks at the hot corners. At W/L 2/0.35, Vgs = 0 and \|Vds\| = 0.9 V a pfet_01v8_lvt leaks 776 nA at fs 85 °C and 389 nA at ff 85 °C, and the pump gives 1.25 to 1.61 V against row 1.
     - high
     - Pass devices of S3 to S7 near L = 1 µm, inverter PMOS at L ≥ 2 µm, a leakage term in the budget and in the sizing code.
     - Switch study at the 15 points with the leakage of every pass device at fs 85 °C and ff 85 °C (``doc/pump_study.md``). PMOS pass devices of 4/1.0 leak 18.3 nA at fs 85 °C. Row ``pump_vout`` on the extracted pump in ``signoff run`` gives 2.186 V at fs 85 °C and 2.226 V at ff 85 °C. The leakage term of the sizing code reads 64 mV against 58 mV from ngspice (``tests/sizing_sim.test``, a listed miss at 8.5 %).
   * - 2
     - S1 and S2 with only VIN of gate drive cannot meet row 1 at any size, and an NMOS S1 with VIN of drive never started at sf −10 °C.
     - high
     - S1 and S2 are NMOS DCTS in isolated p-wells with about 2·VIN of drive, plus a diode-connected start-up device from VIN to n1.
     - Switch study, start-up run at ss −10 °C and VIN 0.40 V (``doc/pump_study.md``). On the extracted pump in ``signoff run``, row ``pump_vout`` gives 2.005 V at sf −10 °C, and row ``pump_start`` crosses in 40 of 40 samples, the slowest after 378 cycles.
   * - 3
     - A trip built on a pfet_01v8_lvt threshold moves ±244 mV over the corners and cannot meet row 4.
     - high
     - The trip is set by NMOS thresholds only, with a PTAT ladder of several ratioed cells, studied at the 15 points before layout.
     - Detector trip study at the 15 points (``doc/detector_study.md``). With NMOS thresholds only, the shared threshold shift cancels out of the trip and a slope proportional to temperature remains. Three recorded attempts leave the best trip at 1.040 to 1.382 V, so the study's exit criterion is out of reach and listed in ``signoff/pending``. Row ``trip_rise`` after layout is planned (level detector issue).
   * - 4
     - The storage node reaches 2.0 to 2.5 V with the row-1 load and up to 4.8 V with only the detector, above the 1.95 V a 1.8 V device may see.
     - medium
     - An over-voltage shunt branch in the detector, tripping near 1.88 V, and the ``frontend_stress`` and ``pump_stress`` benches.
     - ``pump_stress`` gives a largest span of 1.184 V across any pump transistor at VIN 0.70 V (tt −10 °C), within 2·VIN. ``frontend_stress`` and the shunt are planned (over-voltage shunt issue).
   * - 5
     - A pump bench that probes inner nets voids the opened-via fault run, because only top-cell labels exist under a layout fault.
     - medium
     - Row benches measure only at top-cell pins and supply currents. Inner spans live in ``pump_stress``, which no fault runs.
     - The row benches probe only VIN, PH1, PH2, VOUT and the supply currents. The fault ``via_open`` leaves out the via3 of the third column's drop. In ``signoff run`` it drops row ``pump_vout`` to 0.06 to 1.13 V over the 15 points, against 2.005 to 2.296 V for the healthy pump, and is caught.
   * - 6
     - A widened current-limit device placed through the shared ``detbranch`` leaf widens both branches, so the trip shift cancels to first order.
     - medium
     - The fault widens the device in one branch instance only, through a tiler patch, with its shift predicted per corner.
     - Planned (level detector issue): two fault entries on rows ``trip_rise`` and ``det_iq``.
   * - 7
     - A 33 µm column pitch puts opposite-phase bottom plates 1.10 µm apart (capm.2b wants 1.2 µm, Magic's capm.11 1.34 µm) and leaves no room for the top-plate drop.
     - medium
     - Column pitch of 34.8 µm with the drop pad 1.34 µm from both capm edges.
     - DRC of ``dickson6`` in both decks and row ``pump_area`` in ``signoff run``. The tiler places the drop pad 1.34 µm from both capm edges, and the block measures 41,683 µm² against 50,000 µm².

Second review
-------------

A second reading of the plan and the specification raised four cases, none of them simulated by the reader. We ran the shortest simulation that shows each one where a part exists to run it on. The table keeps the cases that hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - What we ran or concluded
     - Where it goes
   * - 1
     - The over-voltage shunt must draw at most 5 nA at 1.80 V yet clamp at 1.95 V, a window of ±75 mV around 1.88 V, while a threshold stack of the plan's kind spreads by about ±94 mV at that level.
     - The arithmetic holds for the plan. The shunt is not built, so nothing was simulated.
     - The shunt joins the first detector study, with the exit limits of at most 5 nA at 1.80 V and at most 1.95 V while sinking 0.5 µA, at all 15 points with mismatch, and trim taps on its stack (``plan:block:shunt`` in ``signoff/pending``).
   * - 2
     - No row shows that the load switch connects the load above the trip or keeps it off below, and ``det_sweep`` states no load on VLOAD.
     - Holds for the plan. The detector is not built.
     - ``det_sweep`` gets a 100 nA load on VLOAD, and the project's own checks at all 15 points hold ``i_load_off`` to at most 10 nA and the VDD-to-VLOAD drop once on to a stated largest value (``brief:block:leveldet``).
   * - 3
     - A ramped sweep counts the output stage's delay as hysteresis. At 4 nA a 0.2 pF node takes about 30 µs to move 0.6 V, worth 30 mV per edge on a 1 V/ms ramp.
     - Holds for the plan, which states no ramp rate. The bench is not built.
     - ``det_sweep`` holds VDD at each step until OUT settles in both directions, and once per corner a run with doubled hold time must move neither trip by more than 5 mV (``olitile:spec:hysteresis``).
   * - 4
     - Three NMOS drops plus a PTAT ladder that cancels their slope trip near 1.6 V rather than 1.2 V.
     - A diode-connected nfet_01v8_lvt of W/L 1/4 at 4 nA drops 0.339 V at tt 27 °C with a slope of −0.91 mV/K (0.373 V at −10 °C, 0.287 V at 85 °C). Three drops give 1.02 V at −2.7 mV/K, and a ladder that brings the slope within the ±50 mV budget must add about 0.5 V, so the trip lands near 1.5 V. The case holds. Run: ``benches/study/diode_drop.spice`` at tt, ss, ff, sf and fs, with ``@PDK_ROOT@`` and ``@CORNER@`` replaced, as ``ngspice -b``.
     - The detector study starts from two drops (about 0.68 V, −1.8 mV/K) and a ladder of about six cells (``plan:study:detector_trip``).

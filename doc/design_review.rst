Design review
=============

The first review of the plan came before any design work. Each row below is one of its findings, with the fix the plan took and the run or test that now covers it. Where the covering part is not built yet, the row says "planned" and names the issue or open item that builds it. The device figures in the failing cases of the first review are the review's own runs with ideal 10 pF capacitors, before extraction. The pump figures in the covering runs are those of the current layout, with the PMOS pass devices at 6/1 and ``clkinv_wide`` on S1.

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
     - Switch study at the 15 points with the leakage of every pass device at fs 85 °C and ff 85 °C (``doc/pump_study.md``). PMOS pass devices of 6/1 leak 20.4 nA at fs 85 °C. Row ``pump_vout`` on the extracted pump gives 2.121 V at fs 85 °C and 2.171 V at ff 85 °C (``signoff sim signoff/olitile.toml pump_load --samples 0 -j 2``). The leakage term of the sizing code reads 71 mV against 99 mV from ngspice (``tests/sizing_sim.test``, a listed miss at 40 %).
   * - 2
     - S1 and S2 with only VIN of gate drive cannot meet row 1 at any size, and an NMOS S1 with VIN of drive never started at sf −10 °C.
     - high
     - S1 and S2 are NMOS DCTS in isolated p-wells with about 2·VIN of drive, plus a diode-connected start-up device from VIN to n1.
     - Switch study, start-up run at ss −10 °C and VIN 0.40 V (``doc/pump_study.md``). On the extracted pump, row ``pump_vout`` gives 2.172 V at sf −10 °C in the same run, and row ``pump_start`` crosses in 40 of 40 samples, the slowest after 334 of the 500 cycles (``signoff sim signoff/olitile.toml pump_start --corner ss --at temp=-10 --at vdd=0.40 --samples 40 -j 2``).
   * - 3
     - A trip built on a pfet_01v8_lvt threshold moves ±244 mV over the corners and cannot meet row 4.
     - high
     - The trip is set by NMOS thresholds only, with a PTAT ladder of several ratioed cells, studied at the 15 points before layout.
     - Detector trip study at the 15 points (``doc/detector_study.md``). With NMOS thresholds only, the shared threshold shift cancels out of the trip and a slope proportional to temperature remains. Three recorded attempts leave the best trip at 1.040 to 1.382 V, so the study's exit criterion is out of reach and listed in ``signoff/pending``. Row ``trip_rise`` after layout is planned (level detector issue).
   * - 4
     - The storage node reaches 2.0 to 2.5 V with the row-1 load and up to 4.8 V with only the detector, above the 1.95 V a 1.8 V device may see.
     - medium
     - An over-voltage shunt branch in the detector, tripping near 1.88 V, and the ``frontend_stress`` and ``pump_stress`` benches.
     - ``pump_stress`` gives a largest span of 1.129 V across any pump transistor at VIN 0.70 V (tt −10 °C), within 2·VIN (``signoff sim signoff/olitile.toml pump_stress --samples 0 -j 2``). ``frontend_stress`` and the shunt are planned (over-voltage shunt issue).
   * - 5
     - A pump bench that probes inner nets voids the opened-via fault run, because only top-cell labels exist under a layout fault.
     - medium
     - Row benches measure only at top-cell pins and supply currents. Inner spans live in ``pump_stress``, which no fault runs.
     - The row benches probe only VIN, PH1, PH2, VOUT and the supply currents. The fault ``via_open`` leaves out the via3 of the third column's drop. In ``signoff run signoff/olitile.toml --only faults -j 2`` it drops row ``pump_vout`` to 0.171 to 1.155 V over the 15 points, against 2.121 to 2.270 V for the healthy pump, and is caught.
   * - 6
     - A widened current-limit device placed through the shared ``detbranch`` leaf widens both branches, so the trip shift cancels to first order.
     - medium
     - The fault widens the device in one branch instance only, through a tiler patch, with its shift predicted per corner.
     - Planned (level detector issue): two fault entries on rows ``trip_rise`` and ``det_iq``.
   * - 7
     - A 33 µm column pitch puts opposite-phase bottom plates 1.10 µm apart (capm.2b wants 1.2 µm, Magic's capm.11 1.34 µm) and leaves no room for the top-plate drop.
     - medium
     - Column pitch of 34.8 µm with the drop pad 1.34 µm from both capm edges.
     - DRC of ``dickson6`` in both decks and row ``pump_area`` in ``signoff run``. The tiler places the drop pad 1.34 µm from both capm edges, and the block measures 42,040 µm² against 50,000 µm² (``signoff run signoff/olitile.toml --only lvs -j 2``).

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

Third review: the junction-referenced detector and row 1 under mismatch
-----------------------------------------------------------------------

After the NMOS-only detector proved out of reach, the plan was revised around a PNP at the bottom of both detector stacks, with rows for row 1 under mismatch and with the clock power counted as a driver draws it. One reader with only the requirements and the revised plan worked through cases with single-point ngspice runs on ``sky130.lib.spice``, and the plan was fixed again. The failing cases below are that reader's figures. Findings 10 to 14 concern the detector, and the second detector study answers each with a run (``doc/detector_study.md``, section Second study).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Row 1 is met without mismatch but not with it. At sf −10 °C, 7 of 40 samples read below 1.8 V (least 1.288 V). The upper PMOS switches end their transfer with about 0.5 V of gate drive, and S1 conducts 0.94 pC a cycle backwards in the worst sample.
     - high
     - Rows ``pump_vout_mc_cold`` (40 samples at sf −10 °C) and ``pump_vout_mc_hot`` (20 samples at fs 85 °C), every sample at least 1.8 V. The S1 inverter takes an 8/1 NMOS (``clkinv_wide``) and the pass devices of S3 to S7 grow to 6/1.
     - Both rows are met in ``signoff run`` at commit 799678a. The cold row reads at least 2.124 V (mean 2.170 V, none of 40 below 1.8 V), and a second draw with ``--seed 2`` at least 2.111 V. The hot row reads at least 2.113 V. The attempts and their commands are in the dickson6 switch study, section Row 1 under mismatch.
   * - 9
     - The efficiency bench read 43.0 to 46.2 %, above the switched-capacitor bound VOUT/((N+1)·VIN) = 42.9 %, because ideal clock sources take charge back during their edges.
     - medium
     - Every coulomb a clock source delivers is taken from VIN at the full VIN, and nothing that flows back into a source is credited. The bench prints the bound beside the figure.
     - ``pump_eff`` integrates the charge of VIN, the delivered charge of each clock source and the charge into the held output over the last 10 cycles, and reads 37.4 to 41.3 % at the 15 points (``signoff sim signoff/olitile.toml pump_eff --samples 0 -j 2``). ``tests/efficiency.test`` fails any of the 15 runs above the bound, and with the previous bench in place it failed all 15 (43.2 to 46.8 %). It also recomputes 41.10 % at tt 27 °C by hand from the run's charges per cycle, and checks those charges against charge conservation and the Dickson output equation. Its own cases fail a figure 0.001 points past the bound, the old bench's 46.14 %, and a missing, garbled or non-numeric figure.
   * - 10
     - A comparator that copies currents through an NMOS sourced on the PNP emitter into pfet_01v8 mirrors needs 1.24 V at tt 27 °C and 1.29 V at sf with 2 nA stacks, above the trip it must resolve. Hysteresis shrinks to about 10 mV, and with smaller currents the starved node tripped falsely at 0.75 to 0.96 V at four cold points.
     - high
     - Vbe stays out of the copy path, the comparator fails safe while starved, and a bench prints VDD_min, which must sit 50 mV below the falling trip at every point.
     - The pair compares r1 and s1 directly, and the leg ne keeps w low while the comparator is starved. ``det_vddmin`` (``tclsh benches/study/junction.tcl vddmin``) puts VDD_min 108 to 554 mV below the extracted falling trip at 14 points and 10 mV below it at sf −10 °C, a listed miss of ``plan:study:detector_trip``. Its forced-low copy never set OUT at any point. ``det_sweep`` from 0 V on the extracted layout trips at 1.195 to 1.277 V with 105 to 180 mV of hysteresis, and no point trips falsely on the way up (rows ``trip_rise`` and ``hysteresis``, met).
   * - 11
     - Only the current at 1.2 V and tt 27 °C was bounded. The stacks grow 37 to 220 times from 1.2 to 1.8 V and about 30 times from 27 to 85 °C, so the reference stack alone would draw about 74 nA at 1.8 V and the loaded pump would settle near 1.75 V.
     - high
     - Both stacks and every copy are capped above the trip. Rows ``det_iq_high`` (at most 20 nA at 1.8 V), ``front_vout`` (pump, detector and load at least 1.8 V) and ``front_toggles`` (no transitions once settled), each at 15 points.
     - Four-unit copies of the bias cap both stacks above the trip. Row ``det_iq_high`` reads 0.010 to 16.0 nA at the 15 points (``signoff sim signoff/olitile.toml det_iq --samples 0 -j 2``), met. Rows ``front_vout`` and ``front_toggles`` run ``frontend_load`` at the 15 points in ``signoff run``. Their figures and what is still open are in the leveldet datasheet and ``signoff/pending``.
   * - 12
     - A current limiter that only saturates at ten times the trip current drops about 3 mV at the trip, so the specification's widening fault moves the trip by under 5 mV and the 1.2 V current by about 0.3 nA, and neither row can fail.
     - high
     - The limit device of the sense stack carries the branch current above the trip. The shift on both rows is predicted per corner before the fault lands, and a row that cannot fail is listed as a miss.
     - At 1.2 V the sense stack top sits 6 to 20 mV below VDD at the 15 points, so ls is in its linear region and the prediction was no measurable shift of the trip or of the 1.2 V current at any corner. On a patched copy the trip reads 1.195 to 1.276 V (1.195 to 1.277 V without the patch), ``det_iq`` 0.266 nA (0.265 nA), and ``det_iq_high`` 20.55 nA at sf 85 °C (16.00 nA), so only the 1.8 V row can fail. The faults ``limit_trip`` and ``limit_iq`` are entered and stay as listed misses in ``signoff/pending``.
   * - 13
     - A 1.88 V shunt built as one junction plus PTAT moves about +2.1 mV/K (1.80 V at −10 °C, 2.00 V at 85 °C at tt), and re-centred stacks spread 1.81 to 2.29 V against a window of 1.805 to 1.955 V.
     - medium
     - The shunt needs a threshold flat at 1.88 V, for example the 1.2 V balance on a fixed fraction of VDD from a pfet_01v8 diode ladder in separate wells, scanned over the 15 points before it is planned in.
     - Planned: the shunt study after the detector (``plan:block:shunt``).
   * - 14
     - The quiescent budget counted the stacks and the output stage but not the copies, each drawn twice from VDD. With 2 nA stacks the comparator alone took 8 nA and the total 15.4 nA against a 10 nA allocation.
     - medium
     - Every branch is budgeted at 1.2 V in both directions with 1 nA stacks, and the study shows the copies still beat leakage at fs 27 °C and −10 °C.
     - The branch budget of the detector study (section Finding 14) adds up to 0.252 nA at 1.2 V and tt 27 °C, and row ``det_iq`` reads 0.265 nA from below and 0.251 nA from above, met. At fs 27 °C and the five −10 °C points the copies onto w carry 0.78 to 11.9 pA against 0.001 to 0.024 pA of leakage in sk.

Fourth review: a bias that holds over temperature, the clamp and the front end from 0 V
----------------------------------------------------------------------------------------

The landed detector was slow when cold and left the storage node above 1.95 V from 0 V. The plan was revised with a self-biased reference for the speed currents, the row ``det_response``, an over-voltage clamp and front-end benches from 0 V, and one reader worked cases through it with single-point ngspice runs. Findings 15, 18 and 19 concern the detector's bias and budget and are answered by the third detector study (``doc/detector_study.md``, section Third study) on the schematic of its kept design a5 with reference a. Findings 16 and 17 concern the clamp, which is not built yet (``plan:block:clamp``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A flat 1 nA bias does not track the stacks, whose current at the trip grows about 30 times to 85 °C and falls about 20 times to −10 °C. A hysteresis copy sized for 100 mV at 27 °C gives about 15 mV at 85 °C and no falling trip at −10 °C, and a limit set by the flat bias clips the sense stack below the balance at 85 °C.
     - high
     - The hysteresis is a ratio switched by OUT and each limit is ratioed to a replica stack. The flat reference feeds only the comparator tail, the output stage and the OUTB pull-up.
     - The hysteresis is the sense junction area switched from one to four units by OUT, and reads 115 to 137 mV at the 15 points on the schematic (``tclsh benches/study/third.tcl a5 -tag a5``, det_sweep) and 118 to 136 mV on the extracted layout (row ``hysteresis``). The limits are three flat units each. At 1.2 V they carry 0.07 and 0.03 nA at tt 27 °C and 1.4 nA at ff 85 °C, far below their cap, so the trip lies at 1.125 to 1.252 V on the schematic and 1.120 to 1.254 V extracted and is not clipped at 85 °C. Replica limits (attempt a2) drew 101 to 262 nA at 1.8 V and 85 °C, so the study departs from the plan for the limits, as its section Attempts records.
   * - 18
     - The quiescent budget left out the new reference and the clamp. At 1.8 V and tt 27 °C the detector, the reference, the clamp's comparator, its sensing stacks and the shunt come to 20.4 nA against ``det_iq_high``.
     - medium
     - Budget rows for the reference and the clamp at 1.2 and 1.8 V, at 27 °C and the hottest point. The clamp's sensing hangs from the reference.
     - The study's branch budget (``tclsh benches/study/third.tcl a5 -budget tt/27,ff/85``) lists every device on VDD, the reference included: 7.25 and 9.44 nA at tt 27 °C, 11.27 and 15.92 nA at ff 85 °C (1.2 and 1.8 V). Extracted, ``det_iq`` reads 7.25 nA and ``det_iq_high`` at most 16.41 nA (ff 85 °C). The reference takes 1.80 and 1.84 nA at tt 27 °C and 2.39 and 2.44 nA at ff 85 °C, within the plan's 2 and 4 nA. The clamp's part is planned with the clamp (``plan:study:clamp``).
   * - 19
     - The CI caps add up to 69 minutes on two cores, and a 30 ms front-end run from 0 V took 200 to 220 s.
     - medium
     - Budget on measured times, at most 55 s for each front-end run on one core, cycle counts from the slowest ``det_step`` figure, and ``.ci/run`` timed on two cores whenever a bench is added.
     - ``det_step`` reads at most 0.747 ms on the extracted layout (fs −10 °C). ``frontend_load`` now starts from 0 V and runs 375 cycles, the slowest first connection (1.09 ms) plus twice that answer plus the 100-cycle window. Its slowest run took 52.4 s on one core (ss −10 °C). ``.ci/run`` is timed on a fresh clone with two cores (``taskset -c 6,7``) whenever a bench is added, and the README gives the last time.
   * - 20
     - At −10 °C OUT oscillated near the falling trip, and at 27 °C the switch reconnected after opening.
     - high
     - Hysteresis switch made a PMOS on OUTB, switch gate driven from OUT.
     - Row ``det_fall_toggles``, 0 at 15 points.
   * - 21
     - The leveldet datasheet gave det_step's 0.17 to 0.31 ms as the answer on any falling node; one ramping down through the trip answers milliseconds later at −10 °C.
     - medium
     - Datasheet sentence and model note corrected.
     - Documents only; no row.

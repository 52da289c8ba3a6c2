# leveldet supply monitor

`leveldet` watches the storage node that `dickson6` charges and connects the sensor load once the node passes 1.2 V. It compares two diode stacks that end in vertical PNPs, one diode and a small PNP against three nfet_01v8_lvt diodes and a large PNP, with a subthreshold pair. OUT goes high above the rising trip and low again below the falling trip, and OUTB drives a pfet_01v8 switch from VDD to VLOAD. The whole detector runs on a leakage bias of a few pA to a few nA, so it draws 0.265 nA at 1.2 V and tt 27 °C. The design and its study are in `doc/detector_study.md`.

## Ports

| Port | Direction | Layer | Description |
|---|---|---|---|
| VDD | supply, sense | metal2, west edge | storage node, also the detector supply |
| VSS | supply | metal1, south-west corner of the substrate ring | substrate and ground |
| OUT | out | metal2, west edge | high above the trip |
| OUTB | out | metal2, west edge | complement of OUT, gate of the load switch |
| VLOAD | out | metal2, west edge | VDD through the load switch while OUT is high |

The block measures 193.16 × 108.47 µm with its substrate ring (`views/lef/leveldet.lef`). OUT and OUTB are weak outputs (a 1/4 pull-up on OUT and a single bias unit on OUTB) and should drive gates only.

## Layout

The generator stacks its bands from the south: the PNPs with the three MIM capacitors, the comparator pair, the stack tops with the tail and the first inverter, the diodes, the two halves of the self-cascode resistor, the loads with the pull-downs, the PB mirror with the second inverter and the load switch, and the limiters. Nets that leave their band run north on metal3 spines.

The two stacks (st, rt, sd, rd1 to rd3, pds, pdr) are placed at the west end under the spines of s1 and r1, which lie side by side with the VSS spine between them. The devices on w (pw, ne, nw, sk) and the output stages (i1n, i1t, i2n, i2p, sw, hd) are placed at the east end, and the OUT and OUTB spines stand east of w. The gate track of hs is the only OUT wire that comes west. It runs over the stack tops and crosses the spines of w, da and db at right angles on metal2. rd1 to rd3 share their inner contacts, which halves the junctions of r2 and r3.

We keep the outputs away from the stack nodes because at −10 °C the answer to a supply step is set by them. A rising OUT coupled onto s1 and r1 pushes the comparator against its own decision, and the junctions of r2 and r3 slow the reference stack. Before this floor plan (commit 3b5d98c) s1 and r1 each saw about 10 fF to OUT, and r1 another 5.9 fF to OUTB. Both couplings are now below 0.01 fF.

| det_step response (ms) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| −10 °C, commit 3b5d98c | 0.883 | 1.381 | 0.607 | 0.419 | 1.814 |
| −10 °C | 0.364 | 0.549 | 0.238 | 0.166 | 0.747 |
| 27 °C | 0.044 | 0.062 | 0.032 | 0.027 | 0.156 |
| 85 °C | 0.169 | 0.219 | 0.136 | 0.136 | 0.222 |

The rows without a commit are on the extracted layout of commit 152c59b (`signoff sim signoff/olitile.toml det_step --samples 0 --at temp=-10,27,85 -j 3`). The row det_response allows 1 ms. At fs −10 °C the extracted netlist gives 0.623 ms with every parasitic capacitor removed, 0.601 ms with the junctions of r1, r2 and r3 set to zero instead, and the schematic's 0.471 ms with both. Those junctions belong to rd1 to rd3, rt and pdr, so the floor plan cannot take them away.

## Operating conditions

| Quantity | Value |
|---|---|
| VDD | 0 to 1.95 V, the 1.95 V device limit |
| Temperature | −10 to 85 °C |
| Load on VLOAD | up to 100 nA for the front-end rows |
| Pump input VIN (front end) | 0.40 to 0.70 V, clocks of 100 kHz |

VDD may rise from 0 V at any rate the pump gives. At −10 °C the detector answers a step above the trip only after 20 to 73 ms, because its bias is a few pA there.

## Specification

The table is signoff's `spec/table.md` from `signoff run signoff/olitile.toml`, run by `.ci/run` on a fresh clone of commit ea4791a with two cores, on the extracted layouts at the five process corners. The pump rows of the same table are in the dickson6 datasheet. The front-end rows start the storage node at 1.9 V (section Front end).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rising trip point, 1.2 V +/- 0.15 V | at least 1.05, at most 1.35 | 1.2771 | V | ff temp=85 | 1.195 | 1.2771 | met |
| rising trip minus falling trip | at least 0.05 | 0.105 | V | sf temp=-10 | 0.105 | 0.18 | met |
| supply current at VDD 1.2 V, load switch output open | at most 20 | 0.26515 | nA | tt | 0.26515 | 0.26515 | met |
| load current through the load switch below the falling trip, VDD rising from 0 V, 100 nA-class load on VLOAD | at most 10 | 0.0064587 | nA | sf temp=85 | 2.3519e-05 | 0.0064587 | met |
| drop from VDD to VLOAD with the load switch on, 100 nA-class load, VDD 1.3 V | at most 0.05 | 0.001622 | V | sf temp=-10 | 0.000958 | 0.001622 | met |
| detector supply current at VDD 1.8 V with the output high, VLOAD open; more would pull the pumped node below the row-1 level | at most 20 | 15.996 | nA | sf temp=85 | 0.009809 | 15.996 | met |
| storage node with the pump, the detector and a 100 nA load behind the load switch, VIN 0.45 V, from 0 V, settled | at least 1.8 | 2.0946 | V | fs temp=85 vdd=0.45 | 2.0946 | 2.2723 | met |
| output transitions of the detector over the settled window of the same run; the load must not cycle | at most 0 | 0 |  | tt temp=-10 vdd=0.45 | 0 | 0 | met |
| standard deviation of the rising trip over 40 mismatch samples at tt | no limit | 0.024702 | V | tt, sigma of 40 samples | 0.024702 | 0.024702 | measured (stretch) |
| storage node with the pump at VIN 0.70 V, no load, detector and its shunt attached; 1.95 V is the device limit | no limit | 3.4063 | V | tt temp=-10 vdd=0.7 | 3.0869 | 3.4337 | measured (stretch) |

## Stretch figures

- Trip spread over 40 samples of tt at 27 °C: 24.7 mV (the same run).
- Storage node at VIN 0.70 V with no load: 3.087 to 3.434 V (`front_vout_max`, the same run), far above the 1.95 V device limit, because the shunt is not built.
- Over 500 fixed-seed samples at the same point (seeds 1 to 500) the rising trip has a mean of 1.216 V and a standard deviation of 25.1 mV, from 1.145 to 1.307 V, and every sample stays within 1.05 to 1.35 V. The hysteresis lies from 125 to 174 mV (`signoff sim signoff/olitile.toml det_sweep --corner tt --at temp=27 --samples 500 -j 3`, the command of `make mc-long-detector` with three cores, on the detector of commit 31767b2).

## Margins

- The rising trip lies from 1.195 V (fs 27 °C) to 1.277 V (ff 85 °C), 145 mV above the lower limit and 73 mV below the upper one.
- The smallest hysteresis is 105 mV at sf −10 °C, 55 mV above its limit.
- The load switch leaks at most 0.0065 nA below the falling trip (sf 85 °C) against 10 nA, and drops at most 1.6 mV at 1.3 V (sf −10 °C) against 50 mV.
- The supply current at 1.2 V and tt 27 °C is 0.265 nA against 20 nA. At 1.8 V with OUT high it reaches 16.0 nA at sf 85 °C, 4.0 nA under its limit.
- With the pump, the storage node holds at least 2.095 V (fs 85 °C) with the 100 nA load connected, 295 mV above 1.8 V, and OUT makes no transition once settled.
- At the plan's crossings of process, temperature and MiM capacitance every detector row holds, with the trip at most 1.277 V and at most 16.0 nA at 1.8 V (Corner crossings, section leveldet).

## Front end

`frontend_load` runs `dickson6`, `leveldet`, 20 pF of storage and a 100 nA sink on VLOAD together, with the storage node started at 1.9 V and 300 clock cycles, and reads the average of the last 0.1 ms.

| Condition | Storage node (V) | Transitions | Command |
|---|---|---|---|
| VIN 0.45 V, 100 kHz (the row) | 2.095 to 2.272 | 0 | `signoff sim signoff/olitile.toml frontend_load --samples 0 -j 3` |
| VIN 0.40 V, 100 kHz | 0.971 to 2.009, below 1.8 V at ss −10 °C (1.688) and sf −10 °C (0.971) | 0 | `signoff sim signoff/olitile.toml frontend_load --samples 0 --at vdd=0.40 -j 3` |
| VIN 0.70 V, 100 kHz | 2.920 to 3.266 | 0 | `signoff sim signoff/olitile.toml frontend_load --samples 0 --at vdd=0.70 -j 3` |
| VIN 0.45 V, 50 kHz | 0.973 to 1.848, below 1.8 V at 8 of 15 points | 0 | `signoff sim signoff/olitile.toml frontend_load --samples 0 --at period=20u -j 3` |

All four runs are on the extracted layout of commit edd9423, with the bench of that commit. The pump cannot hold 100 nA above 1.8 V at VIN 0.40 V at the two slow-NMOS cold corners, nor at 50 kHz, where its output resistance N/(f·C) doubles. Where the node ends below the falling trip at −10 °C (0.97 V at sf −10 °C), OUT is still high, because within the 3 ms of the run the detector has not answered. The row itself holds VIN 0.45 V and 100 kHz.

The storage node settles above 1.95 V at VIN 0.45 V at every point, because the over-voltage shunt of the plan is not built. From 0 V the detector must first see the node above its trip, and at −10 °C it takes tens of milliseconds to do so. In a 100 ms run at sf −10 °C from 0 V the node rose unloaded to 2.577 V at 9.5 ms, above the 1.95 V device limit, before the load switch took the load. It then settled at 2.171 V by 40 ms, within 2 mV of the row's 2.173 V, and OUT made no transition over the last 10 ms. That run is signoff's deck of the row at sf −10 °C with the initial condition removed and 100 ms of simulation, run once with ngspice in its run folder; it is not kept.

## Notes

- The bench load matters at sf −10 °C. A 12 MΩ resistor in place of the 100 nA sink draws 119 nA there, and the pump then settles at 1.43 V from every start tried (1.3, 1.8 and 1.95 V, and from 0 V over 100 ms), while the sink gives 2.17 V. The pump has little current margin at that corner once its output is pulled below about 2 V.
- At −10 °C the doubled hold of `det_sweep` moves a trip by up to 13.8 mV (fs −10 °C, 11.0 mV at ss and 0 at sf −10 °C), because the detector lags the staircase (detector study, section Speed at −10 °C). Over the 20 samples of seed 4711 at ss −10 °C it moves a trip by 9.5 to 27.2 mV. These are the runs with Gear integration below. The trapezoidal bench read 10 mV at ss and sf −10 °C and 6.7 mV at fs −10 °C.
- VDD_min, the lowest VDD at which the comparator resolves a forced 10 % imbalance, lies only 10 mV below the falling trip at sf −10 °C (detector study, section Finding 10).
- The behavioural model `views/veriloga/leveldet.va` takes its trip, hysteresis, supply current and switch resistance from the extracted benches at tt 27 °C. It switches at once and must not be used for timing at −10 °C.
- `det_sweep` integrates with Gear's method (issue 21). With the trapezoidal rule and the 5 ms step the latch flips within one step, and the rule then rings on OUT and OUTB. Mismatch sample 47110019 at ss −10 °C rose at 1.235 V and fell 3 ms later at the same level, so its hysteresis read 0 mV. The detector cannot do this, since OUTB rose by 0.61 V in 96 µs while its only pull-up carries a few pA. With trapezoidal steps from 1 ms down to 0.1 ms the sample falls once, at 1.060 to 1.063 V. The trapezoidal bench also moved nominal points when its step was halved, the falling trip by up to 83 mV (fs −10 °C). With Gear's method, halving the step moves no trip or hysteresis by more than 1.7 mV at the 15 points and 1.5 mV over the 20 samples, and the load current below the falling trip by at most 6 % of its few fA. A run takes 5.3 to 6.5 s against 5.5 to 8.5 s before, and the 15 points take 56 s on two cores.

| Point | Integration | Step (ms) | Rising trip (V) | Falling trip (V) | Hysteresis (mV) |
|---|---|---|---|---|---|
| ss −10 °C, sample 47110019 | trapezoidal | 5 | 1.235 | 1.235 | 0 |
| | trapezoidal | 2.5 | 1.235 | 1.080 | 155.0 |
| | Gear | 5 | 1.235 | 1.0608 | 174.2 |
| | Gear | 2.5 | 1.235 | 1.0614 | 173.6 |
| fs −10 °C | trapezoidal | 5 | 1.210 | 1.0328 | 177.2 |
| | trapezoidal | 2.5 | 1.210 | 0.950 | 260.0 |
| | Gear | 5 | 1.210 | 1.015 | 195.0 |
| | Gear | 2.5 | 1.210 | 1.015 | 195.0 |
| sf −10 °C | trapezoidal | 5 | 1.235 | 1.130 | 105.0 |
| | trapezoidal | 2.5 | 1.235 | 1.120 | 115.0 |
| | Gear | 5 | 1.235 | 1.120 | 115.0 |
| | Gear | 2.5 | 1.235 | 1.120 | 115.0 |

The Gear rows are `signoff sim signoff/olitile.toml det_sweep --samples 0 -j 2` and, for the sample, `signoff sim signoff/olitile.toml det_sweep --corner ss --at temp=-10 --samples 20 --seed 4711 -j 2`, each also run with `--at step=2.5m`. The trapezoidal sample at 5 ms is the same command on the bench of commit 4a9d1c4. The other trapezoidal rows are signoff's run folders rerun with ngspice without the Gear option, with HOME set to signoff's own spice folder. At 5 ms they give the figures of the CI run at ea4791a in the table above. All are on the extracted layout of commit 4a9d1c4. The own test `benches-sweep-1` runs the sample in about 13 s.

- With Gear integration the hysteresis lies from 115 mV (sf −10 °C) to 195 mV (fs −10 °C), against 105 and 180 mV in the table above, and the highest rising trip is 1.2754 V (ff 85 °C) against 1.2771 V. The trip spread over 40 samples at tt is 24.70 mV as before (`signoff sim signoff/olitile.toml det_sweep --corner tt --samples 40 -j 2`). The table and the margins follow at the next CI run. The 500-sample figures under Stretch figures were made with the trapezoidal bench and have not been run again.
- The 100 nA sink of `frontend_load` is a 2 MΩ resistor to VSS below 0.2 V (issue 21). Its earlier form cut the current to zero at and below 0 V, so a disconnected VLOAD floated. Started from 0 V at tt 27 °C, the storage node rose to 2.56 V with the switch off and fell back to 1.64 V by 3 ms, and the coupling through the switch took VLOAD to −89 mV (−7 mV at sf −10 °C) while the sink carried exactly 0 A. The fall is the detector's own current, 235 nA on average from 2 to 3 ms with OUT low and OUTB at 1.36 V, and it is the same with Gear integration and with half the step. In the same runs the resistive form holds VLOAD within 0.7 mV of 0 V. These runs are signoff's run folders of `frontend_load` with the initial condition removed, rerun with ngspice for 3 ms, and are not kept. The switch is on throughout the row's own runs, with VLOAD above 1.4 V, so the row figures moved by at most 1.8 mV (sf 85 °C, 2.1904 to 2.1922 V) and the transitions stay at 0 (`signoff sim signoff/olitile.toml frontend_load --samples 0 -j 2`, before and after). The own tests `benches-sink-1` and `benches-sink-2` run the bench's sink line on a coupled node and at 1.2 V.

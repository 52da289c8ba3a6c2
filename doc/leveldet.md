# leveldet supply monitor

`leveldet` watches the storage node that `dickson6` charges and connects the sensor load once the node passes 1.2 V. It compares two diode stacks that end in vertical PNPs, one diode and a small PNP against three nfet_01v8_lvt diodes and a large PNP, with a subthreshold pair. OUT goes high above the rising trip and low again below the falling trip. OUT drives the gate of the load switch from VDD to VLOAD through its own inverter, so the switch gate sits at a rail. A self-biased reference of about 1 nA a unit feeds the comparator tail, the output stage and the stack limits, so the detector draws 7.2 nA at 1.2 V and tt 27 °C and answers a supply step within 0.79 ms at every point. While OUT is high a PMOS switch driven by OUTB joins three more sense junctions, which gives the hysteresis, and each pass of VDD through a trip makes one OUT transition and one switch change. The design and its studies are in `doc/detector_study.md` (Fourth study and Third study).

## Ports

| Port | Direction | Layer | Description |
|---|---|---|---|
| VDD | supply, sense | metal2, west edge | storage node, also the detector supply |
| VSS | supply | metal1, south-west corner of the substrate ring | substrate and ground |
| OUT | out | metal2, west edge | high above the trip |
| OUTB | out | metal2, west edge | complement of OUT |
| VLOAD | out | metal2, west edge | VDD through the load switch while OUT is high |

The block measures 202.68 × 114.74 µm with its substrate ring (`views/lef/leveldet.lef`). OUT and OUTB are weak outputs (a pull-up of three bias units on OUT and one on OUTB) and should drive gates only.

## Layout

The generator stacks its bands from the south: the PNPs with the three MIM capacitors, the hysteresis switch in its own n-well on the sense emitter, the comparator pair, the stack tops with the tail and the first inverter, the diodes, the two halves of the self-cascode resistor with the switch driver's NMOS, the loads with the pull-downs, the PB mirror with the second inverter, the switch driver's PMOS and the twenty fingers of the load switch, and the limiters. Nets that leave their band run north on metal3 spines.

The two stacks (st, rt, sd, rd1 to rd3, pds, pdr) are placed at the west end under the spines of s1 and r1, which lie side by side with the VSS spine between them. The devices on w (pw, ne, nw, sk) and the output stages are placed at the east end, and the OUT and OUTB spines stand east of w. The gate track of hs, in the band above the PNPs, is the only OUTB wire that comes west. rd1 to rd3 share their inner contacts, which halves the junctions of r2 and r3.

We keep the outputs away from the stack nodes because at −10 °C a rising OUT coupled onto s1 and r1 pushes the comparator against its own decision and slows the answer. s1 and r1 see less than 0.1 fF of OUT, OUTB, SG and VLOAD. The port tracks run VDD, OUTB, OUT and VLOAD from the south, so that VLOAD lies beside OUT and not beside OUTB. VLOAD beside OUTB (14.7 fF) makes the output stages and the switch ring while OUT passes mid-rail at 27 and 85 °C (detector study, section Fourth study). OUTB now sees 1.8 fF of VLOAD and 25 fF of OUT.

| det_step answer (ms), rising / falling | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| −10 °C | 0.388 / 0.229 | 0.579 / 0.287 | 0.254 / 0.202 | 0.173 / 0.308 | 0.783 / 0.227 |
| 27 °C | 0.046 / 0.242 | 0.065 / 0.268 | 0.033 / 0.220 | 0.028 / 0.289 | 0.086 / 0.215 |
| 85 °C | 0.013 / 0.213 | 0.016 / 0.276 | 0.011 / 0.168 | 0.009 / 0.186 | 0.019 / 0.255 |

The figures are on the extracted layout of commit a59e591 (`signoff sim signoff/olitile.toml det_step --samples 0 --at temp=-10,27,85 -j 8`), and the row det_response takes the longer of each pair against 1 ms. The falling answer is the detector's decision, because the switch carries a 100 nA load at 0.80 V at every point and opens only when OUT falls.

## Operating conditions

| Quantity | Value |
|---|---|
| VDD | 0 to 1.95 V, the 1.95 V device limit |
| Temperature | −10 to 85 °C |
| Load on VLOAD | up to 100 nA for the front-end rows |
| Pump input VIN (front end) | 0.40 to 0.70 V, clocks of 100 kHz |

VDD may rise from 0 V at any rate. Ramps from 0 V in 10 µs and in 10 ms, to 1.0 V and to 1.4 V, set OUT only above the trip, and the reference runs at the end of each ramp (detector study, section Bias reference). At −10 °C OUT comes up late on a rising node, and the faster the node rises the later: in the front end below the node reaches up to 1.70 V before the load connects.

A node that falls through the falling trip, at any rate from a held supply to a 1 µs step, makes one OUT transition and one switch change (section Falling node). The load stays connected until the detector answers: 0.17 to 0.31 ms after a step below the falling trip (det_step table above), and later on a node that ramps down through the trip, by milliseconds at −10 °C, so such a node falls further below the falling trip before the load comes off (section Front end).

## Specification

The table is the detector's part of signoff's `spec/table.md` from `signoff run signoff/olitile.toml -j 6` at commit a59e591, on the extracted layout at the five process corners. The pump rows of the same table are in the dickson6 datasheet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rising trip point, 1.2 V +/- 0.15 V | at least 1.05, at most 1.35 | 1.1197 | V | ss temp=-10 | 1.1197 | 1.2537 | met |
| rising trip minus falling trip | at least 0.05 | 0.11332 | V | sf temp=-10 | 0.11332 | 0.13486 | met |
| supply current at VDD 1.2 V, load switch output open | at most 20 | 7.2458 | nA | tt | 7.2458 | 7.2458 | met |
| load current through the load switch below the falling trip, VDD rising from 0 V, 100 nA-class load on VLOAD | at most 10 | 0.069585 | nA | fs temp=85 | 0.00032084 | 0.069585 | met |
| drop from VDD to VLOAD with the load switch on, 100 nA-class load, VDD 1.3 V | at most 0.05 | 3.8e-05 | V | sf temp=-10 | 2.3e-05 | 3.8e-05 | met |
| detector supply current at VDD 1.8 V with the output high, VLOAD open; more would pull the pumped node below the row-1 level | at most 20 | 16.644 | nA | ff temp=85 | 6.1681 | 16.644 | met |
| longer of the times from a VDD step 0.80 to 1.40 V and back to VLOAD crossing half of VDD, 100 nA-class load; a slower detector lets the storage node overshoot or drain | at most 1 | 0.78291 | ms | fs temp=-10 | 0.16773 | 0.78291 | met |
| storage node with the pump, the detector and a 100 nA load behind the load switch, VIN 0.45 V, from 0 V, settled | at least 1.8 | 1.9914 | V | sf temp=-10 vdd=0.45 | 1.9914 | 2.235 | met |
| output transitions of the detector over the settled window of the same run; the load must not cycle | at most 0 | 0 |  | tt temp=-10 vdd=0.45 | 0 | 0 | met |
| highest storage node over the whole run, pump at VIN 0.70 V from 0 V, 100 pF of storage, no load, detector and its over-voltage clamp attached; 1.95 V is the most a 1.8 V device may see | at most 1.95 | 3.5653 | V | sf temp=85 vdd=0.7 | 3.0592 | 3.5653 | missed |
| standard deviation of the rising trip over 40 mismatch samples at tt | no limit | 0.027813 | V | tt, sigma of 40 samples | 0.027813 | 0.027813 | measured (stretch) |
| storage node with the pump at VIN 0.70 V, no load, detector and its shunt attached; 1.95 V is the device limit | no limit | 3.4421 | V | tt temp=-10 vdd=0.7 | 3.0592 | 3.5653 | measured (stretch) |
| highest storage node before the load switch first connects, same run as front_vout | no limit | 1.6162 | V | tt temp=-10 vdd=0.45 | 1.2405 | 1.7027 | measured (stretch) |
| time from VIN rising to the load switch first connecting, same run | no limit | 0.7624 | ms | tt temp=-10 vdd=0.45 | 0.31704 | 1.0909 | measured (stretch) |
| OUT and load-switch transitions beyond one each while VDD falls from 1.40 to 0.80 V at 10 V/s, at 1 V/s and in a 1 us step, 100 nA-class load on VLOAD; a hysteretic monitor changes once a pass | at most 0 | 0 |  | tt temp=-10 | 0 | 0 | met |

Every detector row is met. `front_clamp` is missed and stays open in `signoff/pending` until the over-voltage clamp is built.

## Stretch figures

- Trip spread over 40 samples of tt at 27 °C: 27.8 mV (the same run).
- Storage node at VIN 0.70 V with no load: 3.059 to 3.565 V (`front_vout_max`, the same run), far above the 1.95 V device limit, because the over-voltage clamp is not built.
- Over 500 fixed-seed samples at the same point (seeds 1 to 500) the rising trip has a standard deviation of 33.8 mV, from 1.062 to 1.314 V, so every sample stays within 1.05 to 1.35 V, the lowest by 12 mV and the highest by 36 mV. The hysteresis lies from 113 to 130 mV (`signoff sim signoff/olitile.toml det_sweep --corner tt --at temp=27 --samples 500 -j 6`, the command of `make mc-long-detector` with six cores, on the layout of commit a59e591).

## Margins

- The rising trip lies from 1.120 V (ss −10 °C) to 1.254 V (ff 85 °C), 70 mV above the lower limit and 96 mV below the upper one.
- The smallest hysteresis is 113 mV at sf −10 °C, 63 mV above its limit.
- The load switch leaks at most 0.070 nA below the falling trip (fs 85 °C) against 10 nA, and drops at most 0.038 mV at 1.3 V (sf −10 °C) against 50 mV.
- The supply current at 1.2 V and tt 27 °C is 7.25 nA against 20 nA. At 1.8 V with OUT high it reaches 16.6 nA at ff 85 °C, 3.4 nA under its limit.
- The answer to a supply step takes at most 0.783 ms (fs −10 °C, rising) against 1 ms.
- With the pump, the storage node holds at least 1.991 V (sf −10 °C, still rising at the end of the run) with the 100 nA load connected, and OUT makes no transition in the last 100 cycles.
- No fall of `det_fall` makes more than one OUT transition or switch change at any point.
- At the plan's crossings of process, temperature and MiM capacitance every detector row holds, with the trip from 1.115 to 1.254 V, at most 16.6 nA at 1.8 V, an answer within 0.550 ms and no extra transition in `det_fall` (Corner crossings, section leveldet).

## Front end

`frontend_load` runs `dickson6`, `leveldet`, 20 pF of storage and a 100 nA sink on VLOAD together from 0 V for 375 clock cycles and reads the average of the last 100. The count is the slowest first connection (1.09 ms at ss −10 °C), twice the slowest `det_step` answer (0.783 ms at fs −10 °C) and the window (comment in the bench). One run at ss −10 °C took 42.8 s of ngspice on one core, against the 55 s that the CI budget allows.

| Point | Load connects (ms) | Storage node before (V) | Lowest after (V) | Settled (V) |
|---|---|---|---|---|
| tt −10 °C | 0.762 | 1.616 | 1.508 | 2.198 |
| tt 27 °C | 0.518 | 1.406 | 1.309 | 2.215 |
| tt 85 °C | 0.364 | 1.267 | 1.160 | 2.173 |
| ss −10 °C | 1.091 | 1.648 | 1.548 | 2.197 |
| ss 27 °C | 0.710 | 1.398 | 1.285 | 2.235 |
| ss 85 °C | 0.397 | 1.240 | 1.135 | 2.218 |
| ff −10 °C | 0.617 | 1.606 | 1.503 | 2.200 |
| ff 27 °C | 0.438 | 1.390 | 1.283 | 2.174 |
| ff 85 °C | 0.348 | 1.307 | 1.187 | 2.111 |
| sf −10 °C | 1.018 | 1.538 | 1.427 | 1.991 |
| sf 27 °C | 0.652 | 1.339 | 1.244 | 2.219 |
| sf 85 °C | 0.494 | 1.286 | 1.173 | 2.204 |
| fs −10 °C | 0.699 | 1.703 | 1.596 | 2.200 |
| fs 27 °C | 0.492 | 1.458 | 1.350 | 2.168 |
| fs 85 °C | 0.317 | 1.261 | 1.142 | 2.055 |

The figures are from the signoff run above. From 0 V the node never passes 1.70 V before the load connects, so it stays below the 1.95 V device limit on the way up at VIN 0.45 V. Once settled it lies at 1.99 to 2.24 V, above 1.95 V, until the over-voltage clamp is built (`plan:block:clamp`). At sf −10 °C the node is still rising at the end of the run (the second half of the window averages 53 mV above the first), so the figure there is a lower bound of the settled node. A 600-cycle run reads 2.077 V there (`--at cycles=600`).

Outside CI the bench ran from 0 V at VIN 0.40 V for 2000 cycles (20 ms) at ss and sf −10 °C, where the pump cannot hold the load above 1.8 V (`signoff sim signoff/olitile.toml frontend_load --samples 0 --corner sf --at temp=-10 --at vdd=0.40 --at cycles=2000 --at window=2000 -j 1`, and likewise at ss, on the layout of commit a59e591). The plan asks that the detector take the load off before the node falls 50 mV below its falling trip.

| Point | Load connects | Lowest node with the load on | Falling trip less 50 mV | Load connections in 20 ms | Result |
|---|---|---|---|---|---|
| ss −10 °C | 1.65 ms at 1.638 V | 1.495 V | 0.940 V | 1, on to the end at about 1.72 V | met |
| sf −10 °C | 1.86 ms at 1.513 V | 0.685 V | 1.025 V | 20 | missed |

At sf −10 °C the pump at VIN 0.40 V gives less than the load takes, so the 20 pF node falls by about 1.5 mV/µs once the load is on. The detector answers 0.3 ms after the node passes the falling trip, and by then the node is at 0.69 to 0.71 V. The load comes off there, the node recovers, and the load connects again at 1.46 to 1.51 V, about once a millisecond. This case is a known miss. A load at VIN 0.40 V needs a larger store or a faster falling answer.

## Falling node

`det_fall` lowers VDD from 1.40 to 0.80 V three times with OUT high, at 10 V/s, at 1 V/s from 1.30 V, and in the 1 µs step of `det_step`, each with the 100 nA sink of `frontend_load` on VLOAD and 5 fF on OUT and OUTB. `toggles` counts, for each fall, how far the OUT transitions and the switch changes (VLOAD across half of VDD) each lie from one, and the row `det_fall_toggles` allows none. It reads 0 at the 15 points in the signoff run above, and again with the maximum step halved to 2.5 µs (`signoff sim signoff/olitile.toml det_fall --samples 0 --at temp=-10,27,85 --at step=2.5u -j 6`).

Held at 14 levels from 4 mV below to 9 mV above each point's falling trip for 50 ms, and on a 10 nF store drained by its load, the detector makes one OUT transition and one switch change at most at every point (detector study, section Fourth study).

## Notes

- `det_sweep` and `det_step` integrate with Gear's method. With the trapezoidal rule `det_sweep` rang after the latch of the second study flipped (issue 21), and `det_step` with a 10 µs step moved by 11.8 % at fs 27 °C on a candidate of the third study.
- The 100 nA sink of `frontend_load` is a 2 MΩ resistor to VSS below 0.2 V, so that a disconnected VLOAD rests at 0 V (issue 21).
- The behavioural model `views/veriloga/leveldet.va` takes its trip, hysteresis, supply current, switch resistance and answer time (`tresp`, 0.242 ms, the falling answer) from the extracted benches at tt 27 °C, and `tests/views.test` holds it to them. It answers a step after `tresp` at any temperature and in both directions, so it models neither the slower rising answer at −10 °C nor the later answer on a node that ramps down through the falling trip.
- The pins of OUT, OUTB and VLOAD run 180 to 188 µm along the south edge, so the LEF blocks metal2 there.

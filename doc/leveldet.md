# leveldet supply monitor

`leveldet` watches the storage node that `dickson6` charges and connects the sensor load once the node passes 1.2 V. It compares two diode stacks that end in vertical PNPs, one diode and a small PNP against three nfet_01v8_lvt diodes and a large PNP, with a subthreshold pair. OUT goes high above the rising trip and low again below the falling trip, and OUTB drives a pfet_01v8 switch from VDD to VLOAD. A self-biased reference of about 1 nA a unit feeds the comparator tail, the output stage and the stack limits, so the detector draws 7.2 nA at 1.2 V and tt 27 °C and answers a supply step within 0.75 ms at every point. While OUT is high three more sense junctions give the hysteresis. The design and its study are in `doc/detector_study.md` (Third study).

## Ports

| Port | Direction | Layer | Description |
|---|---|---|---|
| VDD | supply, sense | metal2, west edge | storage node, also the detector supply |
| VSS | supply | metal1, south-west corner of the substrate ring | substrate and ground |
| OUT | out | metal2, west edge | high above the trip |
| OUTB | out | metal2, west edge | complement of OUT, gate of the load switch |
| VLOAD | out | metal2, west edge | VDD through the load switch while OUT is high |

The block measures 193.16 × 108.47 µm with its substrate ring (`views/lef/leveldet.lef`). OUT and OUTB are weak outputs (a pull-up of one bias unit on OUT and on OUTB) and should drive gates only.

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

VDD may rise from 0 V at any rate. Ramps from 0 V in 10 µs and in 10 ms, to 1.0 V and to 1.4 V, set OUT only above the trip, and the reference runs at the end of each ramp (detector study, section Bias reference). At −10 °C OUT comes up late on a rising node, and the faster the node rises the later: in the front end below the node reaches up to 1.70 V before the load connects.

At −10 °C the output oscillates while a falling or held node lies within a few millivolts of the falling trip, so the load switch cycles. At 27 °C, and at sf 85 °C after a step down, the switch can turn on again for a short time after it first opens. `det_fall` (section Falling node) shows both.

## Specification

The table is the detector's part of signoff's `spec/table.md` from `signoff run signoff/olitile.toml -j 3` at commit e93e28a, on the extracted layout (floor plan of commit 152c59b) at the five process corners. The pump rows of the same table are in the dickson6 datasheet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rising trip point, 1.2 V +/- 0.15 V | at least 1.05, at most 1.35 | 1.12 | V | ss temp=-10 | 1.12 | 1.2542 | met |
| rising trip minus falling trip | at least 0.05 | 0.1183 | V | sf temp=27 | 0.1183 | 0.13601 | met |
| supply current at VDD 1.2 V, load switch output open | at most 20 | 7.2451 | nA | tt | 7.2451 | 7.2451 | met |
| load current through the load switch below the falling trip, VDD rising from 0 V, 100 nA-class load on VLOAD | at most 10 | 0.00085495 | nA | fs temp=85 | 0.00010729 | 0.00085495 | met |
| drop from VDD to VLOAD with the load switch on, 100 nA-class load, VDD 1.3 V | at most 0.05 | 0.001664 | V | sf temp=-10 | 0.000968 | 0.001664 | met |
| detector supply current at VDD 1.8 V with the output high, VLOAD open; more would pull the pumped node below the row-1 level | at most 20 | 16.409 | nA | ff temp=85 | 6.1697 | 16.409 | met |
| longer of the times from a VDD step 0.80 to 1.40 V and back to VLOAD crossing half of VDD, 100 nA-class load; a slower detector lets the storage node overshoot or drain | at most 1 | 0.74747 | ms | fs temp=-10 | 0.027283 | 0.74747 | met |
| storage node with the pump, the detector and a 100 nA load behind the load switch, VIN 0.45 V, from 0 V, settled | at least 1.8 | 1.9951 | V | sf temp=-10 vdd=0.45 | 1.9951 | 2.2354 | met |
| output transitions of the detector over the settled window of the same run; the load must not cycle | at most 0 | 0 |  | tt temp=-10 vdd=0.45 | 0 | 0 | met |
| highest storage node over the whole run, pump at VIN 0.70 V from 0 V, 100 pF of storage, no load, detector and its over-voltage clamp attached; 1.95 V is the most a 1.8 V device may see | at most 1.95 | 3.5663 | V | sf temp=85 vdd=0.7 | 3.045 | 3.5663 | missed |
| standard deviation of the rising trip over 40 mismatch samples at tt | no limit | 0.036065 | V | tt, sigma of 40 samples | 0.036065 | 0.036065 | measured (stretch) |
| storage node with the pump at VIN 0.70 V, no load, detector and its shunt attached; 1.95 V is the device limit | no limit | 3.4488 | V | tt temp=-10 vdd=0.7 | 3.045 | 3.5663 | measured (stretch) |
| highest storage node before the load switch first connects, same run as front_vout | no limit | 1.614 | V | tt temp=-10 vdd=0.45 | 1.2319 | 1.7003 | measured (stretch) |
| time from VIN rising to the load switch first connecting, same run | no limit | 0.76308 | ms | tt temp=-10 vdd=0.45 | 0.31466 | 1.0904 | measured (stretch) |

Every detector row is met. `front_clamp` is missed and stays open in `signoff/pending` until the over-voltage clamp is built.

## Stretch figures

- Trip spread over 40 samples of tt at 27 °C: 36.1 mV (the same run). The schematic of the same design reads 29.0 mV (detector study, section Mismatch).
- Storage node at VIN 0.70 V with no load: 3.045 to 3.566 V (`front_vout_max`, the same run), far above the 1.95 V device limit, because the over-voltage clamp is not built.
- Over 500 fixed-seed samples at the same point (seeds 1 to 500) the rising trip has a standard deviation of 33.2 mV, from 1.057 to 1.274 V, so every sample stays within 1.05 to 1.35 V, the lowest by 7 mV. The hysteresis lies from 116 to 132 mV (`signoff sim signoff/olitile.toml det_sweep --corner tt --at temp=27 --samples 500 -j 3`, the command of `make mc-long-detector` with three cores, on the layout of commit 152c59b). The second study's detector had 25.1 mV.

## Margins

- The rising trip lies from 1.120 V (ss −10 °C) to 1.254 V (ff 85 °C), 70 mV above the lower limit and 96 mV below the upper one.
- The smallest hysteresis is 118 mV at ff and sf 27 °C, 68 mV above its limit.
- The load switch leaks at most 0.00085 nA below the falling trip (fs 85 °C) against 10 nA, and drops at most 1.7 mV at 1.3 V (sf −10 °C) against 50 mV.
- The supply current at 1.2 V and tt 27 °C is 7.25 nA against 20 nA. At 1.8 V with OUT high it reaches 16.4 nA at ff 85 °C, 3.6 nA under its limit.
- The answer to a supply step takes at most 0.747 ms (fs −10 °C) against 1 ms.
- With the pump, the storage node holds at least 1.995 V (sf −10 °C, still rising at the end of the run) with the 100 nA load connected, and OUT makes no transition in the last 100 cycles.
- At the plan's crossings of process, temperature and MiM capacitance every detector row holds, with the trip from 1.115 to 1.254 V, at most 16.4 nA at 1.8 V and an answer within 0.522 ms (Corner crossings, section leveldet).

## Front end

`frontend_load` runs `dickson6`, `leveldet`, 20 pF of storage and a 100 nA sink on VLOAD together from 0 V for 375 clock cycles and reads the average of the last 100. The count is the slowest first connection (1.09 ms at ss −10 °C), twice the slowest `det_step` answer (0.747 ms at fs −10 °C) and the window (comment in the bench). One run at ss −10 °C took 52.4 s on one core and one at sf −10 °C 48.3 s, against the 55 s that the CI budget allows.

| Point | Load connects (ms) | Storage node before (V) | Lowest after (V) | Settled (V) |
|---|---|---|---|---|
| tt −10 °C | 0.763 | 1.614 | 1.493 | 2.199 |
| tt 27 °C | 0.517 | 1.405 | 1.296 | 2.216 |
| tt 85 °C | 0.361 | 1.270 | 1.150 | 2.173 |
| ss −10 °C | 1.090 | 1.644 | 1.530 | 2.198 |
| ss 27 °C | 0.708 | 1.397 | 1.272 | 2.235 |
| ss 85 °C | 0.395 | 1.232 | 1.128 | 2.219 |
| ff −10 °C | 0.617 | 1.605 | 1.493 | 2.201 |
| ff 27 °C | 0.438 | 1.389 | 1.273 | 2.174 |
| ff 85 °C | 0.346 | 1.307 | 1.176 | 2.112 |
| sf −10 °C | 1.017 | 1.535 | 1.415 | 1.995 |
| sf 27 °C | 0.650 | 1.339 | 1.231 | 2.219 |
| sf 85 °C | 0.493 | 1.286 | 1.163 | 2.204 |
| fs −10 °C | 0.699 | 1.700 | 1.582 | 2.200 |
| fs 27 °C | 0.491 | 1.458 | 1.337 | 2.169 |
| fs 85 °C | 0.315 | 1.252 | 1.133 | 2.059 |

From 0 V the node never passes 1.70 V before the load connects, so it stays below the 1.95 V device limit on the way up at VIN 0.45 V. Once settled it lies at 2.06 to 2.24 V, above 1.95 V, until the over-voltage clamp is built (`plan:block:clamp`). At sf −10 °C the node is still rising at the end of the run (50 mV over the last 50 cycles), and a 600-cycle run reads 2.080 V there. The figure is a lower bound of the settled node at that point. Every other point moved by at most 1.9 mV between 375 and 600 cycles.

Halving the maximum step from 0.25 to 0.125 µs moved the settled node by at most 8.0 mV (sf −10 °C, which is still rising), the connection time by at most 0.2 % and the peak before it by at most 2.7 mV, at tt 27 °C, ss −10 °C and sf −10 °C (`--at tmax=0.125u`). The peak was computed a second way at tt 27 °C, as the largest sample before the connection in signoff's run folder, and read the same 1.4048 V. The node at the moment of connection is 11 mV lower, because the switch starts to conduct before VLOAD passes the mark.

Outside CI the bench ran from 0 V at VIN 0.40 V for 2000 cycles (20 ms) at ss and sf −10 °C, where the pump cannot hold the load above 1.8 V (`signoff sim signoff/olitile.toml frontend_load --samples 0 --corner sf --at temp=-10 --at vdd=0.40 --at cycles=2000 --at window=2000 -j 1`, and likewise at ss, on the layout above). The detector must take the load off before the node falls 50 mV below its falling trip.

| Point | Load connects | Lowest node with the load on | Falling trip less 50 mV | Load cycles in 20 ms | Result |
|---|---|---|---|---|---|
| ss −10 °C | 1.64 ms at 1.642 V | 1.480 V | 0.940 V | 1, on to the end at about 1.62 V | met |
| sf −10 °C | 1.85 ms at 1.520 V | 0.953 V at 7.3 ms | 1.020 V | 2 | missed |

At sf −10 °C the node falls slowly under the load, and the detector answers a slow fall late there, as it answers a slow rise late. The load current stopped only at 0.953 V, 67 mV below the mark, and OUT itself fell at 9.6 ms. The load connected again at 9.8 ms at 1.47 V and came off near 17.7 ms. This case is a known miss. A ramp of the node is slower than the step of `det_step`, which does not reach it.

## Falling node

`det_fall` lowers VDD from 1.40 to 0.80 V three times with OUT high, at 10 V/s, at 1 V/s from 1.30 V, and in the 1 µs step of `det_step`, each with the 100 nA sink of `frontend_load` on VLOAD and 5 fF on OUT and OUTB. `toggles` counts, for each fall, how far the OUT transitions and the switch changes (VLOAD across half of VDD) each lie from one. The row `det_fall_toggles` allows none. On the extracted layout of commit 152c59b it fails at 10 of the 15 points (`signoff sim signoff/olitile.toml det_fall --samples 0 --at temp=-10,27,85 -j 8`):

| toggles | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| −10 °C | 46 | 40 | 28 | 18 | 86 |
| 27 °C | 2 | 2 | 0 | 2 | 8 |
| 85 °C | 0 | 0 | 0 | 2 | 0 |

At −10 °C most of the count is the 1 V/s fall (43 OUT falls at fs −10 °C). At 27 °C the switch turns on once more on the 1 V/s fall while OUT falls once, but for fs 27 °C, where OUT also rises again on both ramps. At sf 85 °C the switch turns on once more after the step.

## Notes

- `det_sweep` and `det_step` integrate with Gear's method. With the trapezoidal rule `det_sweep` rang after the latch of the second study flipped (issue 21), and `det_step` with a 10 µs step moved by 11.8 % at fs 27 °C on a candidate of the third study.
- The 100 nA sink of `frontend_load` is a 2 MΩ resistor to VSS below 0.2 V, so that a disconnected VLOAD rests at 0 V (issue 21).
- The behavioural model `views/veriloga/leveldet.va` takes its trip, hysteresis, supply current, switch resistance and answer time (`tresp`, 0.0444 ms) from the extracted benches at tt 27 °C, and `tests/views.test` holds it to them. It answers a step after `tresp` at any temperature, so it is not a model of the slower answer at −10 °C.
- The pins of OUT, OUTB and VLOAD run about 180 µm along the south edge, so the LEF blocks metal2 there, and OUTB couples 13 fF to VLOAD.

# leveldet detector studies

## Fourth study: one transition a pass through the falling trip

The third study's detector a5 met every row, but at −10 °C its output oscillated while VDD lay within a few millivolts of the falling trip, and at 27 °C its switch turned on again after it first opened. `det_fall` (`benches/det_fall.sp`) lowers VDD from 1.40 to 0.80 V at 10 V/s, at 1 V/s from 1.30 V and in the 1 µs edge of `det_step`, and row `det_fall_toggles` counts the OUT transitions and the switch changes beyond one each. The kept design is b4 with the output changes of its layout, and its figures are on the extracted layout of commit a59e591. The candidate netlists are `benches/study/leveldet4_*.spice`.

### Cause

On the schematic of a5 at tt −10 °C and 1 V/s, OUT first fell at VDD 1.017 V and rose again within 15 µs, every 0.56 ms. At each fall the hysteresis switch hs, an nfet_01v8 whose gate was OUT, gave its channel charge to both sides. es fell from 0.421 to 0.362 V and eh to 0.340 V, s1 followed by 3.4 mV and r1 by 1.2 mV, and w rose from 0.39 to 0.50 V, which pulled OUTB low again. The switch had just removed the three hysteresis junctions, so es should have risen by Vt·ln 4, but at −10 °C the sense stack lifts it by picoamperes and that takes about 0.5 ms. The kick of an NMOS switch works against every edge. On the layout OUT also coupled 11.5 fF onto NB, which sets the tail, the fail-safe leg and i1t. These were scratch runs of the det_fall deck with node dumps.

The weak load switch (pfet_01v8 2/0.5 on OUTB) made the second fault. At VDD 0.80 V it carries 2.4 nA at sf −10 °C and 121 nA at sf 85 °C, so after the step down it browned out while OUT was still high, and VLOAD then followed the few millivolts that OUTB moved as w fell.

### Attempts

Every figure is `toggles` of `det_fall` at the 15 points on the schematic (`signoff sim benches/study/fourth.toml det_fall --schematic --samples 0 --at temp=-10,27,85 -D netlist=benches/study/leveldet4_NAME.spice -j 7`) and, where given, the hysteresis of `det_sweep` by the same command.

| Attempt | Change | det_fall toggles | Outcome |
|---|---|---|---|
| a5 | the third study's design | 28 to 2634 at 11 points, at −10 and 27 °C and sf 85 °C | reference |
| b1 | hs a pfet_01v8 1/0.5 in its own n-well on es, gate OUTB | 2 at sf 85 °C (the switch after the step), 0 elsewhere | the hysteresis falls to −0.4, 1.1 and 3.2 mV at sf 85, 27 and −10 °C, because the pfet_01v8 cannot conduct with only es as its gate drive |
| b2 | b1 with hs a pfet_01v8_lvt and the switch eight pfet_01v8 8/0.25 on OUTB | 0 at 15 points | with the a5 layout's 11.5 fF from OUT to NB and 5 fF from OUTB to NB (`leveldet4_b2_coupled.spice`), 2 at sf −10 °C: NB recovers after the step, OUTB dips by 16 mV and the switch, at the edge of its strength, turns on again |
| b3 | b2 with the switch gate SG driven from OUT by gp (pfet_01v8 0.42/4) and gn (nfet_01v8 0.42/4), and twenty pfet_01v8 2/0.25 | 0 at 15 points | `load_off` reads 8.02 nA at ff 85 °C: at VDD 0.30 V gn's leakage holds SG at 45 mV and the wide switch conducts |
| b4 | b3 with gp a pfet_01v8_lvt | 0 at 15 points, and 0 with the couplings of b2 | kept; hysteresis 113 to 138 mV, `load_off` at most 0.055 nA |

Two more changes came with the layout of b4. Its first extraction answered a step in 0.871 ms at fs −10 °C, because the switch now waits for OUT, which i2s pulled up with one PB unit through co and the gates of gp and gn. i2s has three units in the kept design, which costs no static current, and the answer is 0.783 ms. The same extraction read 2 to 12 toggles at tt 27, tt 85, ss 85, ff 27, ff 85 and fs 85 °C. The port tracks ran OUT, OUTB and VLOAD side by side, and VLOAD coupled 14.7 fF onto OUTB. While OUT passed mid-rail at 85 °C, SG, VLOAD and OUTB rang with a period of about 4 µs: VLOAD falling pulled OUTB down, OUT up and SG down, which turned the switch on again. The port tracks now run VDD, OUTB, OUT and VLOAD from the south, OUTB sees 1.8 fF of VLOAD, and OUT, which VLOAD pushes the way the switch is going, sits between them.

### Kept design

| Group | Model | W/L (µm) | Count | Drain, gate, source, body | Role |
|---|---|---|---|---|---|
| hs | pfet_01v8_lvt | 1/0.5 | 1 | eh, OUTB, es, es | hysteresis switch, in its own n-well |
| gp | pfet_01v8_lvt | 0.42/4 | 1 | SG, OUT, VDD, VDD | switch driver pull-up |
| gn | nfet_01v8 | 0.42/4 | 1 | SG, OUT, VSS, VSS | switch driver pull-down |
| sw | pfet_01v8 | 2/0.25 | 20 | VLOAD, SG, VDD, VDD | load switch |
| i2s | pfet_01v8_lvt | 1/20 | 3 | o2p, PB, VDD, VDD | starved OUT pull-up |

Every other device is that of a5 (section Third study, Design).

On the extracted layout `det_fall` reads no extra transition at the 15 points, with a maximum step of 5 µs (`signoff sim signoff/olitile.toml det_fall --samples 0 --at temp=-10,27,85 -j 8`) and of 2.5 µs (`--at step=2.5u`), in 8 mismatch samples at each of tt −10 °C, fs −10 °C and ff 85 °C (`--corner tt --at temp=-10 --samples 8`, and likewise), and at the seven crossings (Corner crossings, section leveldet). Two study benches test the rest of the range from a held supply to the step.

- `det_hold` (`benches/study/det_hold.sp`) brings VDD down from 1.40 V at 10 V/s and holds it for 50 ms at LEVEL. At 14 levels from 4 mV below to 9 mV above each point's `det_sweep` falling trip, 1 mV apart, the kept design makes at most one OUT transition and one switch change at all 15 points (210 runs, `signoff sim benches/study/fourth.toml det_hold --corner C --at temp=T --at level=L1,...,L14 -j 8` a point). Every window holds both outcomes, OUT high and OUT low at the end. Between the last level that ends low and the first that ends high, nine more levels 0.1 mV apart also made at most one of each (scratch runs of the same deck). a5 on its layout of commit 152c59b, at the same levels at −10 °C, made up to 70 OUT transitions in 50 ms (tt, 1.034 V), and oscillated at 3 or 4 of the 14 levels at tt, ss, ff and sf.
- `det_drain` (`benches/study/det_drain.sp`) charges 10 nF to 1.50 V, disconnects the supply at 20 ms and lets the 100 nA load drain it, after which only the detector drains it. The kept design makes one OUT fall and one switch change at the 15 points (`signoff sim benches/study/fourth.toml det_drain --samples 0 --at temp=-10,27,85 -j 8`). a5 made 3 to 7 OUT transitions at the five −10 °C points, and its switch turned on again twice at ff −10 °C and once at sf −10 °C.

The a5 figures come from the same commands in a work tree of commit 8d8a8fc with these study files copied in.

| Row or figure | a5, layout of commit 152c59b | kept, layout of commit a59e591 |
|---|---|---|
| trip_rise (V) | 1.120 to 1.254 | 1.120 to 1.254 |
| hysteresis (mV) | 118 to 136 | 113 to 135 |
| det_iq at tt 27 °C (nA) | 7.25 | 7.25 |
| det_iq_high (nA) | at most 16.41 | at most 16.64 |
| load_off (nA) | at most 0.00085 | at most 0.070 |
| load_drop (mV) | at most 1.7 | at most 0.038 |
| det_response (ms) | at most 0.747 | at most 0.783 |
| front_vout (V) | at least 1.995 | at least 1.991 |
| det_fall_toggles | 2 to 86 at 10 points | 0 at 15 points |

From 0 V the ramps of `det_ramp` to 1.0 V, in 10 µs and in 10 ms, never bring OUT within 50 mV of half of VDD, and those to 1.4 V set OUT at 1.200 to 1.400 V, at the 15 points on the extracted layout (`signoff sim benches/study/fourth.toml det_ramp --samples 0 --at temp=-10,27,85 --at level=1.0,1.4 --at ramp=10u,10m -j 8`). The comparator is that of a5, and so is VDD_min at every point, at most 0.790 V at sf −10 °C (`tclsh benches/study/junction.tcl vddmin -netlist build/netlist/leveldet.spice -parallel 8 -tag vddmin_b4`), 286 mV below b4's falling trip there on the schematic, the smallest margin of the 15 points. The switch now waits for the detector's decision after a step down, so `det_step`'s falling answer is 0.17 to 0.31 ms at every point, where a5's switch browned out within 1.7 to 5 µs at −10 °C. The load therefore stays on as a falling node passes the trip until the detector answers (datasheet, section Front end).

## Third study: a reference bias and an answer within 1 ms

The second study's detector takes every current from the leakage of four lvt devices held off, so it needs milliseconds to answer a supply step at 27 °C and tens of milliseconds at −10 °C. The third study keeps its sensing (two stacks over `detpnp` junctions, compared as node voltages by a subthreshold pair) and gives the speed currents a self-biased reference. Every figure below is from the schematic with reference a, through `signoff sim benches/study/third.toml` with `--schematic`, at commits 87cd4d9 to 22125ab, between which det_sweep, det_iq and det_step did not change. The layout of the kept design and its extracted figures are in the datasheet (`doc/leveldet.md`).

### Design

Both stacks hang from VDD behind nfet_01v8 followers (st, rt) whose gates are VDD. The sense stack is st, one nfet_01v8 diode sd and the small PNP qs. The reference stack is rt, three nfet_01v8_lvt diodes rd1 to rd3 and the large PNP qr. The pair ma, mb compares r1 and s1 as before, and its pfet_01v8_lvt loads turn the two drain currents round onto w. A fail-safe leg ne and the leakage sink sk keep w low while the pair is starved. From w the first inverter (i1n over i1t, against the pull-up hd) drives OUTB and the second (i2p over i2s, and i2n) drives OUT. OUTB drives the gate of the load switch sw.

The hysteresis is a ratio. While OUT is high, the switch hs joins three more small PNPs (qh1 to qh3) to the sense emitter es, so the sense junction area grows four times and es falls by Vt·ln 4 at the stack current. That lowers s1, and the falling trip follows, by 115 to 139 mV over the 15 points. It tracks the stacks because both sides are junctions at the same current.

The kept design is attempt a5 (`benches/study/leveldet3_a5.spice`). The reference (detref_a below) sets a PB unit of about 1 nA in a pfet_01v8_lvt W=1 L=20 and an NB unit in an nfet_01v8 W=1 L=4. Flat copies feed:

- the limiters ls and lr, three PB units each, which cap each stack above the trip,
- the comparator tail mt, two NB units,
- the OUTB pull-up hd, one PB unit, against i1t, four NB units, whose gate follows NB through the long device dl,
- the starved OUT pull-up i2s, one PB unit,
- the pull-down branch pbr, a pfet_01v8 diode fed by half an NB unit, whose gate voltage drives pdr on r1 and pds on s1.

i1t puts the NB unit in series with i1n, so OUTB stays high at power-up until the reference runs. dl and the gate of i1t delay that by a few microseconds, because after a fast ramp the reference's start-up pulse lifts NB before the pair has pulled w down (section Ramps from 0 V). pdr and pds are pfet_01v8 sourced on the stack nodes with their drains on VSS. They conduct only when a node sits far above its stack's balance, which happens after a fast fall of VDD, and pull it back within the 1 ms answer.

| Group | Model | W/L (µm) | Count | Drain, gate, source | Role |
|---|---|---|---|---|---|
| ls, lr | pfet_01v8_lvt | 1/20 | 3 each | ts or tr, PB, VDD | stack limits |
| st, rt | nfet_01v8 | 5/4 | 1 each | ts or tr, VDD, s1 or r1 | followers |
| sd | nfet_01v8 | 1.6/0.5 | 1 | s1, s1, es | sense diode |
| rd1 to rd3 | nfet_01v8_lvt | 20/0.5 | 1 each | r1 to er | reference diodes |
| qs, qh1 to qh3, qr | PNP | 0.68 µm square (qs, qh), 3.40 µm square (qr) | 1 each | es, eh, er | junctions |
| hs | nfet_01v8 | 1/0.5 | 1 | es, OUT, eh | hysteresis switch |
| cs | MiM | 2.2 × 2.2 µm | 1 | s1 to VSS | sense node hold |
| pbr, nbr | pfet_01v8 2/1, nfet_01v8 1/4 | | 1, 2 in series | PBR | pull-down bias |
| pdr, pds | pfet_01v8 | 8/0.5, 0.42/4 | 1 each | VSS, PBR, r1 or s1 | stack pull-downs |
| ma, mb | nfet_01v8 | 4/4 | 1 each | da or db, r1 or s1, tail | comparator pair |
| mt | nfet_01v8 | 1/4 | 2 | tail, NB, VSS | tail |
| pa, pw, pb, pc | pfet_01v8_lvt | 0.84/16 | 2 in series each | da, w, db, nc | pair loads and copies |
| nc, nw | nfet_01v8 | 1/4 | 1 each | nc, w | mb copy onto w |
| ne | nfet_01v8 | 1/16 | 2 in series | w, NB, VSS | fail-safe leg |
| sk | nfet_01v8_lvt | 0.42/4 | 1 | w, VSS, VSS | leakage sink on w |
| hd | pfet_01v8_lvt | 1/20 | 1 | OUTB, PB, VDD | OUTB pull-up |
| i1n, i1t | nfet_01v8 | 1/1, 4/4 | 1 each, in series | OUTB, w and nbd | first inverter |
| dl | nfet_01v8 | 0.42/10 | 1 | nbd, VDD, NB | gate delay of i1t |
| i2s, i2p, i2n | pfet_01v8_lvt 1/20, pfet_01v8 1/1, nfet_01v8 1/1 | | 1 each | OUT | second inverter |
| sw | pfet_01v8 | 2/0.5 | 1 | VLOAD, OUTB, VDD | load switch |
| co, cb | MiM | 5 × 5 µm | 1 each | OUT to VSS, VDD to OUTB | edge hold |

### Bias reference

Both candidates are beta multipliers whose resistor is a self-cascode of long lvt devices. Candidate a (`benches/study/detref_a.spice`, 52 devices, 426 µm² of gate) has an nfet_01v8 pair with a 16:1 ratio, a cascode mc on the large side and a pfet_01v8_lvt mirror. Candidate b (`detref_b.spice`, 44 devices, 276 µm²) is its complement, with the pair in pfet_01v8_lvt and the mirror in nfet_01v8 W=1 L=8. Each has a start-up branch in which an accumulation capacitor sd (a pfet_01v8 4/4 in its own n-well on node Q) couples Q to VDD as the supply rises, and sb pulls PB down until the loop has closed. In a, sa returns Q to X rather than to VSS, because at 85 °C leakage lifts NB before the loop has closed and a return to VSS ended the pulse too early on a slow ramp.

Unit current in nA at 1.2 V and, after the slash, at 1.8 V (`tclsh benches/study/reference.tcl a -bench dc`, and likewise b):

| Corner | a, −10 °C | a, 27 °C | a, 85 °C | b, −10 °C | b, 27 °C | b, 85 °C |
|---|---|---|---|---|---|---|
| tt | 0.846 / 0.878 | 0.970 / 1.002 | 1.152 / 1.184 | 0.985 / 1.090 | 0.923 / 1.011 | 1.007 / 1.083 |
| ss | 0.750 / 0.779 | 0.858 / 0.886 | 1.009 / 1.037 | 1.090 / 1.210 | 1.023 / 1.123 | 1.109 / 1.196 |
| ff | 0.937 / 0.973 | 1.082 / 1.117 | 1.316 / 1.353 | 0.875 / 0.965 | 0.824 / 0.900 | 0.944 / 1.009 |
| sf | 0.846 / 0.879 | 0.974 / 1.008 | 1.187 / 1.224 | 1.268 / 1.407 | 1.167 / 1.281 | 1.253 / 1.349 |
| fs | 0.840 / 0.871 | 0.969 / 0.999 | 1.228 / 1.258 | 0.737 / 0.812 | 0.716 / 0.782 | 1.027 / 1.080 |

| Figure | a | b |
|---|---|---|
| unit change from −10 to 85 °C, larger over smaller | at most 1.46 (fs) | at most 1.43 (fs) |
| 1.8 V over 1.2 V | 1.024 to 1.040 | 1.051 to 1.110 |
| lowest VDD at which it runs (`vdd_run`) | 0.453 to 0.639 V (sf −10 °C) | 0.415 to 0.782 V (sf −10 °C) |
| supply current | 1.84 nA at tt 27 °C, at most 2.44 nA (ff 85 °C) | 1.74 nA at tt 27 °C, at most 2.49 nA (sf −10 °C) |
| unit at tt 27 °C over 40 mismatch samples | mean 1.007 nA, σ 0.161 nA, 0.607 to 1.394 nA | mean 0.926 nA, σ 0.259 nA, 0.513 to 1.633 nA |

Both run below 0.9 V at every point and meet the plan's 2 nA at tt 27 °C and 4 nA at 85 °C for the reference. Alone, each started from 0 V at all 15 points on ramps to 1.4 V and to 0.8 V in 10 µs and in 10 ms, and after a 1 ms dip to 0 V (`-bench start`). On the 10 ms ramps the unit stood at 0.83 to 1.00 of its final value at the end of the ramp. On the 10 µs ramps the start-up pulse was still on at the end of the ramp, with 7 to 1660 times the final unit, and the unit settled within 10 % of its final value in 0.39 to 1.39 ms (a) and 0.30 to 0.68 ms (b). We keep a, which holds its unit closer over the process corners, has the smaller mismatch spread (σ 16 % of the mean against 28 %) and a 1.8 V over 1.2 V ratio nearer one.

With the detector on it, `det_ramp` (`benches/study/det_ramp.sp`) ramps VDD from 0 V to 1.0 V, below every rising trip, and to 1.4 V in 10 µs and in 10 ms, and holds it for 3 ms. `out_peak` is the highest OUT above half of VDD plus 50 mV, negative where OUT never got there, and `vdd_on` the VDD at which it first did. `pb_gap` is VDD − PB at the end of the ramp less its value at the end of the run. It is near 0 where the reference runs at its final current when the ramp ends and several hundred mV above where the start-up pulse is still on. A reference that had not started would read hundreds of mV below. The kept design a5 reads, at all 15 points:

| Ramp | out_peak (V) | vdd_on (V) | pb_gap (mV) |
|---|---|---|---|
| 0 to 1.0 V in 10 µs | at most −0.050 | never | 391 to 724 |
| 0 to 1.0 V in 10 ms | at most −0.050 | never | −1.1 to 0.2 |
| 0 to 1.4 V in 10 µs | 0.652 to 0.656 | 1.400 | 759 to 1121 |
| 0 to 1.4 V in 10 ms | 0.650 | 1.182 to 1.400 | −0.4 to 0.4 |

No ramp trips OUT below the trip, and the reference runs at the end of every ramp. With reference b in place of a, the same 60 runs gave the same picture: OUT never within the mark on the ramps to 1.0 V, OUT first at 1.179 to 1.400 V on the ramps to 1.4 V, and pb_gap of −0.8 to 1.4 mV after the 10 ms ramps and 369 to 1253 mV after the 10 µs ramps. Its det_step response was at most 0.529 ms (fs −10 °C). On the 10 ms ramp to 1.4 V OUT rises late at −10 °C (1.298 to 1.386 V, and only at the end of the ramp at fs −10 °C), which is a lag and not a false trip. a4 pulsed OUT for 0.25 µs at fs 85 °C on the 10 µs ramp to 1.0 V, and VLOAD reached 0.997 V. There w was at 0.57 V when the start-up pulse lifted NB, and i1t let i1n pull OUTB down before the tail had pulled w low. a5 delays the gate of i1t through dl, and `tests/third.test` keeps that case for both.

### Attempts

| Attempt | Change | Outcome |
|---|---|---|
| a1 | Reference a on the second study's circuit: flat three-unit limits, lvt pull-downs on PB, the hysteresis as a follower leg hl on r1, the latch lat | trip 1.210 to 1.370 V, over 1.3 V at five points, hysteresis 135 to 190 mV, iq_high at most 18.6 nA, response at most 0.65 ms. `det_vddmin` failed at every point, because the comparator's offset is larger than the forced 10 % imbalance, so no VDD_min could be read |
| a2 | a3 with each limiter a copy of a quarter-size replica of its own stack, as the plan's split asks | iq_high 101 to 262 nA at 85 °C and 15 to 38 nA at 27 °C, and no answer to the step within 5 ms at four of the five −10 °C points (1.16 ms at tt 27 °C) |
| a3 | The hysteresis as three PNPs switched onto es by OUT, pull-downs pdr and pds from the pbr branch, i1t in series with i1n, no latch, each load two lvt 0.42/8 in series | meets the exit at the 15 points, but the rising trip has σ 47.1 mV over 40 samples at tt 27 °C |
| a4 | a3 with the pair at 4/4 and each load finger at 0.84/16, twice the area of each | meets the exit at the 15 points with σ 29.0 mV, but OUT pulsed for 0.25 µs at fs 85 °C after a 10 µs ramp to 1.0 V, below the trip, and VLOAD reached 0.997 V |
| a5 | a4 with the gate of i1t fed from NB through dl | kept: meets the exit at the 15 points, no pulse on any ramp, σ 29.0 mV |

The plan asks for each limit to be ratioed to a replica stack. Attempt a2 did that and failed for the reason the plan gives for the limits, the other way round: a replica follows its stack up with VDD and temperature, so it caps nothing at 1.8 V and 85 °C, where the stacks draw most. The kept design caps each stack with three flat units instead. At 1.2 V the stack currents lie far below three units at every point (0.07 and 0.03 nA at tt 27 °C against about 2.9 nA, 1.4 nA at ff 85 °C against about 3.9 nA), so each limiter sits in its linear region and cannot clip the balance at 85 °C. At 1.8 V ls carries its whole three units and holds the 20 nA row. This departs from the plan's split, which we record here and in the closing note of the study.

### The attempts at the 15 points

`trip_shift` is the larger move of either trip when det_sweep's hold is doubled. VDD_min is from `det_vddmin` (`tclsh benches/study/junction.tcl vddmin -netlist FILE`), and the margin is the falling trip less VDD_min. `iq` is the supply current at 1.2 V reached from below and from above, `iq_high` at 1.8 V with OUT high. A cell reads none where the bench gave no figure.

#### a5, kept

| Point | trip_rise (V) | trip_fall (V) | hyst (mV) | VDD_min (V) | margin (mV) | trip_shift (mV) | response (ms) | iq from below (nA) | iq from above (nA) | iq_high (nA) | i_load_off (pA) | vdrop_on (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −10 °C | 1.161 | 1.040 | 121 | 0.580 | 460 | 0.4 | 0.214 | 6.32 | 6.32 | 7.40 | 0.014 | 1.3 |
| tt 27 °C | 1.174 | 1.054 | 120 | 0.250 | 804 | 1.0 | 0.031 | 7.25 | 7.25 | 9.44 | 0.014 | 1.2 |
| tt 85 °C | 1.208 | 1.072 | 137 | 0.250 | 822 | 0.9 | 0.081 | 9.51 | 10.91 | 13.89 | 0.020 | 1.1 |
| ss −10 °C | 1.125 | 1.000 | 125 | 0.613 | 387 | 0.7 | 0.326 | 5.55 | 5.55 | 6.18 | 0.014 | 1.5 |
| ss 27 °C | 1.133 | 1.011 | 122 | 0.402 | 609 | 0.3 | 0.041 | 6.32 | 6.32 | 8.24 | 0.014 | 1.3 |
| ss 85 °C | 1.165 | 1.030 | 135 | 0.259 | 771 | 2.3 | 0.111 | 9.08 | 9.08 | 12.20 | 0.018 | 1.2 |
| ff −10 °C | 1.200 | 1.081 | 119 | 0.555 | 526 | 1.4 | 0.169 | 7.09 | 7.09 | 8.88 | 0.014 | 1.2 |
| ff 27 °C | 1.215 | 1.096 | 119 | 0.310 | 786 | 0.7 | 0.028 | 7.33 | 8.21 | 10.76 | 0.014 | 1.1 |
| ff 85 °C | 1.252 | 1.115 | 137 | 0.300 | 815 | 0.2 | 0.062 | 11.27 | 13.24 | 15.91 | 0.024 | 1.0 |
| sf −10 °C | 1.190 | 1.075 | 115 | 0.790 | 285 | 0.0 | 0.347 | 6.49 | 6.49 | 8.22 | 0.014 | 1.7 |
| sf 27 °C | 1.208 | 1.089 | 118 | 0.695 | 394 | 0.6 | 0.356 | 6.80 | 7.55 | 10.12 | 0.014 | 1.5 |
| sf 85 °C | 1.247 | 1.110 | 137 | 0.545 | 565 | 0.9 | 0.060 | 11.25 | 13.29 | 14.58 | 0.019 | 1.3 |
| fs −10 °C | 1.135 | 1.010 | 125 | 0.652 | 358 | 0.0 | 0.471 | 6.12 | 6.12 | 6.33 | 0.014 | 1.1 |
| fs 27 °C | 1.140 | 1.018 | 122 | 0.540 | 478 | 0.8 | 0.051 | 7.01 | 7.01 | 9.12 | 0.014 | 1.0 |
| fs 85 °C | 1.171 | 1.034 | 137 | 0.398 | 636 | 0.6 | 0.111 | 10.16 | 10.16 | 14.87 | 0.041 | 1.0 |

#### a4

| Point | trip_rise (V) | trip_fall (V) | hyst (mV) | VDD_min (V) | margin (mV) | trip_shift (mV) | response (ms) | iq from below (nA) | iq from above (nA) | iq_high (nA) | i_load_off (pA) | vdrop_on (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −10 °C | 1.160 | 1.040 | 120 | 0.580 | 460 | 1.2 | 0.214 | 6.32 | 6.33 | 7.40 | 0.014 | 1.3 |
| tt 27 °C | 1.174 | 1.054 | 120 | 0.250 | 804 | 0.5 | 0.032 | 7.25 | 7.25 | 9.44 | 0.014 | 1.2 |
| tt 85 °C | 1.207 | 1.071 | 136 | 0.250 | 821 | 1.0 | 0.070 | 9.51 | 10.91 | 13.89 | 0.020 | 1.1 |
| ss −10 °C | 1.125 | 1.000 | 125 | 0.612 | 388 | 0.0 | 0.325 | 5.55 | 5.55 | 6.18 | 0.014 | 1.5 |
| ss 27 °C | 1.133 | 1.010 | 123 | 0.402 | 608 | 0.3 | 0.042 | 6.32 | 6.32 | 8.24 | 0.014 | 1.3 |
| ss 85 °C | 1.165 | 1.026 | 139 | 0.259 | 767 | 0.6 | 0.099 | 9.08 | 9.08 | 12.20 | 0.018 | 1.2 |
| ff −10 °C | 1.200 | 1.081 | 119 | 0.552 | 529 | 2.3 | 0.169 | 7.09 | 7.09 | 8.88 | 0.014 | 1.2 |
| ff 27 °C | 1.213 | 1.097 | 117 | 0.310 | 787 | 1.6 | 0.028 | 7.33 | 8.21 | 10.76 | 0.014 | 1.1 |
| ff 85 °C | 1.252 | 1.114 | 138 | 0.300 | 814 | 0.6 | 0.052 | 11.27 | 13.24 | 15.92 | 0.024 | 1.0 |
| sf −10 °C | 1.190 | 1.075 | 115 | 0.790 | 285 | 0.3 | 0.352 | 6.49 | 6.49 | 8.22 | 0.014 | 1.7 |
| sf 27 °C | 1.208 | 1.090 | 118 | 0.695 | 395 | 0.4 | 0.359 | 6.80 | 7.55 | 10.12 | 0.014 | 1.5 |
| sf 85 °C | 1.246 | 1.110 | 137 | 0.545 | 565 | 0.3 | 0.048 | 11.25 | 13.29 | 14.58 | 0.019 | 1.3 |
| fs −10 °C | 1.135 | 1.010 | 125 | 0.652 | 358 | 0.0 | 0.470 | 6.12 | 6.12 | 6.34 | 0.014 | 1.1 |
| fs 27 °C | 1.140 | 1.016 | 124 | 0.430 | 586 | 0.7 | 0.051 | 7.01 | 7.01 | 9.12 | 0.014 | 1.0 |
| fs 85 °C | 1.172 | 1.033 | 139 | 0.398 | 635 | 1.5 | 0.099 | 10.16 | 10.16 | 14.87 | 0.041 | 1.0 |

#### a3

| Point | trip_rise (V) | trip_fall (V) | hyst (mV) | VDD_min (V) | margin (mV) | trip_shift (mV) | response (ms) | iq from below (nA) | iq from above (nA) | iq_high (nA) | i_load_off (pA) | vdrop_on (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −10 °C | 1.162 | 1.040 | 122 | 0.615 | 425 | 0.9 | 0.186 | 6.32 | 6.32 | 7.40 | 0.014 | 1.3 |
| tt 27 °C | 1.174 | 1.054 | 120 | 0.410 | 644 | 1.5 | 0.022 | 7.25 | 7.25 | 9.44 | 0.014 | 1.2 |
| tt 85 °C | 1.208 | 1.072 | 136 | 0.250 | 822 | 1.4 | 0.045 | 9.51 | 10.92 | 13.89 | 0.020 | 1.1 |
| ss −10 °C | 1.125 | 1.000 | 125 | 0.648 | 352 | 0.0 | 0.285 | 5.55 | 5.55 | 6.18 | 0.014 | 1.5 |
| ss 27 °C | 1.132 | 1.011 | 121 | 0.540 | 471 | 1.3 | 0.030 | 6.33 | 6.33 | 8.24 | 0.014 | 1.3 |
| ss 85 °C | 1.166 | 1.027 | 139 | 0.278 | 749 | 0.6 | 0.066 | 9.09 | 9.09 | 12.20 | 0.018 | 1.2 |
| ff −10 °C | 1.200 | 1.083 | 117 | 0.585 | 498 | 1.6 | 0.134 | 7.09 | 7.09 | 8.88 | 0.014 | 1.2 |
| ff 27 °C | 1.216 | 1.096 | 119 | 0.440 | 656 | 0.6 | 0.019 | 7.32 | 8.20 | 10.75 | 0.014 | 1.1 |
| ff 85 °C | 1.252 | 1.115 | 137 | 0.310 | 805 | 0.0 | 0.033 | 11.27 | 13.24 | 15.94 | 0.026 | 1.0 |
| sf −10 °C | 1.191 | 1.075 | 116 | 0.775 | 300 | 2.5 | 0.320 | 6.49 | 6.49 | 8.22 | 0.014 | 1.7 |
| sf 27 °C | 1.208 | 1.090 | 118 | 0.685 | 405 | 1.0 | 0.351 | 6.79 | 7.55 | 10.11 | 0.014 | 1.5 |
| sf 85 °C | 1.247 | 1.109 | 138 | 0.542 | 567 | 0.7 | 0.028 | 11.25 | 13.29 | 14.58 | 0.019 | 1.3 |
| fs −10 °C | 1.135 | 1.010 | 125 | 0.685 | 325 | 0.0 | 0.401 | 6.12 | 6.12 | 6.33 | 0.014 | 1.1 |
| fs 27 °C | 1.140 | 1.017 | 123 | 0.600 | 417 | 0.4 | 0.039 | 7.01 | 7.01 | 9.13 | 0.014 | 1.0 |
| fs 85 °C | 1.172 | 1.034 | 138 | 0.446 | 588 | 0.2 | 0.073 | 10.23 | 10.23 | 14.93 | 0.044 | 1.0 |

#### a2

| Point | trip_rise (V) | trip_fall (V) | hyst (mV) | VDD_min (V) | margin (mV) | trip_shift (mV) | response (ms) | iq from below (nA) | iq from above (nA) | iq_high (nA) | i_load_off (pA) | vdrop_on (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −10 °C | 1.162 | 1.040 | 122 | 0.615 | 425 | 0.6 | none | 6.33 | 6.33 | 7.93 | 0.014 | 1.3 |
| tt 27 °C | 1.174 | 1.054 | 120 | 0.410 | 644 | 0.8 | 1.160 | 7.28 | 7.28 | 22.95 | 0.014 | 1.2 |
| tt 85 °C | 1.209 | 1.071 | 138 | 0.250 | 821 | 0.1 | 0.042 | 10.27 | 11.69 | 164.30 | 0.020 | 1.1 |
| ss −10 °C | 1.125 | 1.000 | 125 | 0.648 | 352 | 0.0 | none | 5.55 | 5.55 | 6.49 | 0.014 | 1.5 |
| ss 27 °C | 1.133 | 1.010 | 123 | 0.540 | 470 | 0.3 | 0.284 | 6.34 | 6.34 | 17.01 | 0.014 | 1.3 |
| ss 85 °C | 1.166 | 1.029 | 137 | 0.277 | 752 | 0.7 | 0.063 | 9.60 | 9.60 | 121.50 | 0.018 | 1.2 |
| ff −10 °C | 1.200 | 1.081 | 119 | 0.585 | 496 | 1.1 | none | 7.09 | 7.09 | 9.82 | 0.014 | 1.2 |
| ff 27 °C | 1.216 | 1.096 | 120 | 0.440 | 656 | 0.2 | 0.574 | 7.37 | 8.25 | 31.32 | 0.014 | 1.1 |
| ff 85 °C | 1.252 | 1.115 | 137 | 0.310 | 805 | 0.5 | 0.029 | 12.43 | 14.41 | 222.80 | 0.026 | 1.0 |
| sf −10 °C | 1.191 | 1.075 | 116 | 0.775 | 300 | 0.3 | none | 6.49 | 6.49 | 10.71 | 0.014 | 1.7 |
| sf 27 °C | 1.209 | 1.090 | 119 | 0.685 | 405 | 0.9 | 0.570 | 7.62 | 7.62 | 38.04 | 0.014 | 1.5 |
| sf 85 °C | 1.247 | 1.110 | 137 | 0.542 | 568 | 0.9 | 0.024 | 12.72 | 14.77 | 261.50 | 0.019 | 1.3 |
| fs −10 °C | 1.135 | 1.010 | 125 | 0.685 | 325 | 0.0 | 1.690 | 6.12 | 6.12 | 6.55 | 0.014 | 1.1 |
| fs 27 °C | 1.141 | 1.017 | 123 | 0.600 | 417 | 0.0 | 0.130 | 7.03 | 7.03 | 14.88 | 0.014 | 1.0 |
| fs 85 °C | 1.172 | 1.034 | 138 | 0.446 | 588 | 0.6 | 0.071 | 10.62 | 10.62 | 100.90 | 0.044 | 1.0 |

#### a1

| Point | trip_rise (V) | trip_fall (V) | hyst (mV) | VDD_min (V) | margin (mV) | trip_shift (mV) | response (ms) | iq from below (nA) | iq from above (nA) | iq_high (nA) | i_load_off (pA) | vdrop_on (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −10 °C | 1.252 | 1.116 | 137 | failed | none | 1.3 | 0.307 | 5.38 | 6.08 | 6.50 | 0.014 | 1.3 |
| tt 27 °C | 1.268 | 1.116 | 152 | failed | none | 0.5 | 0.099 | 6.09 | 6.92 | 10.27 | 0.014 | 1.2 |
| tt 85 °C | 1.311 | 1.129 | 182 | failed | none | 1.4 | 0.036 | 9.10 | 10.28 | 15.88 | 0.029 | 1.1 |
| ss −10 °C | 1.210 | 1.075 | 135 | failed | none | 0.6 | 0.474 | 5.98 | 5.31 | 5.52 | 0.014 | 1.4 |
| ss 27 °C | 1.220 | 1.070 | 151 | failed | none | 0.5 | 0.050 | 5.42 | 6.00 | 8.93 | 0.014 | 1.3 |
| ss 85 °C | 1.261 | 1.080 | 181 | failed | none | 0.5 | 0.050 | 7.64 | 8.51 | 13.86 | 0.019 | 1.2 |
| ff −10 °C | 1.297 | 1.160 | 137 | failed | none | 0.6 | 0.250 | 5.92 | 6.83 | 7.64 | 0.014 | 1.2 |
| ff 27 °C | 1.318 | 1.164 | 154 | failed | none | 2.8 | 0.215 | 6.77 | 7.84 | 11.79 | 0.014 | 1.1 |
| ff 85 °C | 1.370 | 1.180 | 190 | failed | none | 3.1 | 0.140 | 10.98 | 12.50 | 18.56 | 0.583 | 1.0 |
| sf −10 °C | 1.293 | 1.158 | 135 | failed | none | 0.1 | 0.380 | 5.44 | 6.25 | 7.77 | 0.014 | 1.6 |
| sf 27 °C | 1.316 | 1.164 | 152 | failed | none | 0.4 | 0.297 | 6.24 | 7.20 | 11.14 | 0.014 | 1.4 |
| sf 85 °C | 1.344 | 1.181 | 163 | failed | none | 2.6 | 0.149 | 11.01 | 12.44 | 17.22 | 0.028 | 1.2 |
| fs −10 °C | 1.215 | 1.080 | 135 | failed | none | 0.5 | 0.646 | 5.51 | 5.85 | 5.77 | 0.014 | 1.1 |
| fs 27 °C | 1.222 | 1.071 | 151 | failed | none | 0.2 | 0.061 | 5.99 | 6.66 | 9.95 | 0.030 | 1.0 |
| fs 85 °C | 1.275 | 1.091 | 184 | failed | none | 0.5 | 0.055 | 8.80 | 9.93 | 17.64 | 51.420 | 1.0 |

### Branch budget

Currents of every device on VDD at 1.2 V reached from below (OUT low) and at 1.8 V with OUT high, in nA, grouped by branch, from single operating points of a5 (`tclsh benches/study/third.tcl a5 -budget tt/27,ff/85`). ff 85 °C is the hottest point with the largest supply current.

| Branch | tt 27 °C, 1.2 V | tt 27 °C, 1.8 V | ff 85 °C, 1.2 V | ff 85 °C, 1.8 V |
|---|---|---|---|---|
| sense limit ls | 0.069 | 2.989 | 1.417 | 4.068 |
| reference limit lr | 0.030 | 0.490 | 1.355 | 4.047 |
| pull-down bias pbr | 0.568 | 0.606 | 0.739 | 0.782 |
| pair load pa | 1.365 | 2.223 | 1.353 | 2.719 |
| copy pw onto w | 1.003 | 0.236 | 1.378 | 0.349 |
| pair load pb | 0.710 | 0.008 | 1.305 | 0.048 |
| copy pc | 0.716 | 0.008 | 1.325 | 0.072 |
| OUTB pull-up hd | 0.992 | 1.036 | 0.007 | 1.390 |
| OUT pull-up i2s | 0.039 | 0.000 | 0.000 | 0.002 |
| load switch sw (leakage) | 0.006 | 0.000 | 0.000 | 0.000 |
| reference, diode p1 | 0.961 | 0.981 | 1.285 | 1.309 |
| reference, p2 string | 0.294 | 0.302 | 0.382 | 0.391 |
| reference, p3 string | 0.541 | 0.560 | 0.717 | 0.738 |
| supply | 7.248 | 9.438 | 11.266 | 15.915 |

The comparator's four load branches take 3.8 nA of the 7.25 nA at tt 27 °C, and the reference 1.8 nA. At 1.8 V the limiters carry the stacks (3.5 nA at tt 27 °C, 8.1 nA at ff 85 °C), and `det_iq_high` stays at most 15.91 nA.

### Answer to a step

`det_step` (`benches/det_step.sp`) holds VDD at 0.80 V for 5 ms, steps it to 1.40 V in 1 µs, and back after 5 ms, with 12 MΩ on VLOAD (117 nA at 1.40 V). `response` is the longer of the times from each edge to VLOAD crossing half of VDD. It reads 0.028 to 0.471 ms for a5 (fs −10 °C), so every point answers within 1 ms.

The answer to the rising step is slowest where the reference's start-up pulse fires again. The step couples Q up through sd, and for a few hundred microseconds the unit current is tens to hundreds of times its final value (245 nA at sf 27 °C, 25 nA at fs −10 °C, single runs of the bench). The pair's load gates then take that long to settle. The answer to the falling step is 1 to 2 µs at −10 °C, where the switch sw cannot carry the load at 0.80 V any longer, so the figure there is the switch and not the detector's decision.

The bench integrates with Gear's method at a maximum step of 2 µs. With a 10 µs step the response of a3 at fs 27 °C moved by 11.8 % when the step was halved, so the step was cut. At 2 µs against 1 µs `response` of a5 moves by at most 4.2 % (tt 27 °C) at the 15 points (`--at step=1u`), by 0.1 % at fs −10 °C, the slowest point, and by 0.1 % at tt 85 °C. `tests/third.test` keeps the a3 case at fs 27 °C.

The hand estimate was made on a4, which differs from a5 only in the gate of i1t. At tt 27 °C the rising answer of a4 (31.9 µs, 31.2 µs for a5) is the 1 µs edge, 17.6 µs for r1 to catch up with s1 and 12.8 µs for w to reach the threshold of i1n. By hand, r1 carries the whole channel of the follower rt (5 × 4 µm² at 8.4 fF/µm²) and a quarter of the gate of ma in weak inversion, 199 fF. It rises 68 mV on a net 0.75 nA (follower current less stack current, averaged over the run), which takes 18.0 µs. w carries the gate of i1n and four drain junctions, about 10 fF, and rises 0.48 V on a net 0.70 nA, 7.1 µs. The estimate of 26.1 µs lies 18 % under the bench's 31.9 µs, and `tests/third.test` fails it outside ±30 %.

After extraction the first layout of a5 answered in up to 1.81 ms (fs −10 °C). On the schematic, capacitors from s1 and r1 to OUT and OUTB of the extracted size (10.7, 10.0 and 5.9 fF) slowed fs −10 °C from 0.47 to 0.70 ms, because a rising OUT pushes the comparator's inputs against its decision, while the same capacitance to VSS did not slow it. Smaller followers (2.5/2 and 1.25/1 in place of 5/4) made the schematic slightly slower (0.54 and 0.60 ms at fs −10 °C), so the follower channel is not what sets the answer. The floor plan of commit 152c59b keeps OUT and OUTB away from s1 and r1 and brings the extracted answer to at most 0.747 ms (datasheet, section Layout).

### Limiter fault

We predicted, from the branch budget, that widening ls ten times changes neither the trip nor the current at 1.2 V at any point, because ls carries 0.07 nA at tt 27 °C and at most 1.4 nA at ff 85 °C against its three-unit limit and sits in its linear region. At 1.8 V ls caps the sense stack, so widening it raises `det_iq_high` by most of the sense stack's unlimited current, and where the sense stack outgrows the reference stack above the trip s1 can rise above r1 again and OUT falls at high VDD.

On a copy of a5 with ls at W=10 (schematic, same benches), the rising trip moved by at most 1.0 mV (fs 85 °C) and `det_iq` read 7.251 nA at tt 27 °C as without the fault. `det_iq_high` rose to 6.2 to 32.5 nA (19.3 nA at tt 27 °C), over 20 nA at six points, and at sf 85 °C OUT fell again at 1.46 V on the way up (hysteresis −218 mV, 121 nA through the switch in det_sweep's off window, no OUT at 1.8 V). Rows `trip_rise` and `det_iq` cannot fail from this fault, as in the second study (section Finding 12, where `det_iq_high` rose to 20.55 nA), while `det_iq_high`, `hysteresis` and `load_off` now do. On the patched layout, in signoff's fault run, the extracted rising trip read 1.120 to 1.255 V against 1.120 to 1.254 V (the largest move, 5 mV at fs −10 °C, is one step of det_sweep), `det_iq` 7.245 nA as without the patch, and at sf 85 °C the hysteresis −213 mV and the current through the open switch 121 nA. On the layout of the fourth study (commit a59e591) the patched trip reads 1.120 to 1.254 V, as without the patch, `det_iq` 7.246 nA at tt 27 °C, and at sf 85 °C the hysteresis −217 mV and 121 nA through the open switch. The faults `limit_trip` and `limit_iq` therefore stay listed misses, because the rows they name cannot fail, while `hysteresis`, `load_off` and `det_iq_high` would catch the patch.

### Mismatch

Over 40 samples of tt 27 °C (`signoff sim benches/study/third.toml det_sweep --schematic --corner tt --at temp=27 --samples 40`), a3's rising trip had σ 47.1 mV, from 1.097 to 1.282 V. a4 doubles the areas of the pair and its loads, and σ falls to 29.0 mV (1.119 to 1.233 V). a5 reads the same, σ 29.0 mV from 1.119 to 1.233 V, with hysteresis 115 to 125 mV. The second study's extracted detector had 25.1 mV over 500 samples. Every a5 sample lies within the 1.05 to 1.35 V of the trip budget, but the spread is wider than the second study's.

### Exit criterion

| Criterion | a5 on the schematic |
|---|---|
| rising trip within 1.2 V ± 0.10 V at 15 points | met, 1.125 to 1.252 V |
| no false trip from 0 V | met, in det_sweep and in det_ramp at 15 points |
| VDD_min at least 50 mV below the falling trip | met, 285 mV or more (sf −10 °C) |
| hysteresis at least 75 mV | met, 115 to 139 mV |
| doubled hold moves neither trip by more than 5 mV | met, at most 2.3 mV (ss 85 °C) |
| response at most 1 ms | met, at most 0.471 ms (fs −10 °C) |
| at most 15 nA at 1.2 V and tt 27 °C | met, 7.25 nA |
| at most 20 nA at 1.8 V at every point | met, at most 15.91 nA (ff 85 °C) |
| load switch off below the trip and on above it | met, i_load_off at most 0.041 pA, vdrop_on at most 1.7 mV |

### Weaknesses

- The start-up pulse of the reference fires again on every fast rise of VDD. After the 0.6 V step in 1 µs the unit current is 25 to 245 nA for a few hundred microseconds, and it sets the slowest answers. A supply that steps often would raise the mean current well above the budget's figures.
- On a 10 ms ramp OUT rises 108 mV (sf) to more than 265 mV (fs) above the trip at −10 °C, because without the start-up pulse the comparator answers a slow ramp with its 1 nA units. From 0 V in the front end the node rises faster and the load connects at 1.27 to 1.75 V (datasheet, section Front end).
- The falling answer at −10 °C reads the switch's weakness at 0.80 V rather than the detector's decision.
- The limits are flat copies rather than replica ratios (section Attempts).

### Commands

| Figures | Command |
|---|---|
| 15-point tables | `tclsh benches/study/third.tcl a5 -tag a5` (likewise a1 to a4) |
| VDD_min | `tclsh benches/study/junction.tcl vddmin -netlist build/study/third/a5/leveldet.spice -parallel 4 -tag vddmin_a5` |
| branch budget | `tclsh benches/study/third.tcl a5 -budget tt/27,ff/85 -tag a5_budget` |
| step halving | `signoff sim benches/study/third.toml det_step --schematic --samples 0 --at step=1u --at temp=-10,27,85 -D netlist=build/study/third/a5/leveldet.spice` |
| ramps from 0 V | `signoff sim benches/study/third.toml det_ramp --schematic --samples 0 --at temp=-10,27,85 --at level=1.0,1.4 --at ramp=10u,10m -D netlist=build/study/third/a5/leveldet.spice`, and with the netlist of `tclsh benches/study/third.tcl a5 -reference b -tag a5b -benches det_step` for reference b, commit 22125ab |
| limiter fault | the det_sweep and det_iq commands on a copy of that netlist with Xls1 to Xls3 at W=10 |
| mismatch | `signoff sim benches/study/third.toml det_sweep --schematic --corner tt --at temp=27 --samples 40 -D netlist=build/study/third/a5/leveldet.spice` |
| references | `tclsh benches/study/reference.tcl a -bench dc,start,mc -parallel 3` (and b), commit e1e2a09 |
| step probes and hand estimate | single ngspice runs of the det_step run folders at tt 27 °C, sf 27 °C and fs −10 °C with extra measures of node voltages and device currents; these scratch decks are not kept |

## Second study: the junction-referenced trip

### Design

`leveldet` watches its own supply VDD, the storage node, and sets OUT high once VDD passes 1.2 V. Two diode stacks hang from VDD, each behind an nfet_01v8 follower whose gate is VDD, so the top of each stack sits one gate-source drop below VDD. The sense stack holds one nfet_01v8 diode over a small vertical PNP (sky130_fd_pr__pnp_05v5_W0p68L0p68, base and collector on VSS), the reference stack three nfet_01v8_lvt diodes over a large one (W3p40L3p40). The junction gives both stacks the steep negative slope that an NMOS stack alone lacks (first study, section Why no threshold sets the trip). Below the trip the sense node s1 sits above the reference node r1, and above the trip r1 sits above s1. The trip is that crossing, the junction-referenced balance of the detectors of Chen et al. and Dezyani et al. in *Energy harvesting on the human body: hybrid charge pump design for cold start compatibility and high efficiency harvesting with minimal footprint*, sections 3.5.3 and 3.5.4.

A subthreshold pair of nfet_01v8 (ma on r1, mb on s1) compares the two node voltages directly, so no Vbe enters the copy path. Its drain currents are turned round by pfet_01v8 mirrors onto node w, where ma's copy pulls up and mb's copy pulls down. A leg ne, a narrow copy of the tail, also pulls w down, so that a comparator starved of current leaves w low. From w an inverter with a starved pull-up drives OUTB, a second inverter drives OUT, and a long PMOS (lat) holds OUTB high while OUT is low. OUTB drives the gate of the pfet_01v8 load switch from VDD to VLOAD. While OUT is high a leg hl parallel to the reference follower lifts r1, which lowers the falling trip by 105 to 180 mV. A MiM capacitor from OUT to VSS and one from VDD to OUTB hold the output low on fast supply edges.

Every current comes from one bias, the leakage of four nfet_01v8_lvt 9/1 held off, into a pfet_01v8 diode (pb). Copies of four units feed each stack top (ls, lr) and the comparator tail (pt), and one unit the OUTB pull-up (hd). Above the trip the followers are fully on and the four-unit copies cap both stacks, so the current at 1.8 V is at most 1.5 times that at 1.2 V. Two pfet_01v8 diodes in series from VDD to each stack top (bys, byr) only conduct once that top falls more than two diode drops below VDD.

| Port | Direction | Description |
|---|---|---|
| VDD | supply, sense | storage node, also the detector supply |
| VSS | supply | substrate and ground |
| OUT, OUTB | out | high (low) above the trip |
| VLOAD | out | switched load supply, VDD through the load switch while OUT is high |

The netlist writer `olitile::netlist leveldet` held these sizes up to commit 87cd4d9. A group of S in series and P in parallel is P strings of S fingers with a common gate.

| Group | Model | W/L (µm) | S × P | Drain, gate, source | Role |
|---|---|---|---|---|---|
| lk | nfet_01v8_lvt | 9/1 | 1 × 4 | pb, VSS, VSS | bias leakage |
| bias | pfet_01v8 | 1/2 | 1 × 1 | pb, pb, VDD | bias diode |
| ls, lr | pfet_01v8 | 1/2 | 1 × 4 | ts or tr, pb, VDD | stack current limits |
| bysa, bysb, byra, byrb | pfet_01v8 | 1/1 | 1 × 1 | to ts or tr | bypass diodes |
| st, rt | nfet_01v8 | 1/2 | 2 × 2 | ts or tr, VDD, s1 or r1 | followers |
| sd | nfet_01v8 | 1/2 | 2 × 2 | s1, s1, es | sense diode |
| rd1 to rd3 | nfet_01v8_lvt | 8/1 | 2 × 4 | r1 to er | reference diodes |
| qs, qr | PNP | 0.68 and 3.40 µm square emitters | | es, er | junctions (`detpnp`) |
| hl | nfet_01v8 | 1/2 | 2 × 2 | tr, OUT, r1 | hysteresis leg |
| ma, mb | nfet_01v8 | 2/16 | 2 × 1 | da or db, r1 or s1, tail | comparator pair |
| pt, nt, mt | pfet_01v8 1/2, nfet_01v8 1/4 | | 1 × 4, 1 × 2, 1 × 2 | nt, tail | tail bias |
| pa, pw, pb, pc | pfet_01v8 | 8/4 | 1 × 1 | da, w, db, nc | pair loads and copies |
| nc, nw | nfet_01v8 | 4/8 | 1 × 1 | nc, w | mb copy onto w |
| ne | nfet_01v8 | 0.42/16 | 2 × 1 | w, nt, VSS | fail-safe leg |
| sk | nfet_01v8_lvt | 0.42/4 | 1 × 1 | w, VSS, VSS | leakage sink on w |
| hd, i1n | pfet_01v8 1/2, nfet_01v8 1/1 | | 1 × 1 | OUTB | first inverter |
| lat | pfet_01v8 | 0.42/20 | 1 × 1 | OUTB, OUT, VDD | latch |
| i2p, i2n | pfet_01v8 1/4, nfet_01v8 2/0.5 | | 1 × 1 | OUT | second inverter |
| sw | pfet_01v8 | 2/0.5 | 1 × 1 | VLOAD, OUTB, VDD | load switch |
| co, cb | MiM | 5 × 5 µm | | OUT to VSS, VDD to OUTB | edge hold |

The leaf `detbranch` held the sense follower, the sense diode and their taps, and `detpnp` the two PNPs. The third study's layout draws the followers with the tiler and removed `detbranch`.

### Attempts

| Attempt | Change | Outcome |
|---|---|---|
| 1 | The plan's starting scheme: each stack's lowest NMOS copied by an nfet_01v8 sourced on the PNP emitter, turned round by pfet_01v8 mirrors | trip 1.120 to 1.237 V at 11 of 15 points, false trips at 0.75 to 0.96 V at four −10 °C points and fs 27 °C, where leakage decided the starved comparator node (the plan's first probe, third review, finding 10) |
| 2 | Node voltages r1 and s1 compared by a subthreshold nfet_01v8 pair, fail-safe leg ne, stacks capped by four-unit copies of a leakage bias | kept: meets the criterion except VDD_min at sf −10 °C and the doubled hold at three −10 °C corners (tables below) |
| 3 | Attempt 2 with the pair as nfet_01v8_lvt, to lower VDD_min | VDD_min rose at 14 of the 15 points, by up to 210 mV (1.320 V at sf −10 °C), and the forced-low copy tripped falsely at fs −10 °C |

Between attempts 1 and 2 a pair that steered a one-sided mirror and a symmetric pair without the fail-safe leg were tried in scratch decks that were not kept, so their figures are not recorded here. The symmetric pair without the leg tripped falsely at low VDD, which is what the leg ne is for. Attempt 3 explains the headroom limit. A lower pair threshold raises the tail node and takes the drain headroom of ma and mb, which the pfet_01v8 diode loads already use, so VDD_min is set on the PMOS side and not by the followers. At sf −10 °C with the high copy of `det_vddmin`, ma keeps 92 mV from drain to source at 1.30 V, 54 mV at 1.20 V and 32 mV at 1.10 V, while the diode pa takes 0.70 V (single operating points, not kept). A load with a smaller source-gate drop, or a follower with a larger one, would lower VDD_min.

### Attempt 2 at the 15 points

`trip_rise`, `trip_fall`, `hyst` and `trip_shift` (the larger move of either trip when the hold is doubled) are from `det_sweep`, `iq` and `iq_high` from `det_iq`, both on the extracted layout. VDD_min is from the schematic study bench `det_vddmin` (below), and the margin is the extracted falling trip less VDD_min.

| Point | trip_rise (V) | trip_fall (V) | hyst (mV) | trip_shift (mV) | iq at 1.2 V (nA) | iq_high at 1.8 V (nA) | VDD_min (V) | margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt −10 °C | 1.220 | 1.065 | 155 | 5.0 | 0.028 | 0.026 | 0.880 | 185 |
| tt 27 °C | 1.215 | 1.060 | 155 | 0.0 | 0.265 | 0.353 | 0.802 | 258 |
| tt 85 °C | 1.258 | 1.100 | 158 | 15.0 | 5.93 | 7.76 | 0.648 | 452 |
| ss −10 °C | 1.215 | 1.035 | 180 | 10.0 | 0.009 | 0.012 | 0.868 | 167 |
| ss 27 °C | 1.199 | 1.055 | 144 | 10.0 | 0.134 | 0.183 | 0.790 | 265 |
| ss 85 °C | 1.250 | 1.097 | 153 | 1.0 | 3.64 | 4.62 | 0.634 | 463 |
| ff −10 °C | 1.230 | 1.080 | 150 | 5.0 | 0.036 | 0.055 | 0.910 | 170 |
| ff 27 °C | 1.235 | 1.082 | 153 | 0.3 | 0.475 | 0.681 | 0.820 | 262 |
| ff 85 °C | 1.277 | 1.127 | 150 | 13.8 | 9.85 | 13.23 | 0.667 | 460 |
| sf −10 °C | 1.235 | 1.130 | 105 | 10.0 | 0.048 | 0.072 | 1.120 | 10 |
| sf 27 °C | 1.239 | 1.105 | 134 | 10.0 | 0.605 | 0.867 | 0.997 | 108 |
| sf 85 °C | 1.272 | 1.105 | 167 | 0.5 | 11.94 | 16.00 | 0.793 | 312 |
| fs −10 °C | 1.210 | 1.033 | 177 | 6.7 | 0.007 | 0.010 | 0.590 | 443 |
| fs 27 °C | 1.195 | 1.040 | 155 | 0.0 | 0.105 | 0.149 | 0.610 | 430 |
| fs 85 °C | 1.259 | 1.108 | 151 | 1.8 | 3.04 | 4.06 | 0.554 | 554 |

Over the 15 points `i_load_off` is at most 0.0065 nA (sf 85 °C) and `vdrop_on` at most 1.6 mV (sf −10 °C). In every sweep the first rise of OUT is the real trip, so no point trips falsely while VDD steps up from 0 V.

### Mismatch

Over 500 fixed-seed samples of tt at 27 °C (seeds 1 to 500) the rising trip has a mean of 1.216 V and a standard deviation of 25.1 mV, from 1.145 to 1.307 V. Every sample lies within 1.05 to 1.35 V, and the hysteresis lies between 125 and 174 mV. The specification's 40-sample figure is in the datasheet.

### Finding 10: VDD_min and the fail-safe comparator

`det_vddmin` runs two copies of the detector on one VDD staircase, 0 → 1.95 → 0 V in steps of 10 mV from 0.3 to 1.4 V and 50 mV elsewhere, each held 40 ms. In each copy the gates of mb are cut from s1 and driven from r1 less (high copy) or plus (low copy) the step that r1 makes when the reference stack carries 10 % more or less current, (3n + 1)·kT/q·ln 1.1 with n = 1.3 (12.1 mV at 27 °C). VDD_min is the VDD at which the high copy lets OUT fall on the way down. The high copy first sets OUT within 35 mV of VDD_min on the way up (`vdd_up`), and the low copy never lifted OUT above half of VDD at any point.

VDD_min lies 108 to 554 mV below the falling trip at 14 points. At sf −10 °C it is 1.120 V, only 10 mV below the falling trip of 1.130 V, so the criterion's 50 mV is missed there. The hysteresis at that point is also the smallest, 105 mV, which suggests that the falling trip at sf −10 °C is already partly the fail-safe taking over. With the hold doubled VDD_min moved by at most 10 mV at the five −10 °C points, except fs −10 °C, which moved from 0.590 to 0.640 V.

The pair alone needs about 6 mV between its gates at tt 27 °C and VDD 1.3 V before w rises (single operating points with the gate difference stepped from 3 to 15 mV). That is the offset which the leg ne builds in, about 19 % of the pair current, and it lifts the trip above the balance of the stacks alone.

### Finding 11: currents above the trip

At 1.8 V with OUT high the supply current is 0.010 to 16.0 nA over the 15 points, at most 1.5 times the current at 1.2 V. The four-unit copies ls and lr hold each stack top 0.88 to 0.97 V below VDD at 1.8 V, so they carry the whole stack current there (single operating points of the writer's netlist).

### Finding 12: the widened sense limiter

At 1.2 V the sense stack top sits only 6 to 20 mV below VDD at the 15 points, so ls works in its linear region and the follower st and the stack set the current. We therefore predicted that widening ls ten times moves neither the trip nor the current at 1.2 V measurably at any corner, and that it raises only the current at 1.8 V, where ls limits. On a copy patched with `tests/faults/limit_wide.patch` the extracted rising trip lies from 1.195 to 1.276 V (1.195 to 1.277 V without the patch), `det_iq` reads 0.266 nA against 0.265 nA at tt 27 °C, and `det_iq_high` reads 20.55 nA against 16.00 nA at sf 85 °C. Rows `trip_rise` and `det_iq` cannot fail from this fault, and `det_iq_high` does.

### Finding 14: the branch budget

At 1.2 V and tt 27 °C the supply current of 0.252 nA divides as follows (single operating point of the writer's netlist, device currents). `det_iq` reads 0.265 nA from below and 0.251 nA from above on the extracted layout.

| Branch | Devices | Current (pA) |
|---|---|---|
| bias | bias | 15.6 |
| sense stack | ls | 20.7 |
| reference stack | lr | 19.0 |
| tail bias | pt into nt | 62.8 |
| pair loads | pa, pb | 64.4 |
| copies onto w | pw, pc | 53.4 |
| OUTB pull-up | hd | 15.8 |
| second inverter, load switch, bypass diodes | i2p, sw, bys, byr | 0.2 |
| total | | 251.9 |

The copies onto w still beat the leakage there. At fs 27 °C pw carries 11.9 pA and nw 10.1 pA against 0.024 pA in the leakage sink sk. At the five −10 °C points pw carries 0.90 to 6.8 pA and nw 0.78 to 5.5 pA against 0.001 to 0.012 pA in sk, and the fail-safe leg ne 0.11 to 1.3 pA.

### Speed at −10 °C

The bias is a leakage current, and at −10 °C every branch carries 0.4 to 12 pA. The detector then needs tens of milliseconds to answer a step, and a hold of 100 ms per 5 mV step still leaves a lag of up to two steps at ss, sf and fs −10 °C, so doubling the hold moves a trip by 6.7 to 10 mV there against the criterion's 5 mV. At 85 °C the doubled hold moved the falling trip by 13.8 and 15.0 mV at ff and tt, in the direction opposite to a lag, which we have not explained. A faster detector at −10 °C needs a bias that falls less with temperature than subthreshold leakage, and that is not part of this design.

### Exit criterion

| Criterion | Result |
|---|---|
| rising trip 1.2 V ± 0.10 V at 15 points | met, 1.195 to 1.277 V |
| no false trip while VDD steps up from 0 V | met at 15 points |
| VDD_min at least 50 mV below the falling trip | met at 14 points, missed at sf −10 °C (10 mV) |
| hysteresis at least 75 mV | met, 105 to 180 mV |
| iq at most 15 nA at 1.2 V, tt 27 °C | met, 0.265 nA |
| at most 20 nA at 1.8 V | met, at most 16.0 nA (sf 85 °C) |
| i_load_off at most 10 nA, vdrop_on at most 50 mV | met, 0.0065 nA and 1.6 mV |
| trip sigma over 40 samples reported | reported in the datasheet, 25.1 mV over 500 samples |
| doubled hold moves neither trip by more than 5 mV at −10 °C | met at tt and ff, missed at ss (10 mV), sf (10 mV) and fs (6.7 mV) |

Attempt 2 is kept. Its two misses share the cause given above, and both stay open in `signoff/pending` under `plan:study:detector_trip`.

### Commands

| Figures | Command |
|---|---|
| trip_rise, trip_fall, hyst, trip_shift, i_load_off, vdrop_on | `signoff sim signoff/olitile.toml det_sweep --samples 0 -j 2`, commit 31767b2 |
| iq, iq_high | `signoff sim signoff/olitile.toml det_iq --samples 0 -j 2`, same commit |
| VDD_min | `tclsh benches/study/junction.tcl vddmin -parallel 2` |
| VDD_min with the hold doubled | `tclsh benches/study/junction.tcl vddmin -points tt/-10,ss/-10,ff/-10,sf/-10,fs/-10 -hold 2 -tag vddmin_hold2` |
| attempt 3 | the same VDD_min command with ma and mb as nfet_01v8_lvt in `tcl/leveldet.tcl` |
| 500 samples | `signoff sim signoff/olitile.toml det_sweep --corner tt --at temp=27 --samples 500 -j 3`, commit 31767b2 |
| limiter fault | the det_sweep and det_iq commands on a copy patched with `tests/faults/limit_wide.patch` |
| branch currents, stack tops, pair offset | single ngspice operating points of `build/netlist/leveldet.spice` with `sky130.lib.spice`, printing `@m.xd.x<device>.m<model>[id]`; these scratch decks are not kept |

The slowest `det_vddmin` run took 35.5 s with the machine shared.

## First study: NMOS stacks

The first study built the trip from NMOS stacks alone and ended out of reach. Its design, benches and attempts are kept here as they were run, and its netlists are those of `benches/study/detector.tcl`.

### Design

`leveldet` watches its own supply VDD, the storage node. It compares the currents of two diode stacks that hang from VDD. The sense branch (`detbranch`) holds three nfet_01v8 diodes over a diode-connected nfet_01v8_lvt, and its current grows quickly with VDD. The reference branch holds five nfet_01v8_lvt diodes over a diode-connected nfet_01v8_lvt, and its current grows more slowly. Below the trip the reference is the larger of the two, above it the sense branch. The trip is therefore a crossing of two exponentials and not a threshold, for the reason given in the next section. This follows the current balance of the detectors of Chen et al. and Dezyani et al. in *Energy harvesting on the human body: hybrid charge pump design for cold start compatibility and high efficiency harvesting with minimal footprint*, sections 3.5.3 and 3.5.4, with NMOS devices only in the stacks.

The reference current is copied into a pfet_01v8_lvt diode and from there into node x. A copy of the sense current, 4.06 times the sense diode, pulls x down, so x falls once 4.06·I_sense exceeds 4·I_ref. The PMOS devices only copy currents, so the comparison depends on their ratio and not on their threshold. While OUT is high a second sense copy (0.85 times) is switched onto x, which lowers the falling trip by about 100 mV. Two inverters follow, each with its pull-up starved by a copy of the reference current. The first drives OUT and the second OUTB, which drives the gate of the pfet_01v8 load switch. The sense branch carries a current-limit device under its diode, gated from the reference, which bounds its current at about ten times the reference.

A third branch, a copy of the sense branch with three strappable nfet_01v8_lvt trim cells, feeds its own comparator node sh. When sh falls, a pfet_01v8 pulls the shunt gate up against a copy of the reference current, and an nfet_01v8 of 4/0.5 conducts from VDD to VSS.

While VDD rises from 0 V, the mirror PMOS devices have their gates near VSS, so x is pulled to VDD, OUT stays low and OUTB follows VDD. The load switch stays off until the trip.

| Port | Direction | Description |
|---|---|---|
| VDD | supply, sense | storage node, also the detector supply |
| VSS | supply | substrate and ground |
| OUT, OUTB | out | high (low) above the trip |
| VLOAD | out | switched load supply |

The sizes below are those of attempt 2, the best of the three attempts, and they are what `benches/study/leveldet.spice` holds. Devices wider than 20 µm are written as fingers of at most 20 µm.

| Device | Cell | Model | W/L (µm) | Role |
|---|---|---|---|---|
| Xs1 to Xs3 | `detbranch` | nfet_01v8 | 4/1 | sense stack |
| Xdg | `detbranch` | nfet_01v8_lvt | 4/1 | sense diode, node ga |
| Xdl | `detbranch` | nfet_01v8_lvt | 40/1 | sense current limit, gate gb |
| Xr1 to Xr5 | `leveldet` | nfet_01v8_lvt | 10/1 | reference stack |
| Xrd | `leveldet` | nfet_01v8_lvt | 4/1 | reference diode, node gb |
| Xrm | `leveldet` | nfet_01v8_lvt | 16/1 | reference copy into the PMOS diode |
| Xpd | `leveldet` | pfet_01v8_lvt | 2/4 | PMOS diode |
| Xp1 | `leveldet` | pfet_01v8_lvt | 2/4 | reference copy onto x |
| Xc | `leveldet` | nfet_01v8_lvt | 16.24/1 | sense copy onto x |
| Xf | `leveldet` | nfet_01v8 | 1/0.5 | hysteresis switch, gate OUT |
| Xh | `leveldet` | nfet_01v8_lvt | 3.4/1 | hysteresis copy |
| Xos1, Xos2 | `leveldet` | pfet_01v8_lvt | 2/4 | inverter starving |
| Xop1, Xop2 | `leveldet` | pfet_01v8 | 1/0.5 | inverter pull-up |
| Xon1, Xon2 | `leveldet` | nfet_01v8 | 1/0.5 | inverter pull-down |
| Xsw | `leveldet` | pfet_01v8 | 2/1 | load switch |
| Xs1 to Xs3, Xdg, Xdl | `detshunt` | as `detbranch` | as `detbranch` | shunt branch |
| trim cells | `detshunt` | nfet_01v8_lvt | 40/1 | three, none in series |
| Xq1 | `leveldet` | pfet_01v8_lvt | 2/4 | reference copy onto sh |
| Xq | `leveldet` | nfet_01v8_lvt | 3.36/1 | shunt branch copy onto sh |
| Xqp | `leveldet` | pfet_01v8 | 1/2 | shunt gate pull-up |
| Xqn | `leveldet` | nfet_01v8_lvt | 16/1 | shunt gate pull-down |
| Xshunt | `leveldet` | nfet_01v8 | 4/0.5 | shunt |

`detbranch` is its own subcircuit and can be drawn as a leaf. The reference branch differs from it and is kept inside `leveldet`.

### Why no threshold sets the trip

The plan adds diode drops at a fixed 4 nA, each 0.339 V with −0.91 mV/K, to a PTAT ladder. No NMOS device here gives a fixed nanoampere current. Every current in the detector comes from an NMOS in weak inversion, and a common shift of the threshold scales all of them by the same factor and leaves every node voltage, the trip included, where it was. The trip is then a sum of n·Vt·ln(ratio) terms, which are PTAT. A strong-inversion device would carry a threshold into the trip, but it would need a W/L of the order of 1/10,000 to carry a few nA.

`det_flavor` shows both sides of this. Two nfet_01v8_lvt diodes over an nfet_01v8_lvt held off reach their trip at one voltage in all five corners, and that voltage rises with temperature. The only threshold left in a circuit of this kind is the difference between nfet_01v8 and nfet_01v8_lvt, which is small, falls with temperature and moves with the corner.

| Point | nfet_01v8 − nfet_01v8_lvt at 40 pA/sq (mV) | one-flavour stack trip (V) |
|---|---|---|
| tt −10 / 27 / 85 °C | 86.7 / 80.6 / 69.1 | 0.466 / 0.517 / 0.602 |
| ss −10 / 27 / 85 °C | 81.1 / 74.8 / 64.1 | 0.467 / 0.517 / 0.602 |
| ff −10 / 27 / 85 °C | 92.4 / 86.3 / 72.6 | 0.465 / 0.516 / 0.602 |
| sf −10 / 27 / 85 °C | 88.8 / 82.6 / 67.0 | 0.468 / 0.520 / 0.608 |
| fs −10 / 27 / 85 °C | 84.6 / 78.5 / 68.2 | 0.466 / 0.514 / 0.597 |

A trip of 1.2 V must be built from these two parts. More PTAT content tilts the trip with temperature. More flavour content brings the corner spread of the difference (±5.7 mV at 27 °C) and makes the current ratio change more slowly with VDD, which turns every offset into more trip voltage.

### Testbenches

The decks are under `benches/study/` and `detector.tcl` runs them, three ngspice processes at a time with one thread each. Each run gets the netlist of its attempt, written by the same procedure that writes `leveldet.spice`. Every deck sets gmin to 1e-15 S, because the branches carry a few pA at −10 °C and the default gmin would add a current of that size at every node.

| Deck | Conditions | Figures |
|---|---|---|
| `det_sweep.spice` | VDD stepped 0 → 1.95 → 0 V, 50 mV steps below 0.85 V and above 1.55 V, 5 mV between, each held 10 ms after a 0.5 ms edge, 20 time steps per hold, 12 MΩ from VLOAD to VSS | `trip_rise`, `trip_fall`, `hyst`, `i_load_off` (largest load current below the falling trip on the way up), `i_supply_off` (the detector's own current over the same stretch), `vdrop_on` (at the end of the 1.3 V step on the way down) |
| `det_iq.spice` | VDD 0 → 1.2 → 1.95 → 1.2 V, holds of 100 ms, 400 steps each, VLOAD open | `iq` (larger of `iq_below` and `iq_above`, averages over the last fifth of each hold) |
| `det_shunt.spice` | operating points at VDD 1.60 and 1.80 V, and a second copy fed by 0.5 µA | `i_shunt` (supply current at 1.80 V less that at 1.60 V), `i_total` (at 1.80 V), `v_clamp` (static) |
| `det_flavor.spice` | single devices, no detector | `dv`, `stack_trip` |
| `det_clamp.spice` | 0.5 µA into 20 pF from 0 V, 2 ms at 0.2 µs steps | `v_peak`, `v_low`, `v_end` |

OUT is compared with half of VDD plus 50 mV, so that the flat start cannot count as a crossing. The shunt device has no pin, so `i_shunt` counts the detector's own rise from 1.60 to 1.80 V with it. A static `v_clamp` says where the loop would settle, not whether it settles, which `det_clamp` shows.

Once per corner, at −10 °C where the currents are smallest, attempt 2 was run with twice the hold. Neither trip moved at any of the five corners. With a tenth of the hold (1 ms) ss −10 °C tripped falsely at 0.75 V, while tt 27 °C and ff 85 °C moved by less than 1 mV.

### Results

#### Attempts

| Attempt | Sense stack | Reference stack | Outcome |
|---|---|---|---|
| 1 | two nfet_01v8_lvt 1/4 and six ladder cells of nfet_01v8_lvt 16/4, the plan's start | twelve nfet_01v8_lvt 40/1 | currents of a few pA, trip from 0.45 to 1.85 V, no trip at fs 27 and 85 °C, shunt on at low VDD |
| 2 | three nfet_01v8 4/1 | five nfet_01v8_lvt 10/1 | trip 1.040 to 1.382 V, PTAT tilt of about 1.6 mV/K and ±45 mV of corner spread |
| 3 | four nfet_01v8 4/1 | seven nfet_01v8_lvt 10/1 | trip nearly flat in temperature at tt, but 1.040 to 1.528 V over the corners and a false trip at 0.45 V at ss −10 °C |

The comparator ratios were set at tt 27 °C in each attempt. Attempt 3 moved more of the trip onto the flavour difference to flatten it in temperature, which it did at tt. We read its wide corner spread as the price of the slower ratio, which magnifies the offsets of the output stage, and at ss −10 °C its reference current is too small to hold x up. Attempt 2 is the best of the three and is the netlist kept.

#### Attempt 1

| Point | trip_rise (V) | hyst (mV) | iq (nA) | i_load_off (nA) | i_shunt (nA) | v_clamp (V) |
|---|---|---|---|---|---|---|
| tt −10 °C | 0.500 | −100 | 37026 | 0.01 | 249451 | 0.634 |
| tt 27 °C | 1.205 | 100 | 67430 | 0.00 | 0.15 | 0.675 |
| tt 85 °C | 1.645 | 135 | 230740 | 0.00 | 1.41 | 0.671 |
| ss −10 °C | 0.450 | −435 | 286922 | 7.50 | 0.01 | 0.631 |
| ss 27 °C | 1.065 | 160 | 267463 | 0.00 | −83716 | 0.638 |
| ss 85 °C | 1.505 | 105 | 240972 | 0.00 | −228804 | 0.639 |
| ff −10 °C | 1.120 | 135 | 341988 | 0.00 | 262671 | 0.434 |
| ff 27 °C | 1.360 | 75 | 0.91 | 0.00 | 0.30 | 5.216 |
| ff 85 °C | 1.743 | 135 | 11.22 | 0.00 | −1.09 | 4.218 |
| sf −10 °C | 0.865 | 565 | 346988 | 0.00 | 0.04 | 0.753 |
| sf 27 °C | 0.975 | 175 | 314758 | 0.00 | 0.27 | 0.734 |
| sf 85 °C | 1.450 | 130 | 283934 | 0.00 | 2.67 | 0.749 |
| fs −10 °C | 1.850 | 250 | 0.02 | 0.00 | 0.02 | 3.455 |
| fs 27 °C | no trip | no trip | 0.17 | no trip | 0.24 | 5.889 |
| fs 85 °C | no trip | no trip | 3.24 | no trip | 1.39 | 4.844 |

The iq column is dominated by the shunt, which conducts at 1.2 V at most points. A negative `i_shunt` means the shunt was already on at 1.60 V.

#### Attempt 2

| Point | trip_rise (V) | hyst (mV) | iq (nA) | i_load_off (nA) | i_shunt (nA) | v_clamp (V) |
|---|---|---|---|---|---|---|
| tt −10 °C | 1.135 | 85 | 0.26 | 0.00 | 1020100 | 1.721 |
| tt 27 °C | 1.198 | 102 | 2.08 | 0.00 | 17.70 | 1.873 |
| tt 85 °C | 1.291 | 123 | 22.88 | 0.00 | 99.03 | 2.059 |
| ss −10 °C | 1.040 | 90 | 0.13 | 0.00 | 963796 | 1.658 |
| ss 27 °C | 1.104 | 103 | 1.09 | 0.00 | 11.01 | 1.805 |
| ss 85 °C | 1.198 | 123 | 12.88 | 0.00 | 60.48 | 2.077 |
| ff −10 °C | 1.229 | 89 | 0.55 | 0.00 | 1069340 | 1.785 |
| ff 27 °C | 1.287 | 97 | 4.55 | 0.00 | 32.72 | 1.945 |
| ff 85 °C | 1.382 | 123 | 36.47 | 0.00 | 161.29 | 1.927 |
| sf −10 °C | 1.130 | 90 | 0.71 | 0.00 | 1071870 | 1.737 |
| sf 27 °C | 1.192 | 106 | 4.93 | 0.00 | 41.69 | 1.902 |
| sf 85 °C | 1.286 | 130 | 45.93 | 0.00 | 198.14 | 1.873 |
| fs −10 °C | 1.210 | 65 | 0.10 | 0.00 | 968733 | 1.719 |
| fs 27 °C | 1.274 | 74 | 0.98 | 0.00 | 7.49 | 1.861 |
| fs 85 °C | 1.369 | 90 | 10.86 | 0.00 | 48.79 | 2.128 |

`i_load_off` stays below 0.001 nA at every point and `vdrop_on` is 2.0 to 3.3 mV. At −10 °C the shunt clamps below 1.80 V, so the 1.80 V source drives it fully on.

#### Attempt 3

| Point | trip_rise (V) | hyst (mV) | iq (nA) | i_load_off (nA) | i_shunt (nA) | v_clamp (V) |
|---|---|---|---|---|---|---|
| tt −10 °C | 1.135 | 105 | 0.05 | 0.00 | 1020130 | 1.742 |
| tt 27 °C | 1.170 | 120 | 0.47 | 0.00 | 1.32 | 1.869 |
| tt 85 °C | 1.214 | 149 | 8.80 | 0.00 | 11.52 | 2.079 |
| ss −10 °C | 0.450 | −430 | 0.02 | 6.81 | 963824 | 1.655 |
| ss 27 °C | 1.040 | 130 | 0.25 | 0.00 | 865442 | 1.784 |
| ss 85 °C | 1.078 | 168 | 3.80 | 0.00 | 6.94 | 1.988 |
| ff −10 °C | 1.265 | 95 | 0.10 | 0.00 | 0.39 | 1.827 |
| ff 27 °C | 1.304 | 114 | 1.15 | 0.00 | 2.49 | 1.955 |
| ff 85 °C | 1.349 | 134 | 11.44 | 0.00 | 19.05 | 2.172 |
| sf −10 °C | 1.125 | 105 | 0.13 | 0.00 | 1071860 | 1.755 |
| sf 27 °C | 1.155 | 125 | 1.11 | 0.00 | 3.15 | 1.884 |
| sf 85 °C | 1.189 | 161 | 13.40 | 0.00 | 23.71 | 2.103 |
| fs −10 °C | 1.400 | 60 | 0.02 | 0.00 | 953484 | 1.793 |
| fs 27 °C | 1.460 | 65 | 0.22 | 0.00 | 0.56 | 1.916 |
| fs 85 °C | 1.528 | 77 | 3.42 | 0.00 | 5.45 | 2.114 |

#### Mismatch

Attempt 2 with 40 samples of tt_mm at 27 °C, seeds 1 to 40:

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| trip_rise (V) | 1.213 | 0.079 | 1.015 | 1.375 |
| hyst (mV) | 101 | 11 | 84 | 134 |
| i_load_off (nA) | 0.00 | 0.00 | 0.00 | 0.00 |
| i_shunt (nA) | 69175 | 245967 | 15.8 | 926489 |
| v_clamp (V) | 1.879 | 0.063 | 1.749 | 2.029 |

The shunt's worst cases are sample 19 for `i_shunt` (0.93 mA at 1.80 V) and sample 31 for `v_clamp` (2.029 V). In sample 19 the static clamp at 0.5 µA still reads 1.812 V, so the shunt loop has more than one operating point there. A sigma of 79 mV in the trip alone is most of the ±0.10 V budget, because the low slope of the current ratio turns each mirror offset into trip voltage.

#### Shunt trim and clamp loop

With attempt 2 at tt 27 °C, the first trim cell in series moves the static clamp from 1.873 V to 2.562 V, and the second and third add 26 mV and 4 mV. A cell of the stack is far too coarse a step, because it changes the slope of the branch as well as its level. Over the 15 points without trim the clamp spreads from 1.658 to 2.128 V, wider than the 150 mV between the two shunt limits.

`det_clamp` shows that the loop does not settle with 20 pF. At tt 27 °C VDD reaches 1.727 V and then swings down to 0.326 V, with an average of 1.012 V over the last 0.5 ms. At ss −10 °C VDD stops at 0.63 V. The shunt gate comes up before the comparator can hold it down, and the shunt then takes the whole 0.5 µA, which would hold the storage node there. At ff 85 °C the clamp holds at 1.927 V.

#### Against the exit criterion

| Criterion | Attempt 2 | Verdict |
|---|---|---|
| trip_rise within 1.10 to 1.30 V at 15 points | 1.040 to 1.382 V | fail |
| hyst ≥ 75 mV at 15 points | 65 mV at fs −10 °C | fail |
| iq ≤ 15 nA at tt 27 °C | 2.08 nA | pass |
| i_load_off ≤ 10 nA at 15 points | below 0.001 nA | pass |
| i_shunt ≤ 5 nA at 1.80 V at 15 points | 7.5 nA at best, about 1 mA at −10 °C | fail |
| v_clamp ≤ 1.95 V at 0.5 µA at 15 points | 2.128 V at fs 85 °C | fail |

The criterion is out of reach with the trip set by NMOS devices alone. Over −10 to 85 °C the PTAT content of an nA-class NMOS stack and the corner spread of the one threshold difference it can use leave about ±170 mV, and the shunt window of 150 mV needs a reference several times tighter than that. A CTAT element with a steeper slope than the flavour difference, such as a forward-biased junction, or a trip trimmed at test would have to be allowed for the next attempt.

### Commands

Every figure above comes from one of these, run from the repository root with `PDK_ROOT=/opt/pdk`. Each writes `build/study/detector/TAG/results.md` and keeps the decks and ngspice logs beside it.

| Figures | Command |
|---|---|
| attempt tables | `tclsh benches/study/detector.tcl attempt1` (and `attempt2`, `attempt3`) |
| doubled hold | `tclsh benches/study/detector.tcl attempt2 -bench sweep -points tt/-10,ss/-10,ff/-10,sf/-10,fs/-10 -hold 2 -tag attempt2_hold2` |
| tenth of the hold | `tclsh benches/study/detector.tcl attempt2 -bench sweep -points ss/-10,tt/27,ff/85 -hold 0.1 -tag attempt2_hold01` |
| mismatch | `tclsh benches/study/detector.tcl attempt2 -bench sweep,shunt -mc 40 -tag attempt2_mc` |
| shunt trim | `tclsh benches/study/detector.tcl attempt2 -bench shunt -set TRIM=1 -tag attempt2_trim1` (and `TRIM=2`, `TRIM=3`) |
| flavour table | `tclsh benches/study/detector.tcl attempt2 -bench flavor -tag flavor` |
| clamp loop | `tclsh benches/study/detector.tcl attempt2 -bench clamp -points tt/27,ss/-10,ff/85 -tag clamp` |
| netlist | `tclsh benches/study/detector.tcl attempt2 -write benches/study/leveldet.spice` |

The slowest run took 15.0 s (attempt 1, `det_sweep` at ss 85 °C, with the machine shared). In attempt 2 the slowest took 12.9 s.

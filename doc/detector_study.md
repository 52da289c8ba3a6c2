# leveldet detector studies

## Design

`leveldet` watches its own supply VDD, the storage node, and sets OUT high once VDD passes 1.2 V. Two diode stacks hang from VDD, each behind an nfet_01v8 follower whose gate is VDD, so the top of each stack sits one gate-source drop below VDD. The sense stack holds one nfet_01v8 diode over a small vertical PNP (sky130_fd_pr__pnp_05v5_W0p68L0p68, base and collector on VSS), the reference stack three nfet_01v8_lvt diodes over a large one (W3p40L3p40). The junction gives both stacks the steep negative slope that an NMOS stack alone lacks (first study, section Why no threshold sets the trip). Below the trip the sense node s1 sits above the reference node r1, and above the trip r1 sits above s1. The trip is that crossing, the junction-referenced balance of the detectors of Chen et al. and Dezyani et al. in *Energy harvesting on the human body: hybrid charge pump design for cold start compatibility and high efficiency harvesting with minimal footprint*, sections 3.5.3 and 3.5.4.

A subthreshold pair of nfet_01v8 (ma on r1, mb on s1) compares the two node voltages directly, so no Vbe enters the copy path. Its drain currents are turned round by pfet_01v8 mirrors onto node w, where ma's copy pulls up and mb's copy pulls down. A leg ne, a narrow copy of the tail, also pulls w down, so that a comparator starved of current leaves w low. From w an inverter with a starved pull-up drives OUTB, a second inverter drives OUT, and a long PMOS (lat) holds OUTB high while OUT is low. OUTB drives the gate of the pfet_01v8 load switch from VDD to VLOAD. While OUT is high a leg hl parallel to the reference follower lifts r1, which lowers the falling trip by 105 to 180 mV. A MiM capacitor from OUT to VSS and one from VDD to OUTB hold the output low on fast supply edges.

Every current comes from one bias, the leakage of four nfet_01v8_lvt 9/1 held off, into a pfet_01v8 diode (pb). Copies of four units feed each stack top (ls, lr) and the comparator tail (pt), and one unit the OUTB pull-up (hd). Above the trip the followers are fully on and the four-unit copies cap both stacks, so the current at 1.8 V is at most 1.5 times that at 1.2 V. Two pfet_01v8 diodes in series from VDD to each stack top (bys, byr) only conduct once that top falls more than two diode drops below VDD.

| Port | Direction | Description |
|---|---|---|
| VDD | supply, sense | storage node, also the detector supply |
| VSS | supply | substrate and ground |
| OUT, OUTB | out | high (low) above the trip |
| VLOAD | out | switched load supply, VDD through the load switch while OUT is high |

The netlist writer `olitile::netlist leveldet` holds the sizes. A group of S in series and P in parallel is P strings of S fingers with a common gate.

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

`detbranch` holds the sense follower, the sense diode and their taps as a leaf, and `detpnp` the two PNPs.

## Second study: the junction-referenced trip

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

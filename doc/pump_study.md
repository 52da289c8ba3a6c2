# dickson6 switch study

## Design

`dickson6` is a six-stage Dickson pump with dynamic charge-transfer switches (DCTS), following the thesis *Energy harvesting on the human body: hybrid charge pump design for cold start compatibility and high efficiency harvesting with minimal footprint*, sections 3.4.5 to 3.4.8 and 5.5.2. Stage k holds a 10 pF flying capacitor on node nk, with its bottom plate on PH1 (odd k) or PH2 (even k). Switch Sk moves charge from n(k−1) to nk, with n0 = VIN and n7 = VOUT. Each switch has its own inverter, which puts the gate about 2·VIN beyond the source while the switch conducts and on the source while it blocks.

| Switch | Pass device | Gate inverter (top, bottom, input) | Pass body | Start-up device |
|---|---|---|---|---|
| S1 | nfet_01v8_lvt, isolated p-well | n2, VIN, n1 | VIN | VIN to n1 |
| S2 | nfet_01v8_lvt, isolated p-well | n3, n1, n2 | n1 | n1 to n2 |
| S3 to S6 | pfet_01v8_lvt | nk, n(k−2), n(k−1) | nk | none |
| S7 | pfet_01v8_lvt | VOUT, n5, n6 | VOUT | none |

Every inverter has its PMOS body on its top node and its NMOS body on its bottom node. A start-up device is a diode-connected nfet_01v8_lvt with gate, drain and body on the A side of its pass device (VIN for S1, n1 for S2). It sits in the same p-well as the pass device, and one `dcts_n` serves S1 and S2 alike.

The chosen sizes are those of attempt 3. Only the inverter NMOS and the start-up device of S2 differ from the sizes the leaf cells were started with. Three sizes changed later on the extracted pump, as the last column notes.

| Device | Cell | Model | W/L (µm) | Change |
|---|---|---|---|---|
| Pass device S3 to S7 | `dcts` | pfet_01v8_lvt | 4/1.0 | none (6/1.0 under mismatch, see below) |
| Pass device S1, S2 | `dcts_n` | nfet_01v8_lvt | 4/1.0 | none |
| Start-up device S1 | `dcts_n` | nfet_01v8_lvt | 1/1 | none |
| Start-up device S2 | `dcts_n` | nfet_01v8_lvt | 1/1 | added |
| Inverter PMOS | `clkinv`, `clkinv_wide` | pfet_01v8_lvt | 1/2 | none (3/2 after extraction, see below) |
| Inverter NMOS of S2 to S7 | `clkinv` | nfet_01v8_lvt | 4/1 | was 1/2 |
| Inverter NMOS of S1 | `clkinv_wide` | nfet_01v8_lvt | 4/1 | was 1/2 (8/1 under mismatch, see below) |

The flying capacitors are ideal in this study, and the netlist has no wiring or well parasitics. Mismatch was not run.

## Testbenches

The decks are under `benches/study/` and share the pump netlist `dickson6.spice`. The clocks are complementary pulses from 0 V to VIN with 50 ns edges at 100 kHz. VIN ramps from 0 V in 1 µs and PH2 starts half a period late. Every source is then at 0 V at the operating point, and every node starts at 0 V with no initial condition. No run in this note was started from an initial condition.

| Deck | Conditions | Figures |
|---|---|---|
| `pump_load.spice` | VIN 0.45 V, 20 pF on VOUT, 100 nA sink switched on once VOUT passes 1.2 V, 800 cycles | `vout` (average over the last 10 cycles), `vout_slope` (V per cycle) |
| `pump_start.spice` | ss, −10 °C, VIN 0.40 V, no load, 100 pF on VOUT, stops at 1.2 V or after 500 cycles | `crossed`, `cycles_cross`, `t_cross` (ms), `vout_end` (highest VOUT reached) |
| `pass_leak.spice` | each device alone with Vgs = 0 and \|Vds\| = 0.9 V, body on its source | `ioff_pass_p`, `ioff_pass_n`, `ioff_start`, `ioff_inv_p`, `ioff_inv_n` (nA) |
| `pump_reverse.spice` | as `pump_load.spice` | `q_forward`, `q_reverse` (pC per cycle through the S4 pass device, last two cycles) |

The sink is held on by a switch with hysteresis down to 0.2 V, so it stays on once enabled. Some corners settle into a pattern that repeats every two cycles (with the attempt 2 sizes at fs −10 °C, successive cycle averages differed by 37 mV in a 0.2 µs run). For that reason `vout_slope` compares the first and last pairs of cycles in the window.

Every transient uses a fixed 0.5 µs maximum step and one ngspice thread. Attempt 3 was also run at 0.2 µs at all 15 points. Fourteen points agree within 5 mV. The exception is sf −10 °C, which reads 2.170 V at 0.5 µs, 2.140 V at 0.2 µs and 2.163 V at 0.1 µs, because the level it settles at depends on the path of the start-up transient (see below).

## Results

### Loaded output

VOUT (V) at VIN 0.45 V with the 100 nA load. The limit is 1.95 V.

| Point | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| tt −10 °C | 2.199 | 2.117 | 2.233 |
| tt 27 °C | 2.223 | 2.100 | 2.272 |
| tt 85 °C | 2.229 | 2.134 | 2.253 |
| ss −10 °C | 2.194 | 2.194 | 2.259 |
| ss 27 °C | 2.197 | 2.134 | 2.270 |
| ss 85 °C | 2.239 | 2.144 | 2.289 |
| ff −10 °C | 2.218 | 2.081 | 2.245 |
| ff 27 °C | 2.219 | 2.119 | 2.242 |
| ff 85 °C | 2.193 | 2.072 | 2.210 |
| sf −10 °C | **0.918** | 2.035 | 2.170 |
| sf 27 °C | 2.146 | 2.157 | 2.259 |
| sf 85 °C | 2.230 | 2.174 | 2.275 |
| fs −10 °C | 2.249 | 2.060 | 2.266 |
| fs 27 °C | 2.230 | 2.081 | 2.243 |
| fs 85 °C | 2.165 | 1.989 | 2.175 |
| Worst | 0.918, fail | 1.989, pass | 2.170, pass |

The attempts differ as follows:
- Attempt 1 has the starting sizes and no start-up device on S2.
- Attempt 2 widens the PMOS pass devices to 8/1.0 and adds the S2 start-up device.
- Attempt 3 returns the PMOS pass devices to 4/1.0, keeps the S2 start-up device and changes the inverter NMOS from 1/2 to 4/1.

Every `vout_slope` of the three attempts is within ±1.7·10⁻⁴ V per cycle. At sf 85 °C in attempt 3 that figure is jitter of a few millivolts, not a drift. In a copy of that run with VOUT written out, two-cycle averages taken every 20 cycles from cycle 500 to 800 stay between 2.275 and 2.278 V.

### Start-up

At ss −10 °C and VIN 0.40 V, attempt 3 crosses 1.2 V after 185.7 cycles (1.857 ms), against the limit of 500 cycles. Without the S2 start-up device the same sizes never cross, and stop at 1.139 V after 500 cycles. The S2 start-up device costs no row-1 margin. Attempt 3 without it gives 2.171, 2.175 and 2.210 V at sf −10 °C, fs 85 °C and ff 85 °C, against 2.170, 2.175 and 2.210 V with it. We keep it, and one `dcts_n` serves S1 and S2.

| Sizes | S2 start-up device | crossed | Cycles to 1.2 V |
|---|---|---|---|
| attempt 1 | no | 1 | 181.7 |
| attempt 1 | yes | 1 | 173.5 |
| attempt 2 | no | 1 | 308.5 |
| attempt 2 | yes | 1 | 151.8 |
| attempt 3 | no | 0 | none (1.139 V at 500 cycles) |
| attempt 3 | yes | 1 | 185.7 |

### Off-state leakage

Leakage (nA) of the chosen devices with Vgs = 0 and \|Vds\| = 0.9 V (2·VIN at VIN 0.45 V).

| Device | W/L (µm) | fs 85 °C | ff 85 °C |
|---|---|---|---|
| Pass device S3 to S7, pfet_01v8_lvt | 4/1.0 | 18.3 | 5.67 |
| Pass device S1, S2, nfet_01v8_lvt | 4/1.0 | 0.019 | 0.073 |
| Start-up device, nfet_01v8_lvt | 1/1 | 0.0048 | 0.019 |
| Inverter PMOS, pfet_01v8_lvt | 1/2 | 2.90 | 0.86 |
| Inverter NMOS, nfet_01v8_lvt | 4/1 | 0.019 | 0.073 |

The PMOS pass device of attempt 2 (8/1.0) leaks 24.0 nA at fs 85 °C and 6.96 nA at ff 85 °C. The plan allows 14 nA per switch at fs 85 °C for 4/1.0, and the kit gives 18.3 nA, which makes the leakage droop (N+1)·Ioff/(2·f·C) 0.064 V instead of 0.05 V.

## What limits the output

### Reverse conduction at the clock edges

With complementary clocks, nk rises and n(k−1) falls during each 50 ns edge at the end of a transfer. The pass gate stays on n(k−2), which rises with nk, until the inverter input n(k−1) has fallen about a threshold below it. For that part of the edge the switch conducts backwards with about 0.5 V of gate drive. The charge that S4 carries per cycle shows it.

| Point | Attempt 1 forward / reverse (pC) | Attempt 2 | Attempt 3 |
|---|---|---|---|
| tt 27 °C | 1.142 / 0.120 | 1.225 / 0.188 | 1.165 / 0.140 |
| sf −10 °C | 0.934 / 0.000 | 1.018 / 0.001 | 1.017 / 0.003 |
| fs 85 °C | 1.401 / 0.342 | 1.595 / 0.523 | 1.416 / 0.356 |
| ff 85 °C | 1.276 / 0.238 | 1.420 / 0.366 | 1.323 / 0.282 |

Off-state leakage accounts for about 0.1 pC per cycle of the reverse charge at fs 85 °C, and the rest flows during the edges. The reverse charge grows with the pass width, which is why a wider PMOS pass device trades the hot corners against sf −10 °C. The sweeps below were run from the attempt 1 sizes with one change each.

| Change from attempt 1 | sf −10 °C | fs 85 °C | ff 85 °C |
|---|---|---|---|
| none | 0.918 | 2.165 | 2.193 |
| PMOS pass 6/1.0 | 1.898 | 2.072 | 2.131 |
| PMOS pass 8/1.0 | 2.036 | 1.989 | 2.072 |
| PMOS pass 12/1.0 | 2.129 | 1.838 | 1.934 |
| PMOS pass 8/2.0 | 0.439 | 2.105 | 2.153 |
| PMOS pass 8/1.0, inverter PMOS 2/2 | 1.922 | 2.021 | 2.097 |
| PMOS pass 8/1.0, inverter NMOS 1/4 | 1.972 | 1.944 | 2.005 |
| inverter NMOS 1/1 | 1.221 | 2.186 | 2.219 |
| inverter NMOS 2/1 | 2.060 | 2.188 | 2.218 |
| inverter NMOS 4/2 | 1.719 | 2.119 | 2.155 |
| inverter NMOS 4/1, S2 start-up device (attempt 3) | 2.170 | 2.175 | 2.210 |

### S1 in its off phase

The inverter of S1 has VIN as its bottom node, so its NMOS turns S1 off with a gate drive of only n1 − VIN, which is at most VIN. When n1 rises, S1 stays on until that NMOS has pulled the gate down, and charge flows from n1 back to VIN. We wrote out the node voltages of the unloaded tt 27 °C runs from copies of their run folders. With the attempt 2 sizes (inverter NMOS 1/2) the S1 gate still sits 0.3 V above VIN 4.9 µs into the off phase, and n1 swings only 0.23 V instead of 0.45 V. With the attempt 3 sizes (inverter NMOS 4/1) the gate is within 0.08 V of VIN after 1 µs and n1 swings 0.29 V. The thesis describes a similar effect in section 5.5.2, where the inverter leaves the gate between the node voltages and the switch conducts backwards. It follows from the topology, and a larger inverter NMOS reduces it but cannot remove it.

### Start-up under load at sf −10 °C

At sf −10 °C the PMOS pass devices need about 0.7 V of gate drive to complete a transfer within half a period, and they get it only once the nodes have separated. The sink is enabled at 1.2 V, which happens before that, and with the starting sizes the pump then stays at 0.918 V and does not recover within 800 cycles. Once the sink is on, the pump appears to settle in a low or a high state depending on how far the nodes had separated. This would explain why sf −10 °C moves by 30 mV with the time step, and why small changes give large jumps in the sweeps (inverter NMOS 1/1 gives 1.221 V, 2/1 gives 2.060 V). Attempt 3 keeps 220 mV above the limit there, but extraction and mismatch will move this point more than any other, and row 2 with its 40 samples does not cover it because it runs unloaded.

## Budget at tt 27 °C

The plan predicts an unloaded output of VIN + N·VIN/(1+α) = 3.11 V and a droop of N·IL/(f·C) = 0.60 V. With the chosen sizes we measure 2.586 V unloaded and 2.272 V loaded. The pump starts 0.52 V below the plan and droops only 0.31 V. The terms do not hold one by one because the switch losses fall under load (the reverse charge at S4 is 0.394 pC per cycle unloaded and 0.140 pC loaded). The total still lands 0.11 V above the plan's expected worst output of 2.16 V, and the worst of the 15 points (2.170 V at sf −10 °C) is close to that figure.

## After extraction

The attempt 3 sizes were drawn into the leaf cells and tiled into `dickson6`, and the rows were run on the extracted netlist with `signoff sim`. Two things changed after that first run.

- The gate of each switch first reached its inverter through the metal1 track band under the capacitor columns. That put about 4 fF of clock and substrate coupling on every gate node. With it, row 1 fell to 1.860 V at sf −10 °C, and row 2 crossed in only 35 of 40 samples at ss −10 °C. The tiler now places each inverter left of its switch and joins output and gate with a short metal1 path beside the switch, which leaves about 1 fF on each gate. Row 1 rose to 2.077 V at sf −10 °C, but row 2 still crossed in only 34 of 40 samples.
- Start-up at ss −10 °C and VIN 0.40 V is limited by the inverter PMOS, which has to lift each gate while the nodes are barely separated. We ablated a copy of the extracted netlist with nominal devices. Removing every wiring capacitor brought the crossing from 4.6 ms to 2.5 ms. Widening the inverter PMOS to 2/2 brought it to 2.7 ms, and shortening it to 1/1 brought it to 1.9 ms. We widened the inverter PMOS to 3/2 and kept L = 2 µm for leakage. It leaks 8.7 nA at fs 85 °C.

| Inverter PMOS | Row 1 worst (V) | Row 2 (share of 40 crossing) | Slowest crossing (ms) |
|---|---|---|---|
| 1/2 | 2.077 at sf −10 °C | 0.850 | over 5 |
| 2/2 | 2.032 at sf −10 °C | 0.975 | over 5 |
| 3/2 | 2.005 at sf −10 °C | 1.000 | 3.78 |
| 3/2, with an 8/1 NMOS in the S1 inverter and 6/1 pass devices | 2.121 at fs 85 °C | 1.000 | 3.34 |

Commands (from the repository root, with the inverter of each row drawn into `mag/clkinv.mag`): `signoff sim signoff/olitile.toml pump_load` for row 1 and `signoff sim signoff/olitile.toml pump_start --corner ss --at temp=-10 --at vdd=0.40 --samples 40` for row 2. The last row is the kept design of the next section, at commit 799678a, from `signoff sim signoff/olitile.toml pump_load --samples 0 -j 3` and the row-2 command with `-j 3`. The signed-off figures of the final design are in the pump datasheet (`doc/dickson6.md`).

## Row 1 under mismatch

The specification holds row 1 under mismatch at its two weakest points: 40 samples at sf −10 °C (`pump_vout_mc_cold`) and 20 samples at fs 85 °C (`pump_vout_mc_hot`), every sample at least 1.8 V. The pump of the previous section met the hot row, but 8 of 40 cold samples read below 1.8 V and the least read 0.938 V (sample 30). We widened the NMOS of the S1 inverter first and then the PMOS pass devices, and kept both.

### Mechanism

We read the threshold shift of every device in every cold sample and set it against the output. The probes below are copies of signoff's run folders under `build/`, with one netlist line edited and rerun as `HOME=<run>/spice ngspice -b run.sp`, so that signoff's own `.spiceinit` applies. A width edit keeps each device's draw, because the kit scales one normal draw per device by 1/sqrt(W·L). Sample numbers do not carry across layouts, because the extracted device order decides which draw each device gets.

- The output follows the threshold of the S1 inverter NMOS most closely (correlation −0.66 over the 40 samples, +3.4 mV on average in the 8 low samples). The pass devices of S3, S5 and S4 come next (−0.59, −0.42 and −0.38 against their \|Vth\|, +7.0, +3.9 and +3.1 mV in the low samples).
- In sample 30 the S1 gate is still 0.16 V above VIN at the end of the off phase, and 1.52 pC a cycle flows through S1 back into VIN while n1 is above VIN. With an 8/1 inverter NMOS in the same sample the gate reaches VIN, the backward charge falls to 0.62 pC and the output rises from 0.938 V to 1.927 V.
- An 8/1 inverter NMOS on S1 alone brought the 8 low samples and two marginal ones to 1.927 to 2.046 V. A 12/1 NMOS gained nothing more (1.927 to 1.995 V on six of them).
- An 8/1 NMOS in every inverter made the low samples worse (1.307 to 1.610 V on six of them, 1.981 V without mismatch), so the inverters of S2 to S7 keep 4/1.

The S1 inverter therefore became its own leaf, `clkinv_wide`, drawn from `clkinv` with the NMOS stretched to 8/1, and the tiler uses it for S1 only.

Attempt 1 met the row, but a second draw of 40 samples (`--seed 2`) left only 49 mV (least 1.849 V, sample 20029). In that draw the \|Vth\| of the S3 and S4 pass devices correlated most with the output (−0.70 and −0.55), and sample 20029 had them 8.0 and 6.9 mV above the mean. Netlist edits of 6/1 pass devices on attempt 1 raised the three lowest samples of each draw to 2.112 to 2.142 V and lowered fs 85 °C without mismatch from 2.186 to 2.121 V. Attempt 2 draws that change into `dcts`.

### Attempts

| Design | Change | Least (V) | Mean (V) | Below 1.8 V | 15-point worst (V) | `pump_start` share | Slowest crossing (ms) | `pump_vout_mc_hot` least (V) |
|---|---|---|---|---|---|---|---|---|
| start, commit 0adb2ec | none | 0.938 | 1.887 | 8 of 40 | 2.005 at sf −10 °C | 1.000 | 3.78 | 2.181 |
| attempt 1, commit 6f2c9b6 | S1 inverter NMOS 8/1 (`clkinv_wide`) | 1.919 | 2.069 | 0 of 40 | 2.088 at sf −10 °C | 1.000 | 2.88 | 2.180 |
| attempt 2, commit 799678a | attempt 1 and pass devices of S3 to S7 at 6/1 (`dcts`) | 2.124 | 2.170 | 0 of 40 | 2.121 at fs 85 °C | 1.000 | 3.34 | 2.113 |

The second draw at sf −10 °C gave a least of 1.849 V and a mean of 2.079 V for attempt 1, and a least of 2.111 V and a mean of 2.174 V for attempt 2. In neither draw of attempt 2 does the lowest sample stand more than 12 mV below the next, and its cold samples spread from 2.111 to 2.211 V.

| Figures | Command |
|---|---|
| least, mean and count below 1.8 V | `signoff sim signoff/olitile.toml pump_load --corner sf --at temp=-10 --samples 40 -j 3` |
| second draw | the same with `--seed 2` |
| 15-point worst | `signoff sim signoff/olitile.toml pump_load --samples 0 -j 3` |
| `pump_start` share and slowest crossing | `signoff sim signoff/olitile.toml pump_start --corner ss --at temp=-10 --at vdd=0.40 --samples 40 -j 3` |
| `pump_vout_mc_hot` least | `signoff sim signoff/olitile.toml pump_load --corner fs --at temp=85 --samples 20 -j 3` |

Note that `--corner` moves both mismatch rows to the named corner, so each command is read only for its own row.

We keep attempt 2. Both mismatch rows and the 15 points now hold at least 313 mV above 1.8 V (311 mV in the second draw), and the weakest point without mismatch moved from sf −10 °C to fs 85 °C. The cost is 65 mV at fs 85 °C and 0.46 ms on the slowest start against attempt 1. In the 40 samples of row 2 attempt 2 still starts faster than the design it replaced, but over 500 samples its slowest start needs 453 of the 500 cycles, against 437 for the pump of commit 0052741 (`signoff sim signoff/olitile.toml pump_start --corner ss --at temp=-10 --at vdd=0.40 --samples 500 -j 3`). The lowest crossing reads 1.923 V (ff 85 °C, VIN 0.40 V, in the note Corner crossings, section dickson6). A 6/1 pass device leaks 20.4 nA at fs 85 °C with \|Vds\| = 0.9 V (`pump_leak` in `tests/sizing_sim.test`). DRC of every cell, LVS of every cell but the listed tap cell, `pump_area` (42,040 µm², unchanged) and the three fault entries pass in `signoff run signoff/olitile.toml -j 3` at commit 799678a.

### Settling of the row reading

`pump_load` switches its 100 nA sink on at 1.2 V and reads the average over the last 10 of its 800 cycles. To show that the reading is settled at the weakest point, the 40 samples of `pump_vout_mc_cold` were run again with the deck lengthened to 1600 cycles (16 ms, the window moved to the last 10 cycles). Over the 40 samples the reading moved by at most 5.1 mV (sample 13, 2.181 to 2.186 V). The least sample moved from 2.124 to 2.122 V. The 800-cycle figures are those of `.ci/run` on a fresh clone of commit df6e19e. The 1600-cycle run is `signoff sim signoff/olitile.toml pump_load --corner sf --at temp=-10 --at vdd=0.45 --samples 40 -j 4` on a copy of that commit whose `tran` line reads 16 ms, and that copy is not kept.

## Running the study

`benches/study/run.tcl` copies a deck and the pump netlist into `build/study/<tag>/<bench>_<corner>_<temp>/`, substitutes `$PDK_ROOT`, the corner, the temperature, VIN and the sizes, and runs up to three ngspice processes at once with one thread each. It writes `results.md` into `build/study/<tag>/` and prints it. The exit status is 0 when every criterion passes, 1 when one fails and 2 when a run crashed or gave no usable figures. The parsing and judgement are procs in `benches/study/study.tcl`.

| Proc | Returns |
|---|---|
| `study::figures TEXT` | dict of `name = number` lines, error on a line that does not parse, a repeated name, NaN or infinity |
| `study::require FIGURES NAMES` | FIGURES, error when a name is missing |
| `study::judge POINTS LIMIT` | dict `worst`, `value`, `pass`, where a point whose value is not a number always fails |
| `study::substitute TEXT MAP` | TEXT with every `@KEY@` replaced, error on a key MAP does not cover |
| `study::grid VALUES CORNERS TEMPERATURES` | markdown table of corner against temperature |

Every command below was run from the repository root with `PDK_ROOT=/opt/pdk`.

| Figures | Command |
|---|---|
| attempt 1, 15 points, start-up, leakage | `tclsh benches/study/run.tcl attempt1` |
| attempt 2, 15 points, start-up, leakage | `tclsh benches/study/run.tcl attempt2` |
| attempt 3, 15 points, start-up, leakage | `tclsh benches/study/run.tcl attempt3` |
| S4 charge of attempt N | `tclsh benches/study/run.tcl attemptN -bench reverse -tag attemptN_reverse` |
| S4 charge of attempt 3, unloaded | `tclsh benches/study/run.tcl attempt3 -bench reverse -points tt/27 -iload 0 -tag attempt3_reverse_unloaded` |
| unloaded output of attempt N | `tclsh benches/study/run.tcl attemptN -bench load -points tt/27 -iload 0 -tag attemptN_unloaded` |
| attempt 3 at 0.2 µs | `tclsh benches/study/run.tcl attempt3 -bench load -tmax 0.2u -tag attempt3_step0.2u` |
| attempt 3 at 0.1 µs, sf −10 °C | `tclsh benches/study/run.tcl attempt3 -bench load -points sf/-10 -tmax 0.1u -tag attempt3_step0.1u` |
| start-up, attempt 1 with S2 start-up device | `tclsh benches/study/run.tcl attempt1 -bench start -set S2_CELL=dcts_n -tag attempt1_s2_start` |
| start-up, attempt 2 or 3 without it | `tclsh benches/study/run.tcl attemptN -bench start -set S2_CELL=dcts_n_pass -tag attemptN_no_s2_start` |
| row 1 of attempt 3 without it | `tclsh benches/study/run.tcl attempt3 -bench load -points sf/-10,fs/85,ff/85 -set S2_CELL=dcts_n_pass -tag attempt3_no_s2_start_load` |
| sweep rows | `tclsh benches/study/run.tcl attempt1 -bench load -points sf/-10,fs/85,ff/85 -set KEY=VALUE,... -tag explore_<name>` with the change of each row, for example `-set W_PASS_P=8,W_INV_P=2` |

The slowest run of the three attempts took 24.5 s. The 0.2 µs check took up to 27.6 s per run and the slowest sweep run 27.9 s. The 0.1 µs check at sf −10 °C took 33.4 s and broke the 30 s cap, and that step must not be used in a bench. All other runs stayed under 28 s on a machine shared with other jobs.

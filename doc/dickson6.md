# dickson6 charge pump

`dickson6` boosts the PV cell voltage onto a storage node for cold start. It is a six-stage Dickson pump with dynamic charge-transfer switches (DCTS), after the thesis on the hybrid charge pump for cold start (sections 3.4.5 to 3.4.8 and 5.5.2). Each stage holds a 10 pF flying capacitor of five 2.02 pF MiM units. S1 and S2 are NMOS DCTS in isolated p-wells, each with a diode-connected start-up device, and S3 to S7 are PMOS DCTS with 6/1 pass devices. Every switch gets about 2·VIN of gate drive from its own inverter, and no device spans more than 2·VIN. The inverter of S1 (`clkinv_wide`) has an 8/1 NMOS against 4/1 in the others, because it turns S1 off with only n1 − VIN of drive. The switch study and the changes made after extraction are in `doc/pump_study.md`.

## Ports

| Port | Direction | Layer | Description |
|---|---|---|---|
| VIN | in | metal2, west edge | PV cell voltage |
| PH1 | in | metal3, west edge | clock of the odd stages, 0 to VIN |
| PH2 | in | metal3, west edge | clock of the even stages, 0 to VIN |
| VOUT | out | metal2, east edge | pumped output, to the storage capacitor |
| VSS | supply | metal1 substrate ring | substrate and ground |

The block measures 42,040 µm² (signoff's bounding box) and has no dummy ring.

## Operating conditions

| Quantity | Value |
|---|---|
| VIN | 0.40 to 0.70 V |
| Clocks PH1, PH2 | complementary, VIN amplitude, 100 kHz, 50 ns edges |
| Load on VOUT | up to 100 nA from VIN 0.45 V (row 1) |
| Largest voltage on any 1.8 V device | 1.95 V |

At VIN 0.40 V only the unloaded start is specified (row 2), and with 100 nA on VOUT the pump does not start at sf −10 °C, so a load belongs behind the leveldet switch.

Without a load the output rises above 1.95 V (2.56 V at VIN 0.45 V, tt 27 °C, and more at higher VIN), so the storage node must be clamped by the detector's over-voltage shunt, which is not built yet. Inside the pump no transistor spans more than 1.129 V at VIN 0.70 V with VOUT held at 1.8 V.

## Specification

The table is signoff's `spec/table.md` from `signoff run signoff/olitile.toml -j 3` at commit 799678a, on the extracted layout at the five process corners. The detector and front-end rows of the same table are left out. The efficiency row is from `signoff sim signoff/olitile.toml pump_eff --samples 0 -j 2` on the same layout, after `pump_eff` was changed to count the clock charge as a driver supplied from VIN draws it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output with a 100 nA load, VIN 0.45 V, 100 kHz clocks at VIN amplitude, 6 stages of 10 pF | at least 1.8 | 2.1207 | V | fs temp=85 vdd=0.45 | 2.1207 | 2.2704 | met |
| share of mismatch samples whose unloaded output, started from 0 V, crosses 1.2 V (38 of 40) | at least 0.95 | 1 |  | ss temp=-10 vdd=0.4, mean of 40 samples | 1 | 1 | met |
| row 1 under mismatch at its weakest point: output with a 100 nA load, VIN 0.45 V, every one of 40 samples | at least 1.8 | 2.1242 | V | sf temp=-10 vdd=0.45 sample 21 | 2.1242 | 2.2041 | met |
| row 1 under mismatch at fs 85 C: output with a 100 nA load, VIN 0.45 V, every one of 20 samples | at least 1.8 | 2.1127 | V | fs temp=85 vdd=0.45 sample 4 | 2.1127 | 2.1271 | met |
| pump area without the storage capacitor, 0.05 mm2 | at most 50000 | 42040 | um2 | the bounding box of dickson6 | 42040 | 42040 | met |
| time to charge 100 pF from 0 V to 1.2 V, VIN 0.45 V | no limit | 0.87513 | ms | tt temp=-10 vdd=0.45 | 0.47513 | 1.3652 | measured (stretch) |
| input-to-output efficiency at VIN 0.6 V, clock power included | no limit | 41.26 | % | tt temp=-10 vdd=0.6 | 37.446 | 41.26 | measured (stretch) |
| largest voltage across any pump device, VIN 0.70 V, VOUT held at 1.8 V; 1.95 V is the device limit | no limit | 1.1294 | V | tt temp=-10 vdd=0.7 | 1.0945 | 1.1294 | measured (stretch) |

## Margins

- Row 1 holds 321 mV above 1.8 V at its worst point, fs 85 °C. The other 14 points lie between 2.171 V (ff 85 °C) and 2.270 V (ss 27 °C).
- Row 1 under mismatch holds 324 mV at sf −10 °C (least of 40 samples 2.124 V, mean 2.170 V) and 313 mV at fs 85 °C (least of 20 samples 2.113 V). A second draw of 40 samples at sf −10 °C gave at least 2.111 V (`signoff sim signoff/olitile.toml pump_load --corner sf --at temp=-10 --samples 40 --seed 2 -j 3`).
- Row 2 crosses 1.2 V in all 40 samples. The slowest sample needed 334 of the 500 cycles (`signoff sim signoff/olitile.toml pump_start --corner ss --at temp=-10 --at vdd=0.40 --samples 40 -j 3`).
- Over 500 fixed-seed mismatch samples at the same point, every sample crossed 1.2 V, between 164 and 453 cycles (`signoff sim signoff/olitile.toml pump_start --corner ss --at temp=-10 --at vdd=0.40 --samples 500 -j 3`, the command of `make mc-long-pump` with three cores, seeds 1 to 500, at commit 799678a). The slowest sample keeps 47 cycles to the bench's limit of 500, against 63 cycles on the pump of commit 0052741.
- The area is 7,960 µm² under the 50,000 µm² limit.
- The longest charge of 100 pF to 1.2 V is 1.37 ms, at sf −10 °C.

## Notes

- `pump_eff` takes every coulomb that PH1 or PH2 delivers from VIN at the full VIN, and credits nothing for charge that flows back into a clock source, because a CMOS driver supplied from VIN would dump it to VSS. On that count the efficiency lies 1.6 to 5.4 points below the switched-capacitor bound VOUT/((N+1)·VIN) = 42.9 % that the bench prints beside it, closest at tt −10 °C and farthest at fs 85 °C. No pump can beat the bound, so a figure above it is a bench fault, and `tests/efficiency.test` fails any of the 15 runs that reads above it. The earlier bench integrated the signed power of the clock sources and read 43.2 to 46.8 %.
- At tt 27 °C one clock cycle takes 3.924 pC from VIN, 12.358 pC from PH1 and 12.322 pC from PH2, and puts 3.919 pC into VOUT, so the efficiency is 1.8 V · 3.919 pC / (0.6 V · 28.604 pC) = 41.10 %. Each phase lifts three flying capacitors and delivers about 5 % more than their three output charges. The extracted 0.24 to 0.25 pF from each clock net to VSS accounts for about 0.15 pC of that excess.
- The sizing equations of `tcl/sizing.tcl` do not hold term by term. At tt 27 °C the extracted pump gives 2.56 V unloaded against 3.11 V predicted, and 0.36 V of droop between 50 and 150 nA against 0.59 V. From tt 27 °C to fs 85 °C the unloaded output falls 99 mV against 71 mV from the leakage term. The switches conduct backwards during the clock edges, and that loss falls as the load pulls the nodes down. The area equation agrees within 1.3 % (`tests/sizing_sim.test`).
- Row 1 is weakest at fs 85 °C, where the pass devices leak most, and sf −10 °C, where the PMOS switches have the least drive, reads 51 mV higher. At the plan's crossings of process, temperature and MiM capacitance the output stays at or above 1.923 V (Corner crossings, section dickson6).

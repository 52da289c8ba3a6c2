# Corner crossings

The specification judges the five process corners with typical resistors and capacitors. The plan also asks for one run of each block's benches at the crossings of process with the MiM capacitance and the temperature extremes. They are run outside CI with `signoff sim` on the extracted layout, from the corners of `signoff/crossings.toml`. Low and high capacitance come with low and high resistance, as the kit pairs them.

## dickson6

Row 1 is `pump_load` (100 nA, 20 pF, 800 cycles) and the start-up is `pump_start` (unloaded, 100 pF, stops at 1.2 V or after 500 cycles). Every corner runs at VIN 0.45 V except ff 85 °C, which runs at VIN 0.40 V.

| Crossing | Process | Temperature | MiM | VIN (V) | Row 1 VOUT (V) | Start-up to 1.2 V (ms) |
|---|---|---|---|---|---|---|
| reference | tt | 27 °C | typical | 0.45 | 2.279 | 0.755 |
| ss cold, low MiM | ss | −10 °C | low | 0.45 | 2.129 | 1.245 |
| ff hot, low VIN | ff | 85 °C | typical | 0.40 | 1.966 | 0.595 |
| fs hot, high MiM | fs | 85 °C | high | 0.45 | 2.260 | 0.435 |
| fs hot, low MiM | fs | 85 °C | low | 0.45 | 2.103 | 0.525 |
| sf hot, high MiM | sf | 85 °C | high | 0.45 | 2.346 | 0.635 |
| sf hot, low MiM | sf | 85 °C | low | 0.45 | 2.210 | 0.735 |

Every crossing holds row 1 (at least 1.8 V) and starts within 125 of the 500 cycles. The lowest output is ff 85 °C at VIN 0.40 V, 166 mV above the limit, where the hot leakage meets the smallest boost. Low MiM capacitance costs about 150 mV against high at fs and sf 85 °C, through the droop N·IL/(f·C).

Commands: `signoff sim signoff/crossings.toml pump_load` and `signoff sim signoff/crossings.toml pump_start`, on the pump of commit 0052741.

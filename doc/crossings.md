# Corner crossings

The specification judges the five process corners with typical resistors and capacitors. The plan also asks for one run of each block's benches at the crossings of process with the MiM capacitance and the temperature extremes. They are run outside CI with `signoff sim` on the extracted layout, from the corners of `signoff/crossings.toml`. Low and high capacitance come with low and high resistance, as the kit pairs them.

## dickson6

Row 1 is `pump_load` (100 nA, 20 pF, 800 cycles) and the start-up is `pump_start` (unloaded, 100 pF, stops at 1.2 V or after 500 cycles). Every corner runs at VIN 0.45 V except ff 85 °C, which runs at VIN 0.40 V.

| Crossing | Process | Temperature | MiM | VIN (V) | Row 1 VOUT (V) | Start-up to 1.2 V (ms) |
|---|---|---|---|---|---|---|
| reference | tt | 27 °C | typical | 0.45 | 2.257 | 0.745 |
| ss cold, low MiM | ss | −10 °C | low | 0.45 | 2.160 | 1.165 |
| ff hot, low VIN | ff | 85 °C | typical | 0.40 | 1.923 | 0.585 |
| fs hot, high MiM | fs | 85 °C | high | 0.45 | 2.193 | 0.435 |
| fs hot, low MiM | fs | 85 °C | low | 0.45 | 2.035 | 0.525 |
| sf hot, high MiM | sf | 85 °C | high | 0.45 | 2.325 | 0.615 |
| sf hot, low MiM | sf | 85 °C | low | 0.45 | 2.192 | 0.705 |

Every crossing holds row 1 (at least 1.8 V) and starts within 117 of the 500 cycles. The lowest output is ff 85 °C at VIN 0.40 V, 123 mV above the limit, where the hot leakage meets the smallest boost. Low MiM capacitance costs 130 to 160 mV against high at fs and sf 85 °C, through the droop N·IL/(f·C).

Commands: `signoff sim signoff/crossings.toml pump_load -j 3` and `signoff sim signoff/crossings.toml pump_start -j 3`, on the pump of commit 799678a (8/1 NMOS in the S1 inverter, 6/1 pass devices). On the pump of commit 0052741 the lowest output was 1.966 V, at the same crossing.

## leveldet

The detector's benches sweep their own supply, so the VIN of a crossing does not reach them and ff 85 °C is run once. `det_sweep` steps VDD 0 → 1.95 → 0 V with a 100 nA-class load, `det_iq` reads the supply current at 1.2 V from both sides and at 1.8 V with OUT high, `det_step` steps VDD from 0.80 V to 1.40 V and back, and `det_fall` lowers VDD through the falling trip at 10 V/s, at 1 V/s and in a 1 µs step. The crossings are the corners of `signoff/crossings_leveldet.toml`, whose rows carry the limits of the specification.

| Crossing | Process | Temperature | MiM | trip_rise (V) | hyst (mV) | i_load_off (nA) | vdrop_on (mV) | iq (nA) | iq_high (nA) | response (ms) | det_fall toggles |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reference | tt | 27 °C | typical | 1.174 | 120 | 0.00038 | 0.029 | 7.25 | 9.43 | 0.242 | 0 |
| ss cold, low MiM | ss | −10 °C | low | 1.115 | 125 | 0.00034 | 0.035 | 5.52 | 6.23 | 0.550 | 0 |
| ff hot | ff | 85 °C | typical | 1.254 | 135 | 0.040 | 0.024 | 13.79 | 16.64 | 0.168 | 0 |
| fs hot, high MiM | fs | 85 °C | high | 1.185 | 132 | 0.070 | 0.024 | 11.09 | 16.04 | 0.258 | 0 |
| fs hot, low MiM | fs | 85 °C | low | 1.174 | 131 | 0.069 | 0.024 | 11.19 | 16.04 | 0.250 | 0 |
| sf hot, high MiM | sf | 85 °C | high | 1.253 | 133 | 0.016 | 0.031 | 13.46 | 15.08 | 0.189 | 0 |
| sf hot, low MiM | sf | 85 °C | low | 1.242 | 131 | 0.016 | 0.031 | 13.82 | 15.09 | 0.184 | 0 |

Every crossing holds the trip window (1.05 to 1.35 V), the hysteresis (at least 50 mV), the load rows, `det_iq_high` (at most 20 nA), `det_response` (at most 1 ms) and `det_fall_toggles` (none). The lowest trip is 1.115 V at ss −10 °C with low MiM capacitance, 65 mV above the lower limit, and the largest current at 1.8 V is 16.6 nA at ff 85 °C. The high and low MiM crossings differ by at most 12 mV in trip and 2 mV in hysteresis at the same process and temperature.

Commands: `signoff sim signoff/crossings_leveldet.toml det_sweep -j 7`, and likewise `det_iq`, `det_step` and `det_fall`, on the layout of the fourth study's kept design (detector study, section Fourth study).

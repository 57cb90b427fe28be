# Records too long for CI

These runs are `make long` targets. Their figures are from the schematic and are recorded here
when they are run again.

## Start-up from a 100 us supply ramp

The supply ramps from 0 to vdd in 100 us through the package model, with pd low. The figure is the
last exit of M1's current from a 2% band around its live operating current, counted from the start
of the ramp (`signoff sim benches/long/long.toml slow_ramp --corner CORNER --samples 0`).

| Corner | M1 current | Last band exit |
|---|---|---|
| tt | 7.00 mA | 97.4 us |
| ss_cold | 4.09 mA | 98.1 us |
| ss_hot | 6.64 mA | 98.2 us |
| ff_cold | 7.03 mA | 97.4 us |

The bias is inside its band before the ramp ends at every corner, because the constant-gm
reference holds its current once vdd has passed about 1.05 V.

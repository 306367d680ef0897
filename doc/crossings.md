# Crossings of the specification's ranges

The four corners of the specification leave out some crossings of supply, temperature, transistor and passive corners. Each block's shortest bench was run once at four such crossings, outside CI, on the design as it stands with every slice extracted:

```
make crossings JOBS=3
```

which runs `signoff sim benches/checks.toml chk_ladder chk_clock cmp_delay adc_transitions --corner ss_cold_1v98,ff_hot_1v62,ss_hot_rc_low,ff_cold_rc_high`, without mismatch. Slow and cold at 1.62 V is the ss_cold corner itself, so the slow and cold crossing is taken at 1.98 V.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | −40 C | high |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low |
| ss_hot_rc_low | ss | 1.62 V | 85 C | low |
| ff_cold_rc_high | ff | 1.98 V | −40 C | high |

## Results

| Figure | Bench | ss_cold_1v98 | ff_hot_1v62 | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| Ladder switch on-resistance (switch_ohm) | chk_ladder | 5.8 Ω | 9.3 Ω | 11.7 Ω | 4.8 Ω |
| Ladder current (ladder_ua) | chk_ladder | 309 µA | 388 µA | 389 µA | 308 µA |
| Worst tap within 10 mV after pd release (settle_ns) | chk_ladder | 25.1 ns | 15.1 ns | 15.3 ns | 25.1 ns |
| Pin clock to clk leaf (leaf_delay_ns) | chk_clock | 0.30 ns | 0.38 ns | 0.47 ns | 0.26 ns |
| clk rising to clkb falling (clkb_skew_ps) | chk_clock | 6.1 ps | 19.5 ps | 4.8 ps | 22.1 ps |
| clk rise, 10 to 90% (trise) | chk_clock | 83 ps | 99 ps | 116 ps | 74 ps |
| Clock block current in power-down (leakage_na) | chk_clock | 5.7 nA | 13.1 nA | 4.2 nA | 5.7 nA |
| Decision delay, 5 mV at the 0.75 V tap (delay_ns) | cmp_delay | 3.04 ns | 2.65 ns | 3.81 ns | 2.10 ns |
| Transition error at tap 1 | adc_transitions | −0.5 mV | +0.3 mV | +0.3 mV | −0.5 mV |
| Transition error at tap 2 | adc_transitions | +0.3 mV | −0.7 mV | −0.6 mV | +0.2 mV |
| Transition error at tap 8 | adc_transitions | −18.6 mV | −15.5 mV | −22.0 mV | −4.4 mV |
| Transition error at tap 14 | adc_transitions | −12.3 mV | −19.3 mV | −13.4 mV | −20.3 mV |
| Transition error at tap 15 | adc_transitions | −9.5 mV | below its window (level 1.422 V against 1.443 V) | −8.3 mV | below its window (level 1.426 V against 1.445 V) |

At ff_hot_1v62 and ff_cold_rc_high the tap 15 transition lies at the first level of its window, so adc_transitions gives no figure there. The transition errors at taps 1, 2, 8 and 14 of those two crossings are read from the levels and tap voltages that the same runs print, less half a 2 mV step, as the bench takes them.

## What the crossings show

- The ladder and the clock block work at every crossing. The ladder settles in at most 25.1 ns and the clock block leaks at most 13 nA in power-down. clk to clkb skew reaches 22 ps at ff_cold_rc_high against 14 ps at ff_hot.
- The slice's decision delay misses 2.5 ns at ss_cold_1v98 and ss_hot_rc_low as it does at the slow corners, and at ff_hot_1v62 (2.65 ns), where the specification sets no limit. This is the open decision_delay row.
- The transitions of the whole core miss the 10 mV of the transitions row at every crossing, by up to 22 mV at tap 8, and tap 15 leaves its window at the two fast crossings. This is the open transitions row, and the crossing is listed in signoff/pending.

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
| Decision delay, 5 mV at the 0.75 V tap (delay_ns) | cmp_delay | 2.91 ns | 2.62 ns | 3.70 ns | 2.05 ns |
| Transition error at tap 1 | adc_transitions | −0.5 mV | +0.3 mV | +0.3 mV | −0.5 mV |
| Transition error at tap 2 | adc_transitions | +0.3 mV | +1.3 mV | −0.6 mV | +0.2 mV |
| Transition error at tap 8 | adc_transitions | −0.6 mV | −3.5 mV | −4.0 mV | −0.4 mV |
| Transition error at tap 14 | adc_transitions | +9.7 mV | +2.7 mV | +4.6 mV | +13.8 mV |
| Transition error at tap 15 | adc_transitions | +12.5 mV | +5.7 mV | +5.7 mV | +18.5 mV |

The ladder and clock rows come from the first run of `make crossings`, and those blocks have not changed since. The decision delay and transition rows were run again with the compensation at 2/0.5 µm and single-finger resets (commit af88b40) by `signoff sim benches/checks.toml cmp_delay adc_transitions --corner ss_cold_1v98,ff_hot_1v62,ss_hot_rc_low,ff_cold_rc_high`. That adc_transitions still ran with klu, which at tt moved the transition at tap 15 by one 2 mV step, so each of its figures may be off by 2 mV. With the earlier 12 and 8 µm compensation, tap 8 sat 4.4 to 22.0 mV low and tap 15 left its window at the two fast crossings. The latch's NAND pull-ups were lengthened to 0.18 µm after these runs, which added 0.11 to 0.16 ns to the decision at ss_hot and ss_cold and left the transitions of the whole core at tt unchanged (model_match's core search). The crossings were not run again.

## What the crossings show

- The ladder and the clock block work at every crossing. The ladder settles in at most 25.1 ns and the clock block leaks at most 13 nA in power-down. clk to clkb skew reaches 22 ps at ff_cold_rc_high against 14 ps at ff_hot.
- The slice's decision delay misses 2.5 ns at ss_cold_1v98 and ss_hot_rc_low as it does at the slow corners, and at ff_hot_1v62 (2.62 ns), where the specification sets no limit. This is the open decision_delay row.
- The transitions of the whole core stay within 10 mV at ff_hot_1v62 and ss_hot_rc_low, but at 1.98 V and −40 C the top slices switch high, tap 15 by 12.5 mV (ss) and 18.5 mV (ff). The specification's corners hold them within 7.8 mV, so this crossing is listed in signoff/pending.

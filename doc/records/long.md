# Long runs

Written by make long from signoff run signoff/long/devtick_long.toml, on commit 0259daf.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed frequency over a 1 MHz target, transistors with trim logic, every corner | at least 0.96, at most 2.1 | 1.07 |  | slow | 1.07 | 1.3299 | met on the schematic |

Verdict: SIGNOFF PASS devtick_long: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency over every band setting | at most 2.3 | 2.18 | GHz | fast | 1.323 | 2.18 | met on the schematic |
| Highest frequency over every band setting | at least 3.3 | 3.25 | GHz | slow | 3.25 | 5.957 | missed on the schematic |
| Worst adjacent phase spacing error over the mismatch run | at most 3 | 2.6 | ps | tt sample 2 | 1.4 | 2.6 | met on the schematic |
| Worst \|duty cycle - 50%\| after trim | at most 1.5 |  | % |  |  |  | not measured |
| Reported: worst \|duty cycle - 50%\| before trim | no limit |  | % |  |  |  | not measured (stretch) |
| Reference spur at the ring output in lock | at most -32 | -54.8 | dBc | slow | -62 | -54.8 | met on the schematic |
| Power from both supplies at 3.2 GHz | at most 60 | 52.8 | mW | tt | 52.8 | 52.8 | met on the schematic |
| Stretch: random jitter estimate | at most 3.5 | 4.35 | ps | slow | 2.96 | 4.35 | missed on the schematic (stretch) |
| Reported: single-ended swing of op0 at 3.2 GHz | no limit | 272 | mV | tt | 204 | 272 | measured on the schematic (stretch) |
| Spread of the closed-loop bandwidth over the three ratios | at most 5 | 20.7 | % | slow | 1.2 | 20.7 | missed on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| both rails, locked at 3.0 GHz (transistors) | at most 70 | 47.22 | mW | tt | 47.22 | 47.22 | met |
| highest frequency reached by the bands (transistors) | at least 3.2 | 3.566 | GHz | slow | 3.566 | 5.153 | met |
| peak-to-peak phase deviation for 10 mV at 10 MHz on the 2.5 V rail (transistors) | at most 6 | 4.69 | ps | slow | 4.12 | 4.69 | met |
| the same with device mismatch, fixed seeds (transistors) | at most 6 | 6.12 | ps | tt sample 2 | 3.97 | 6.12 | missed |
| estimate over 100 kHz to 62.5 MHz, spread off (model) | at most 20 | 6.88 | ps rms | slow | 4.71 | 6.88 | met |
| triangular down-spread depth at 31.25 kHz (model) | at least 0.45, at most 0.55 | 0.4513 | % | fast | 0.4513 | 0.5016 | met |
| outputs left unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| random jitter estimate, stretch goal (model) | at most 15 | 6.88 | ps rms | slow | 4.71 | 6.88 | met (stretch) |
| single-ended swing of clk_out at 3.2 GHz, the smaller side \| both sides loaded (transistors) | at least 250 | 402 | mV | slow | 402 | 416 | met |
| the same with device mismatch, fixed seeds (transistors) | at least 250 | 399 | mV | tt sample 2 | 399 | 405 | met |

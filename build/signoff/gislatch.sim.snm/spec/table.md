| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read SNM, smaller butterfly lobe, 0.76 V, mismatch, mean minus 3 sigma, every corner | at least 80 | 93.573 | mV | fs_hot vdd=0.76, 3sigma of 40 samples | 93.573 | 143.18 | met on the schematic |

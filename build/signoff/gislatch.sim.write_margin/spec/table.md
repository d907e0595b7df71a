| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write margin writing 0, 0.76 V, mismatch, mean minus 3 sigma, every corner | at least 200 | 265.03 | mV | fs_hot vdd=0.76, 3sigma of 40 samples | 265.03 | 337.64 | met on the schematic |
| Write margin writing 1, 0.76 V, mismatch, mean minus 3 sigma, every corner | at least 200 | 422.36 | mV | fs_hot vdd=0.76, 3sigma of 40 samples | 422.36 | 494.97 | met on the schematic |

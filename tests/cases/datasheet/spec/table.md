| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the slowest band over the control window (oscillator bench; extracted once the ring is drawn) | at most 0.48 | 0.3183 | GHz | fast | 0.114 | 0.3183 | met on the schematic |
| output duty cycle at 800 MHz with no trim, every mismatch sample (oscillator-and-buffer bench) | at least 47, at most 53 | 48.775 | % | slow sample 5 | 48.775 | 50.197 | met on the schematic |
| stretch target for relock (model) | at most 0.75 | 0.53 | us | typical | 0.515 | 0.53 | met on the schematic (stretch) |
| integrated random jitter, 10 kHz to 40 MHz at 800 MHz; an estimate from impulse sensitivity and device noise (budget) | at most 8 |  | ps |  |  |  | not measured |
| change of C1's voltage over 100 us of hold at fast, 105 C, 1.14 V | at most 10 | 1.7799 | mV | fast temp=105 vdd=1.14 | 1.7799 | 1.7799 | met on the schematic |
| free-running div frequency with no input, highest over N = 4, 5, 6; the logic must never count it | no limit | 1026.6 | MHz | typical | 907.32 | 1115.7 | measured on the schematic (stretch) |
| difference of the model's linear bandwidth from the transistor loop's, from the same phase step in lock | at most 10 | 3.1581 | % | fast | 0.19852 | 3.1581 | met on the schematic |
| CPU time of the closed loop on transistors with its fits; the whole loop runs in CI at a corner where it fits in 30 minutes | at most 1800 | 2900.8 | s | fast | 2226.3 | 2900.8 | missed on the schematic (stretch) |

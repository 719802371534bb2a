| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cutoff after trim | at least -7, at most 7 | 4.5 | % | slow temp=70 vdd=0.55 | -3 | 4.5 | met on the schematic |
| cutoff after trim under mismatch | at least -7, at most 7 | 3 | % | typical sample 3 | -1 | 3 | met on the schematic |
| gain at 100 Hz | at least -0.5, at most 0.2 | -0.375 | dB | fast | -0.375 | -0.125 | met on the schematic |
| current from VDD | at most 300 | 280 | nA | typical | 280 | 280 | met on the schematic |
| VCM against its design value | at least -15, at most 15 | 6 | mV | slow | -4 | 6 | met on the schematic |
| least class-A current | at least 20 | 21 | % | fast | 21 | 21 | met on the schematic (stretch) |

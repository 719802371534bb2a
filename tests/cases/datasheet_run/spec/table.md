| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cutoff after trim | at least -7, at most 7 | 4.5 | % | slow temp=70 vdd=0.55 | -3 | 4.5 | met on the schematic |
| cutoff after trim under mismatch at each corner's own supply and temperature | at least -7, at most 7 | -6.5 | % | slow sample 2 | -6.5 | 5.5 | met on the schematic |
| gain at 100 Hz with the picked code | at least -0.5, at most 0.2 | -0.375 | dB | fast | -0.375 | -0.125 | met on the schematic |
| current from VDD | at most 300 | 280 | nA | typical | 280 | 280 | met on the schematic |
| input noise with the picked code | at most 200 | 199 | uVrms | slow | 187.5 | 199 | met on the schematic |
| THD at 1 kHz with the picked code | at most -40 | -41.3 | dB | fast | -53.9 | -41.3 | met on the schematic |
| rejection with the reset code | at least 18 | 22 | dB | fast | 22 | 27 | met on the schematic |
| cutoff before trim | none | 29.5 | % | fast temp=27 vdd=0.5 | -19.5 | 29.5 | measured on the schematic (stretch) |
| VCM against its design value | at least -15, at most 15 | 6 | mV | slow | -4 | 6 | met on the schematic |
| least class-A current | at least 20 | 21 | % | fast | 21 | 21 | met on the schematic (stretch) |
| spread of the trimmed cutoff | at most 1 | 2.5 | % | slow, sigma of 3 samples | 1.5 | 2.5 | missed on the schematic |

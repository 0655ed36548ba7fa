| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band (transistors, VCO bench) | at most 5.6 | 5.197 | GHz | ff_cold | 5.114 | 5.197 | met on the schematic |
| reference spur in lock (transistors, pump bench) | at most -45 | -50.6 | dBc | ss_hot | -55.074 | -50.6 | met on the schematic |
| as spur, over three mismatch samples (transistors, pump bench) | at most -45 | -53.8 | dBc | tt/2 | -55.2 | -53.8 | met on the schematic |
| Idn/Iup against its target (transistors, pump bench) | at most 5 | 4.94 | % | ff_cold | 4.4435 | 4.94 | met on the schematic |
| reset release to lock (model) | at most 25 | 16.07 | us | ff_cold | 16.05 | 16.07 | met on the schematic |
| integrated jitter (model) | at most 1.5 | 1.3 | ps | tt | 1.3 | 1.3 | met on the schematic |
| as jitter (model) | at most 1.2 | 1.3 | ps | tt | 1.3 | 1.3 | not met (stretch) |
| failed checks of the logic bench | at most 0 | 2 | failures | tt | 2 | 2 | open |
| margin of the locked width difference (transistors, pump bench; project row) | at least 0 | -13.1 | ps | ff_cold | -13.1 | 17.8 | open |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain error after trim | at least -0.5, at most 0.5 | 0.4 | % | tt temp=-20 sample 1 | -0.3 | 0.4 | met on the schematic |
| input offset, \|mean\| + 3 sigma | at least -100, at most 100 | 30 | uV | tt, 3sigma of 30 samples | 10 | 30 | met on the schematic |
| magnitude error at 78 kHz | at least -1, at most 1 | -0.03 | dB | tt | -0.03 | -0.03 | met on the schematic |
| magnitude error at 78 kHz | at least -1, at most 1 | -0.05 | dB | ss_cold | -0.05 | -0.02 | met on the schematic |
| model against the transistors | at least -1, at most 1 |  | % |  |  |  | not measured |
| logic_bench | at most 0 |  |  |  |  |  | not measured |
| pole | at least 2 | 1.2 | MHz | ss_cold | 1.2 | 1.9 | missed on the schematic |

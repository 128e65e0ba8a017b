| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 1 kHz | above 40 | 45.3 | dB | ss_hot | 45.3 | 58 | met |
| delay of a rising output | at most 5 | 3.5 | ns | ss_hot | 1.5 | 3.5 | met |
| delay of a falling output | at most 5 | 3.5 | ns | tt | 1.5 | 3.5 | met |
| output swing into the low load | at least 1 | 1.2 | V | tt | 1.2 | 1.6 | met |
| output swing into the high load | at least 1 | 1.2 | V | ss_hot | 1.2 | 1.6 | met |
| input-referred offset \| over fixed-seed mismatch samples | at most 8 | 3.1 | mV | tt, sigma of 4 samples | 3.1 | 3.1 | met |
| current | at least 9, at most 11 | 10.9 | uA | ff_cold | 9.4 | 10.9 | met on the schematic |
| amplifier and bias, as one drawn cell | at most 1000 |  | um2 |  |  |  | not measured |
| enob | at least 9.5 | 9.31 | bit | ss_hot | 9.31 | 9.62 | missed (stretch) |
| integrated input noise from 0.5 Hz to 150 Hz | at most 5 |  | uV |  |  |  | not measured |

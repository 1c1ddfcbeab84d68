| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at an output of 0.9 V | at least 66 | 78.2 | dB | ss_hot | 78.2 | 80.1 | met |
| least margin of the networks | at least 55 | 59 | deg | ff_cold | 59 | 75.8 | met |
| to 0.01% of a full-scale output step | at most 400 | 210 | ns | ss_hot | 180.2 | 210 | met |
| the whole block | at most 30000 | 12000 | um2 | the bounding box of accumulator | 12000 | 12000 | met |
| input offset, mean plus and minus three sigma over 5 fixed seeds | at least -5, at most 5 | 2.5 | mV | tt, 3sigma of 5 samples | -1.1 | 2.5 | met (stretch) |
| supply rejection at 1 MHz | at least 40 | 19 | dB | ss_hot | 19 | 25 | missed (stretch) |

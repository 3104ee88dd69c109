| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest phase margin | at least 55 | 56 | deg | ff | 56 | 60 | met |
| jitter_stretch | at most 10 | 9.44 | ps | ss | 8.06 | 9.44 | missed (stretch) |
| supply power of the locked loop | at most 10 | 2.78 | mW | tt | 2.78 | 2.78 | met |

signoff run signoff/rom.toml in a hand-written test case

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| words read back equal to the programmed contents, out of 16, after extraction | at least 16 | 16 |  | tt | 16 | 16 | met |
| clock edge to the last data bit valid, worst word | at most 3 | 1.315 | ns | ss | 1.315 | met (stretch) |

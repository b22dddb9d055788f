signoff run signoff/rom.toml in .ci/run on a clean clone of commit 38dad18

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| words read back equal to the programmed contents, out of 16, after extraction | at least 16 | 16 |  | tt | 16 | 16 | met |
| clock edge to the last data bit valid, worst word | at most 3 | 1.315 | ns | ss | 1.315 | 1.315 | met (stretch) |

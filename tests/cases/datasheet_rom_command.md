signoff run signoff/cxdac.toml in a hand-written test case

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| words read back equal to the programmed contents, out of 16, after extraction | at least 16 | 16 |  | tt | 16 | 16 | met |

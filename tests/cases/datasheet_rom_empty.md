signoff run signoff/rom.toml in a hand-written test case

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Idn/Iup against its target on the pair alone (extracted layout, pump bench) | at most 5 | 4.9491 | % | ss_hot | 4.3692 | 4.9491 | met |

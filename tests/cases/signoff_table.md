| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| efficiency at -6 dBm | at least 25 | 29.271 | % | tt pav=-6 | 29.271 | 29.271 | met on the schematic |
| VOUT at -12 dBm into 2 uA | at least 1.14 | 1.1822 | V | ss_cold iload=2u pav=-12 | 1.1822 | 1.2184 | met on the schematic |

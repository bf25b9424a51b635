| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain from the available source voltage to the mixer gate, least over 2.4 to 2.4835 GHz | at least 12 |  | dB |  |  |  | not measured |
| input reflection through the gate inductor, greatest over 2.4 to 2.4835 GHz | at most -8 |  | dB |  |  |  | not measured |

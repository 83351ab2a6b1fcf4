| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| integrated output noise 10 Hz to 100 kHz at 1 mA | at most 80 | 31.621 | uVrms | tt temp=27 | 22.361 | 31.621 | met on the schematic |
| stretch goal for the integrated output noise | at most 30 | 31.621 | uVrms | tt temp=27 | 22.361 | 31.621 | missed on the schematic (stretch) |
| \|model - ngspice .noise\| over the .noise figure | at most 15 |  | % |  |  |  | not measured |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock edge to latched data, fast mode, slow corner, 1.08 V, extracted column | at most 5 | 4.2077 | ns | slow temp=0 | 4.1684 | 4.2077 | met on the schematic |
| Hold SNM at 0.95 V, mean minus 3 sigma, worst corner | at least 100 | 279.46 | mV | fast vdd=0.95, 3sigma of 30 samples | 279.46 | 433.44 | met on the schematic |
| Standby current of the macro without its sequencer, fast corner, 85 C, 1.05 V | at most 1 | 0.67151 | uA | fast vdd=1.05 | 0.67151 | 0.67151 | met on the schematic |
| Sequencer RTL around the real-number model, March C- over every address in both modes | at most 0 |  |  |  |  |  | not measured |

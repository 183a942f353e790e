* pin order of the synthesised netlist for the routed writer's tests
.subckt tiny CLK A0 A1 Y
+ Q VDDL VSS
.ends tiny

* resistor_pair in the form of signoff extract, cut down
.subckt resistor_pair A1 A2 B1 B2 SUB
X0 A1 A2 SUB rppd l=3.9u w=1u b=0
X1 B1 B2 SUB rppd l=3.9u w=1u b=0
X2 A1 A2 SUB rppd l=3.9u w=1u b=0
X3 SUB SUB SUB rppd l=3.9u w=1u b=0
X4 B1 B2 SUB rppd l=3.9u w=1u b=0
Cw0 A1 B1 1.7059e-15
Cw1 A2 B2 1.7059e-15
Cw2 A1 SUB 7.6642e-16
Rfloat0 net_1_23_2_46 0 1e15
.ends resistor_pair

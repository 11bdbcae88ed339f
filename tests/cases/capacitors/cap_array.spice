* cap_array in the form of signoff extract, cut down to its active units
.subckt cap_array C1P_TOP C1P_BOT C2P_TOP C2P_BOT C1N_TOP C1N_BOT C2N_TOP C2N_BOT SUB
X0 SUB SUB cap_cmim l=2.92u w=2.92u
X1 C1P_TOP C1P_BOT cap_cmim l=2.92u w=2.92u
X2 C1P_TOP C1P_BOT cap_cmim l=2.92u w=2.92u
X3 C1P_TOP C1P_BOT cap_cmim l=2.92u w=2.92u
X4 C1P_TOP C1P_BOT cap_cmim l=2.92u w=2.92u
X5 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92u
X6 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92u
X7 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92u
X8 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92u
X9 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92u
X10 C2P_TOP C2P_BOT cap_cmim l=2.92u w=2.92u
X11 C1N_TOP C1N_BOT cap_cmim l=2.92u w=2.92u
X12 C1N_TOP C1N_BOT cap_cmim l=2.92u w=2.92u
X13 C1N_TOP C1N_BOT cap_cmim l=2.92u w=2.92u
X14 C1N_TOP C1N_BOT cap_cmim l=2.92u w=2.92u
X15 C2N_TOP C2N_BOT cap_cmim l=2.92u w=2.92u
X16 C2N_TOP C2N_BOT cap_cmim l=2.92u w=2.92u
X17 C2N_TOP C2N_BOT cap_cmim l=2.92u w=2.92u
X18 C2N_TOP C2N_BOT cap_cmim l=2.92u w=2.92u
X19 C2N_TOP C2N_BOT cap_cmim l=2.92u w=2.92u
X20 C2N_TOP C2N_BOT cap_cmim l=2.92u w=2.92u
Cw0 C1P_TOP C1P_BOT 1.6e-15
Cw1 C2P_TOP C2P_BOT 2e-15
Cw2 C1N_TOP C1N_BOT 1.6e-15
Cw3 C2N_TOP C2N_BOT 2e-15
Cw4 C1P_TOP SUB 1.5e-14
Cw5 C1P_BOT SUB 3e-14
Cw6 C1P_BOT C2P_BOT 1.2e-15
.ends cap_array

* qfilter cells, a cut-down netlist for the open-loop copies
.subckt qfilter VCC VCCB GND INP INN OUTP OUTN BUFP BUFN IREF ICTRL
XC2P INP XP cap_cmim w=7.2u l=7.2u m=1
XC1P OUTN XP cap_cmim w=5.9u l=5.9u m=1
XLP XP PP GND inductor2 w=8u s=2.1u turns=7.5 dout=330u feed=20u
XDP VCC VCC PP GND npn13G2 Nx=2
XDN VCC VCC PN GND npn13G2 Nx=2
.ends qfilter

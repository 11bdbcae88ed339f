* qfilter cells with a port left out
.subckt qfilter VCC VCCB GND INP INN OUTP OUTN BUFP BUFN IREF
XDP VCC VCC PP GND npn13G2 Nx=2
.ends qfilter

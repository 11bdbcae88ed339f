* qfilter cells whose first two ports are VCCB and VCC, the reverse of the fixture
.subckt qfilter VCCB VCC GND INP INN OUTP OUTN BUFP BUFN IREF ICTRL
XDP VCC VCC PP GND npn13G2 Nx=2
XQ1 CA PP E1 GND npn13G2 Nx=2
.ends qfilter

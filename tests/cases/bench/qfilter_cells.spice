* qfilter cells, a cut-down netlist for the VCE reader
.subckt qfilter VCC VCCB GND INP INN OUTP OUTN BUFP BUFN IREF ICTRL
XDP VCC VCC PP GND npn13G2 Nx=2
XQ1 CA PP E1 GND
+ npn13G2 Nx=2
XQFA VTOPF CA OUTP GND npn13G2 Nx=1
XRLA VTOP CA GND rppd w=2u l=3.6u
.ends qfilter

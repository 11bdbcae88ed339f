* qfilter cells with no HBT
.subckt qfilter VCC VCCB GND INP INN OUTP OUTN BUFP BUFN IREF ICTRL
XRLA VTOP CA GND rppd w=2u l=3.6u
.ends qfilter

* qfilter cells with an HBT variant and a pair cell besides a plain npn13G2
.subckt qfilter VCC VCCB GND INP INN OUTP OUTN BUFP BUFN IREF ICTRL
XDP VCC VCC PP GND npn13G2 Nx=2
XQB BUFP VCASC BT GND npn13G2v Nx=1
XPAIR CA CB PP PN E1 GND hbt_pair
.ends qfilter

.subckt hbt_pair C1 C2 B1 B2 E SUB
XQ1 C1 B1 E SUB npn13G2 Nx=2
XQ2 C2 B2 E SUB npn13G2 Nx=2
.ends hbt_pair

* Series RLC in the ports of qfilter, its outputs 100 ohm times (i - 8e4 i^3) of the loop current i
* R_eff = 100 ohm - 1.1875 Mohm/A * ICTRL, L = 16 nH, C = 264 fF
* HBT stand-ins: XQC holds VCE = 2/3 VCCB, XQS 2.25 V plus OUTP, and the
* quad XQ1 VCB = VCC less OUTP, the others VCC; only XQC carries current
.subckt qfilter VCC VCCB GND INP INN OUTP OUTN BUFP BUFN IREF ICTRL
CLOOP INP XP 264f
XLP XP PP ideal_coil
VLOOP PP LOSS dc 0
RLOSS LOSS NEG 50
BNEG NEG GND V = -1.1875e6*I(VICT)*I(VLOOP)
VICT ICTRL GND dc 0
VIREF IREF GND dc 0
RINN INN GND 1k
BOUTP OUTP GND V = 100*(I(VLOOP) - 8e4*I(VLOOP)*I(VLOOP)*I(VLOOP))
BOUTN OUTN GND V = -100*(I(VLOOP) - 8e4*I(VLOOP)*I(VLOOP)*I(VLOOP))
XQC VCCB VCCB BUFX GND npn13G2
RBUF BUFX GND 1k
VSHIFT SHIFT GND dc -2.25
XQS OUTP VCC SHIFT GND npn13G2
XQ1 VCC OUTP VCC GND npn13G2
XQ2 VCC GND VCC GND npn13G2
XQ3 VCC GND VCC GND npn13G2
XQ4 VCC GND VCC GND npn13G2
.ends qfilter

* stand-in with the pins of the kit's npn13G2, a resistor from collector to emitter
.subckt npn13G2 c b e s
RCE c e 2k
.ends npn13G2

.subckt ideal_coil a b
R1 a n1 1m
L1 n1 nm 8n
L2 nm b 8n
.ends ideal_coil

* Series RLC of rlc_cells.spice with a known supply current and one stand-in HBT
* idd = 3.3 mA in RBLEED + 1.1 mA through XQT + IREF + ICTRL; VCE of XQT = 2.2 V
* The quad stand-ins carry no current and hold VCB = 3.3 V less 1.1 V (XQ2) or less 0 V
.subckt qfilter VCC VCCB GND INP INN OUTP OUTN BUFP BUFN IREF ICTRL
CLOOP INP XP 264f
XLP XP PP ideal_coil
VLOOP PP LOSS dc 0
RLOSS LOSS NEG 50
BNEG NEG GND V = -1.1875e6*I(VICT)*I(VLOOP)
BSE1 SE1 GND V = 0.5 + 0.5*I(VICT)/80u
BSE2 SE2 GND V = 0.5 - 0.5*I(VICT)/80u
VICT ICTRL GND dc 0
VIREF IREF GND dc 0
RINN INN GND 1k
ROUTP OUTP GND 1k
ROUTN OUTN GND 1k
RBLEED VCC GND 1k
XQT VCC VCC EMITTER GND npn13G2
RTAIL EMITTER GND 1k
XQ1 VCC GND VCC GND npn13G2
XQ2 VCC EMITTER VCC GND npn13G2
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

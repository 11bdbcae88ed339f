* Series RLC whose loss falls with ICTRL, in the ports of qfilter
* R_eff = 100 ohm - 1.1875 Mohm/A * ICTRL, L = 16 nH, C = 264 fF, tails steered by ICTRL/80 uA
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
.ends qfilter

.subckt ideal_coil a b
R1 a n1 1m
L1 n1 nm 8n
L2 nm b 8n
.ends ideal_coil

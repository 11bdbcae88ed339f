* instances for the netlist reader: one drawn twice, one with a garbled size
.subckt cases A B
XTWICE A B cap_cmim w=5.9u l=5.9u m=1
XTWICE A B cap_cmim w=5.9u l=5.9u m=1
XBAD A B cap_cmim w=5.9q l=5.9u m=1
.ends

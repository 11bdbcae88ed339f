deck with an unknown subcircuit
.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
xbad a b nosuch
.control
op
.endc
.end

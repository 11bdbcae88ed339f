deck with a line ngspice drops
.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
rbad a
.control
op
.endc
.end

* Resistor divider with a temperature coefficient, test input for measure::read_raw
* Run in tests/cases with "ngspice -b make_raw.sp". This deck produced make_raw.raw
* (binary, an operating point then a temperature sweep) and make_raw_ascii.raw
* (the same sweep in ASCII).

V1 in 0 DC 1.1
R1 in mid 1k tc1=1e-3
R2 mid 0 1k

.control
op
write make_raw.raw
set appendwrite
dc temp -20 85 35
write make_raw.raw
unset appendwrite
set filetype=ascii
write make_raw_ascii.raw
.endc

.end

* a subcircuit that pulls in a file the reader cannot see
.subckt outer a b vdd vss
.include other.spice
Xinner a b vdd vss inner
.ends

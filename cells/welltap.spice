* welltap: n-well ring, isolated p-well and substrate taps
.subckt welltap NW PW VSS
.ends

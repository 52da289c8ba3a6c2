* ring_close: two metal2 pins 0.55 um apart on the west edge, for the guard ring tests
.subckt ring_close A B
.ends

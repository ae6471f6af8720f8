* portless_1: the subcircuit line names no ports
.subckt portless_1
.ends portless_1

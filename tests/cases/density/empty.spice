* empty, a density test case whose subcircuit holds no devices
.subckt empty drain gate source body
.ends empty

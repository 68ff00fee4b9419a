* unsized, a table test case with a device whose width is garbled
.subckt unsized drain gate source body
XA1 drain gate source body sky130_fd_pr__nfet_01v8 w=two l=0.500
.ends unsized

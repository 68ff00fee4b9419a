* the block with its sinks on the reference line and no filter
.subckt lombias vdd vss sink1
XReferenceN reference_n cascode_n vss vss vss cascode_nfet_reference
XSinks reference_n cascode_n sink1 vss vss cascode_nfet_row
.ends

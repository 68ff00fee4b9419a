* unread, a density test case cut part way through its first device line
.subckt unread drain gate source body
XA1
.ends unread

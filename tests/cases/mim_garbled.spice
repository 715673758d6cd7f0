* capacitor with an unreadable width
.subckt top a b
xc a b cap_cmim w=thirty l=30e-6 m=1
.ends

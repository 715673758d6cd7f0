* two banks of a small cell and one plain capacitor
.include mim_cell.spice
.subckt top a b vss
x1 a b vss cell
x2 b a vss cell m=2
xc a vss cap_cmim w=10u l=20u m=1
.ends

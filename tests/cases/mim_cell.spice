* cell with a fixed and a switched unit
.subckt cell p n vss
xf p n cap_cmim w=30e-6 l=30e-6 m=3
xt p t cap_cmim
+ w=30e-6 l=30e-6 m=1
xr p n vss rppd w=1e-6 l=10e-6 m=1 b=0
.ends

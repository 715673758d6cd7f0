* Bias and transconductor rail
.subckt bias_rail ibias en_bias vsense gsense nbias vddgm vcm vdd vss
* constant-gm reference
xcgm en_bias icgm vdd vss bias_cgm

* replica regulator, sensed at the cells
xreg icgm ibias en_bias vsense gsense nbias vddgm vcm vdd vss rail_reg
.ends

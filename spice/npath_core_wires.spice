* Wire estimate of a schematic bank
.subckt npath_core_wires ph1 ph2 ph3 ph4 rfa_p rfa_n rfb_p rfb_n vddgm vss

* phase wires across both banks
cph1 ph1 vss 100f
cph2 ph2 vss 100f
cph3 ph3 vss 100f
cph4 ph4 vss 100f

* RF nodes, switch drains to gm_out
crfa_p rfa_p vss 20f
crfa_n rfa_n vss 20f
crfb_p rfb_p vss 20f
crfb_n rfb_n vss 20f

* transconductor rail
cvddgm vddgm vss 200f
.ends

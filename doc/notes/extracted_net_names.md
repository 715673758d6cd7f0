# Net names in the extracted core

The noise testbench takes δ from the held band-pass of bank A's I pair, which it reads as v(xcore.ai_p) − v(xcore.ai_n). On the extracted core it failed at every corner ("no such vector as held_i"), because Magic names an unlabelled net after a device terminal (sw0/D2 and the like), so the netlist had no ai_p.

Each baseband bus track of the layout now carries a plain label with its net's name (ai_p to bq_n), which Magic keeps in the extraction without making the net a port. LVS, pex and DRC of the core pass with the labels (`signoff run signoff/npath_core.toml --only drc,lvs,pex`, commit 56728ea), and the noise testbench gives δ = 1.637 and nf_db = 16.0 dB at tt on the extracted core (commit 56728ea).

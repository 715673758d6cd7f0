# Cells of the command benches

A command bench (the model bench, the power-up bench, the MIM count and the trim rows) gets from signoff only the cells that its `cell` list names, in $SIGNOFF_NETLIST, and its deck then includes spice/pocnpath.spice, which brings the schematic copies of lo_gen, npath_core and bias_rail. ngspice keeps the first definition of a subcircuit and ignores a later one, so a listed cell runs extracted and a cell missing from the list runs from its schematic without a warning that the run would show.

When lo_gen became a drawn cell, it was added to the configurations' [[cell]] entries but not to the `cell` lists of these benches. The CI run of commit 9c164a6 therefore ran the model's transistor run, the power-up bench and the trim rows at the crossings with the schematic lo_gen, while every testbench deck (filter400, filter1g, mismatch400, iip3, noise, standby) ran the drawn one, because signoff replaces the deck's own copies of listed cells. lo_gen is now in every such list.

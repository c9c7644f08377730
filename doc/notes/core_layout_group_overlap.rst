Overlapping groups in the stage row
===================================

The first layout with the switches moved into the row of the comparator
loads and the latch failed LVS with capb shorted to vss. The groups of that
row were placed at fixed offsets from the centre, and the guard ring of the
B switch overlapped the diffusion of the B comparator's loads once the
latch had grown.

The stage row and the bias row are now packed from the group widths, with
1 um between guard rings, and the input pairs are placed from the packed
output stages.

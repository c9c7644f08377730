Via2 enclosure on the supply spines
===================================

The supply spines are 2 um wide and carry three via2 side by side on every
vdd or vss track. The tracks stopped 0.2 um past the spine centre, so the
outer vias stood outside met2 (via2.4 in KLayout, via2.4a in Magic). Supply
tracks now run 1 um past each side of every supply spine.

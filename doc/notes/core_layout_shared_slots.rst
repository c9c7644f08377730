Shorts between track slots of the core layout
=============================================

Track slots of a channel are shared between the groups of a row when a net
meets only one group there. The first layout that did so failed LVS with
gate_a, gate_b and the comparator tails merged, because a net that was local
to groups far apart (trip_a in the comparator rows and in the latch rows)
had its spine placed outside one of them, and its track then ran over a
track of another group in the same slot.

A net whose local groups share no x range now takes a slot of its own in
every channel, each local spine is placed within its groups, spines are
placed most constrained first, and the script stops if two tracks of one
slot come within 1 um of each other.

Off-grid contacts in the core layout
====================================

The first GDS of fesga_core failed both DRC decks with licon widths of
0.165 um in the guard rings (licon.3, and licon.1 in Magic) and via2 widths
under 0.2 um on some spines (via2.1a). The ring contacts are spread evenly
along each side, so their centres fell between the 5 nm grid points, and each
edge of a square was rounded on its own.

Every contact and via is now placed by snapping its centre to the grid first
and adding half its size, and the spine positions are rounded to 0.1 um.

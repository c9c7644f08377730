Comparator loads changed flavour during layout
==============================================

LVS of the core failed with six nfet_01v8 in the layout against six
nfet_01v8_lvt in the schematic, after the comparator's loads and output
device (xmn1, xmn2, xmcs) became nfet_01v8_lvt in ip/fesga_comp.spice. The
comparator table at the top of layout/fesga_core.py now holds the flavour of
each device beside its sizes, and lvtn is drawn 0.18 um around every lvt
strip of either type.

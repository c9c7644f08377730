Shorted-gauge ceiling on the extracted core
===========================================

The current limit senses the mirror input through xms in fesga_vtoi, a
scaled copy of the mirror's input device xmin. On the extracted core the
ceiling at ss_hot fell from 133.3 uA (schematic) to 128.4 uA, under the
130 uA of the short_current row. The layout draws xmin as 4 um fingers,
while xms was one 8 um device, so the two no longer shared their width
dependence and the ratio moved by about 4 %.

xms is now two 4 um fingers (nf=2), like the mirror. The ceiling on the
extracted core is then 130.6 uA at ss_hot and 152.8 uA at tt
(``signoff sim signoff/fesga.toml vtoi_short``), which meets the row with
little margin at ss_hot.

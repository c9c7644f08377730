Second top cell in the core GDS
===============================

``doc/layout_plot.py`` stopped with "The layout has multiple top cells" on
the first GDS with a flipped row. The flipped stage row is drawn upright in
an empty helper cell and mirrored into fesga_core, and the helper cell was
left in the file as a second top cell. The sign-off tools chose fesga_core
and passed.

``layout/fesga_core.py`` now deletes the helper cell before the GDS and the
LEF are written.

Crossing of the timing capacitors
=================================

Capacitor A crosses the centre of the MIM array in met4, and capacitor B passes
under it in a met3 bridge cut out of the vss bottom-plate sheet. With a 3 um
gap between units the first layout failed capm.2b (1.2 um from a bottom plate
to other met3) and capm.11 (1.34 um from capm to other met3) at the bridge.

The gap between units is now 4 um, the bridge is 0.6 um wide, and the sheet
keeps 1.2 um from it, which leaves 0.5 um of bottom plate around each capm.

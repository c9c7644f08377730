Met4 over met3 inside the MIM units
===================================

1 Reading
---------

Magic's extraction of fesga_core gives each timing capacitor net about
200 fF to vss beside its two cap_mim_m3_1 devices (capa to vss 159 fF and
capa to capb 15 fF with 26.6 um units). About 60 fF of it for each unit is
the met4 to met3 overlap under the top plate, which the sky130A Magic tech
file counts at 84 aF/um^2. The capm layer lies between the two metals there
and is joined to met4 through the via3 array, so it shields the overlap, and
the kit's MIM model already covers the capm to met3 capacitance. The overlap
is therefore probably counted twice, but nothing on this machine proves it.

2 Single-unit check
-------------------

One 25.6 um unit was drawn alone with its top and bottom plates as ports and
extracted with `signoff extract` (scratch configuration, not kept). Its
plate-to-plate wiring capacitance is given below beside the model's own
capacitance at typical.

=====================================  ==========
Unit, 25.6 um square                   C, fF
=====================================  ==========
cap_mim_m3_1 model, typical            1330
Extracted, met3 0.14 um around capm    56.1
Extracted, met3 2.5 um around capm     61.2
=====================================  ==========

The area part (655 um^2 at 84 aF/um^2, 55 fF) makes up nearly all of the
extracted figure, which is 4.2 % of the unit.

3 Design for both readings
--------------------------

The MIM side is set so that freq_4k of the whole circuit on the extracted
core lies within 17.4 to 21.9 MHz at every corner. The lower bound keeps the
specification's 17 MHz with the overlap counted. If the overlap is a double
count, each ramp carries about 110 fF less than the extraction says, the
frequency rises by less than 4 %, and the upper bound keeps it under 23 MHz.
Section 4 of the delay note gives the runs.

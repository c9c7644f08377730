Current limit loop after the mirror grew
========================================

The mirror's input and legs grew to fingers 4 um long at twice their first
width, four times their first gate area, for their flicker noise. The mirror input node idrain then
carries about four times the gate capacitance, and its pole, which the
current limit loop sees between the follower and the sense device xms, came
down by the same factor. With the first-cut loop capacitors (xclim 12 x 12 um,
xclv 20 x 20 um) the vtoi_short bench with the schematic core rang at about
23 MHz with the gauge shorted and decayed over about 0.5 us. At ss_hot_rclow
the follower current still swung by 20 to 40 uA peak to peak after 1.2 us,
against 0.5 to 2 uA before.

Both loop capacitors now have twice their first-cut area (xclim 17 x 17 um,
xclv 28 x 28 um), so the limit loop is again slower than the mirror input.
The same bench (schematic core, build/scratch configuration) then reads a
ripple of 0.20, 0.31 and 0.39 uA at ss_hot, ss_hot_rclow and ff_cold, with
short_current 134.1, 179.5 and 179.1 uA. Either capacitor alone gave 0.4 to
0.7 uA at ss_hot_rclow. The ceiling itself does not depend on them.

On the extracted core the sign-off run of 60c7ee9 reads a ripple of 0.48 to
1.14 uA over the five corners, with short_current 132.6 to 179.3 uA and
short_osc 23.2 to 38.4 MHz.

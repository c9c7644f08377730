Current limit after the op-amp's resize
=======================================

Chopping the op-amp's first stage left its thermal noise in place, so the
tail, the output stage xm6 and the rest of the op-amp grew about four times
(doc/notes/opamp_chopping.rst). With the gauge shorted the op-amp drives its
output high, and the limit's pull-down xmc must sink the whole current of
xm6 at a lim voltage that the sense device xms sets from the mirror input.
xmc kept its first-cut width of 2 um, so it needed a higher lim, and the
ceiling rose with it. The sign-off run of commit cb1bbe9 read short_current
211.1 uA and short_osc 44.9 MHz at ss_hot_rclow, where the bias current is
largest, against 200 uA and 40 MHz. The other corners moved by 2 to 7 uA.

xmc is now 8 um wide in two fingers, four times its first width, as the
output current grew. The vtoi_short bench then reads 175.2 uA and
37.4 MHz at ss_hot_rclow, 130.5 uA at ss_hot and 152.7 uA at tt, the
figures of the unchopped op-amp.
